// Operating-point guesses
#include "nodeset.hpp"

#include "error.hpp"
#include "options.hpp"
#include "report.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trimmed(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

// Ladder of one side: rails at its terminating leg, its five code legs and its end leg,
// and the trim gate pulled to both inputs. Unknowns are the six ladder nodes and the gate.
std::array<double, 7> solve_ladder(double terminating, const std::array<double, 5>& legs, double end, double in_p,
                                   double in_n)
{
    const double leg = 400, series = 200, gate = 600, input = 250;  // kOhm, all scaled alike
    double matrix[7][8] = {};
    auto to_rail = [&](int node, double rail, double resistance) {
        matrix[node][node] += 1 / resistance;
        matrix[node][7] += rail / resistance;
    };
    auto between = [&](int a, int b, double resistance) {
        matrix[a][a] += 1 / resistance;
        matrix[b][b] += 1 / resistance;
        matrix[a][b] -= 1 / resistance;
        matrix[b][a] -= 1 / resistance;
    };
    to_rail(0, terminating, leg);
    for (int k = 0; k < 5; ++k) {
        to_rail(k, legs[k], leg);
        between(k, k + 1, series);
    }
    to_rail(5, end, leg);
    between(5, 6, gate);
    to_rail(6, in_p, input);
    to_rail(6, in_n, input);

    // Gauss elimination; the matrix is diagonally dominant, so no pivoting
    for (int row = 0; row < 7; ++row)
        for (int below = row + 1; below < 7; ++below) {
            double factor = matrix[below][row] / matrix[row][row];
            for (int column = row; column < 8; ++column)
                matrix[below][column] -= factor * matrix[row][column];
        }
    std::array<double, 7> result{};
    for (int row = 6; row >= 0; --row) {
        double sum = matrix[row][7];
        for (int column = row + 1; column < 7; ++column)
            sum -= matrix[row][column] * result[column];
        result[row] = sum / matrix[row][row];
    }
    return result;
}

}  // namespace

NodeVoltages parse_node_voltages(const std::vector<std::string>& lines)
{
    NodeVoltages nodes;
    for (const std::string& line : lines) {
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos || equals == 0)
            continue;
        std::string name = line.substr(0, equals);
        if (name.find_first_of(" \t") != std::string::npos || name.find('#') != std::string::npos || name == "time")
            continue;
        nodes[name] = parse_number(trimmed(line.substr(equals + 3)), "node " + name);
    }
    if (nodes.empty())
        throw Error("the operating point printed no node voltage");
    return nodes;
}

std::set<std::string> source_nodes(const std::string& deck_text)
{
    std::set<std::string> driven;
    std::istringstream in(deck_text);
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string card, node;
        if (words >> card >> node && (card[0] == 'V' || card[0] == 'v'))
            driven.insert(lower(node));
    }
    return driven;
}

std::string deck_with_nodeset(const std::string& deck_text, const NodeVoltages& nodes, const std::string& comment)
{
    std::set<std::string> driven = source_nodes(deck_text);
    std::ostringstream out;
    std::istringstream in(deck_text);
    bool ended = false;
    for (std::string line; std::getline(in, line);) {
        if (!ended && lower(trimmed(line)) == ".end") {
            out << "* " << comment << '\n';
            for (const auto& [node, value] : nodes)
                if (!driven.count(lower(node)))
                    out << ".nodeset v(" << node << ")=" << number_text(value) << '\n';
            ended = true;
        }
        out << line << '\n';
    }
    if (!ended)
        throw Error("the deck has no .end line for its operating-point guess");
    return out.str();
}

NodeVoltages slicer_trim_nodes(const std::string& instance, int code, double vdd, double in_p, double in_n)
{
    if (code < -31 || code > 31)
        throw Error("trim code " + std::to_string(code) + " is outside -31 to 31");
    if (instance.empty())
        throw Error("the trim network needs an instance name");
    const bool negative = code < 0;
    const int magnitude = std::abs(code);
    NodeVoltages nodes;
    auto set = [&](const std::string& node, double value) { nodes[instance + "." + node] = value; };

    // buffers and sign steering
    const double s = negative ? vdd : 0, sb = vdd - s;
    set("s", s);
    set("sb", sb);
    std::array<double, 5> p_legs{}, n_legs{};
    for (int k = 0; k < 5; ++k) {
        double bit = ((magnitude >> k) & 1) ? vdd : 0;
        std::string index = std::to_string(k);
        set("b" + index, bit);
        set("b" + index + "b", vdd - bit);
        p_legs[k] = negative ? bit : vdd - bit;
        n_legs[k] = negative ? vdd - bit : bit;
        set("lp" + index, p_legs[k]);
        set("ln" + index, n_legs[k]);
    }

    // both ladders and their gates
    std::array<double, 7> p = solve_ladder(sb, p_legs, s, in_p, in_n);
    std::array<double, 7> n = solve_ladder(s, n_legs, sb, in_p, in_n);
    for (int k = 0; k < 6; ++k) {
        set("rp" + std::to_string(k), p[k]);
        set("rn" + std::to_string(k), n[k]);
    }
    set("gtp", p[6]);
    set("gtn", n[6]);
    return nodes;
}

double largest_difference(const NodeVoltages& model, const NodeVoltages& solved)
{
    if (model.empty())
        throw Error("no model nodes to compare");
    double largest = 0;
    for (const auto& [node, value] : model) {
        auto found = solved.find(node);
        if (found == solved.end())
            throw Error("the operating point has no node " + node);
        largest = std::max(largest, std::fabs(found->second - value));
    }
    return largest;
}

}  // namespace meas
