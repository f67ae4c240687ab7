// Operating-point guesses
#include "nodeset.hpp"

#include "error.hpp"
#include "options.hpp"
#include "report.hpp"

#include <algorithm>
#include <array>
#include <utility>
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

// One side's R-2R ladder, each node with a leg to a rail and a series resistor to the next,
// the first with a terminating leg, and the last through its output resistor to a gate that
// has resistors to further rails. Returns the ladder nodes and then the gate.
struct Ladder {
    double leg, series, output;  // kOhm, all scaled alike
    double terminating_rail;
    std::vector<double> leg_rails;
    std::vector<std::pair<double, double>> gate_links;  // rail and resistance
};

std::vector<double> solve_ladder(const Ladder& ladder)
{
    const int count = static_cast<int>(ladder.leg_rails.size()) + 1;
    std::vector<std::vector<double>> matrix(count, std::vector<double>(count + 1, 0.0));
    auto to_rail = [&](int node, double rail, double resistance) {
        matrix[node][node] += 1 / resistance;
        matrix[node][count] += rail / resistance;
    };
    auto between = [&](int a, int b, double resistance) {
        matrix[a][a] += 1 / resistance;
        matrix[b][b] += 1 / resistance;
        matrix[a][b] -= 1 / resistance;
        matrix[b][a] -= 1 / resistance;
    };
    const int gate = count - 1;
    to_rail(0, ladder.terminating_rail, ladder.leg);
    for (int k = 0; k < gate; ++k) {
        to_rail(k, ladder.leg_rails[k], ladder.leg);
        between(k, k + 1, k + 1 < gate ? ladder.series : ladder.output);
    }
    for (const auto& [rail, resistance] : ladder.gate_links)
        to_rail(gate, rail, resistance);

    // Gauss elimination; the matrix is diagonally dominant, so no pivoting
    for (int row = 0; row < count; ++row)
        for (int below = row + 1; below < count; ++below) {
            double factor = matrix[below][row] / matrix[row][row];
            for (int column = row; column <= count; ++column)
                matrix[below][column] -= factor * matrix[row][column];
        }
    std::vector<double> result(count);
    for (int row = count - 1; row >= 0; --row) {
        double sum = matrix[row][count];
        for (int column = row + 1; column < count; ++column)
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

    // both ladders and their gates, the end leg on the last ladder node
    auto side = [&](double terminating, const std::array<double, 5>& legs, double end) {
        Ladder ladder{400, 200, 600, terminating, {legs.begin(), legs.end()}, {{in_p, 250}, {in_n, 250}}};
        ladder.leg_rails.push_back(end);
        return solve_ladder(ladder);
    };
    std::vector<double> p = side(sb, p_legs, s), n = side(s, n_legs, sb);
    for (int k = 0; k < 6; ++k) {
        set("rp" + std::to_string(k), p[k]);
        set("rn" + std::to_string(k), n[k]);
    }
    set("gtp", p[6]);
    set("gtn", n[6]);
    return nodes;
}

NodeVoltages err_threshold_nodes(const std::string& instance, int code, double vdd, double in_p, double in_n)
{
    if (code < -63 || code > 63)
        throw Error("threshold code " + std::to_string(code) + " is outside -63 to 63");
    if (instance.empty())
        throw Error("the threshold network needs an instance name");
    const bool negative = code < 0;
    const int magnitude = std::abs(code);
    NodeVoltages nodes;
    auto set = [&](const std::string& node, double value) { nodes[instance + "." + node] = value; };

    // buffers, sign steering and the inverting leg drivers
    const double s = negative ? vdd : 0, sb = vdd - s;
    set("s", s);
    set("sb", sb);
    std::vector<double> p_legs, n_legs;
    for (int k = 0; k < 6; ++k) {
        double bit = ((magnitude >> k) & 1) ? vdd : 0;
        std::string index = std::to_string(k);
        double up = negative ? vdd - bit : bit, un = vdd - up;
        set("b" + index, bit);
        set("b" + index + "b", vdd - bit);
        set("up" + index, up);
        set("un" + index, un);
        p_legs.push_back(vdd - up);
        n_legs.push_back(vdd - un);
        set("lp" + index, p_legs.back());
        set("ln" + index, n_legs.back());
    }
    set("lpt", vdd - s);
    set("lp6", vdd - sb);
    set("lnt", vdd - sb);
    set("ln6", vdd - s);

    // both ladders and their gates, each gate with its own leg, pull-up and input resistors
    // Every leg holds 230k and its driver of about 1.8k, twice the 115.9k series resistors.
    const double leg = 231.8;
    auto side = [&](double terminating, const std::vector<double>& legs, double gate_leg) {
        return solve_ladder({leg, 115.9, 115.9, terminating, legs, {{gate_leg, leg}, {vdd, 174}, {in_p, 154}, {in_n, 154}}});
    };
    std::vector<double> p = side(vdd - s, p_legs, vdd - sb), n = side(vdd - sb, n_legs, vdd - s);
    for (int k = 0; k < 6; ++k) {
        set("rp" + std::to_string(k), p[k]);
        set("rn" + std::to_string(k), n[k]);
    }
    set("gtp", p[6]);
    set("gtn", n[6]);
    return nodes;
}

NodeVoltages moved_nodes(const NodeVoltages& solved, const NodeVoltages& model_from, const NodeVoltages& model_to)
{
    NodeVoltages nodes = solved;
    for (const auto& [node, value] : model_to) {
        auto found = solved.find(node);
        auto from = model_from.find(node);
        if (found == solved.end() || from == model_from.end())
            throw Error("the operating point has no node " + node);
        nodes[node] = found->second + value - from->second;
    }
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
