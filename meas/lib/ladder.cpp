// Ladder against a distributed line
#include "ladder.hpp"

#include "error.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace meas::ladder {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Solve a dense complex system by Gaussian elimination with pivoting
std::vector<Complex> solve(std::vector<std::vector<Complex>> matrix, std::vector<Complex> right)
{
    const std::size_t n = right.size();
    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::abs(matrix[row][column]) > std::abs(matrix[pivot][column]))
                pivot = row;
        if (std::abs(matrix[pivot][column]) == 0)
            throw Error("section has a floating inner node");
        std::swap(matrix[column], matrix[pivot]);
        std::swap(right[column], right[pivot]);
        for (std::size_t row = column + 1; row < n; ++row) {
            Complex factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < n; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            right[row] -= factor * right[column];
        }
    }
    std::vector<Complex> result(n);
    for (std::size_t row = n; row-- > 0;) {
        Complex sum = right[row];
        for (std::size_t k = row + 1; k < n; ++k)
            sum -= matrix[row][k] * result[k];
        result[row] = sum / matrix[row][row];
    }
    return result;
}

Abcd multiply(const Abcd& x, const Abcd& y)
{
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d, x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

}  // namespace

double spice_value(const std::string& text)
{
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    std::string word = lower(text);
    std::size_t used = 0;
    double number = 0;
    try {
        number = std::stod(word, &used);
    } catch (const std::exception&) {
        throw Error("cannot read '" + text + "' as a value");
    }
    std::string rest = word.substr(used);
    double scale = 1;
    for (const auto& [suffix, factor] : suffixes)
        if (rest.compare(0, suffix.size(), suffix) == 0) {
            scale = factor;
            rest = rest.substr(suffix.size());
            break;
        }
    if (!rest.empty() || !std::isfinite(number))
        throw Error("cannot read '" + text + "' as a value");
    return number * scale;
}

Section read_section(std::istream& in, const std::string& source, const std::string& name)
{
    Section section;
    bool inside = false;
    bool found = false;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields[0][0] == '*')
            continue;
        std::string first = lower(fields[0]);
        std::string where = source + " line " + std::to_string(number);

        // Find the named subcircuit
        if (!inside) {
            if (first == ".subckt" && fields.size() >= 2 && lower(fields[1]) == lower(name)) {
                if (fields.size() != 4)
                    throw Error(where + ": " + name + " must have exactly two ports");
                section = {name, lower(fields[2]), lower(fields[3]), {}};
                inside = true;
                found = true;
            }
            continue;
        }
        if (first == ".ends") {
            inside = false;
            break;
        }

        // Take plain R, L and C only
        char kind = first[0];
        if (kind != 'r' && kind != 'l' && kind != 'c')
            throw Error(where + ": " + fields[0] + " is not an R, L or C");
        if (fields.size() != 4)
            throw Error(where + ": " + fields[0] + " must have two nodes and one value");
        double value = 0;
        try {
            value = spice_value(fields[3]);
        } catch (const Error& error) {
            throw Error(where + ": " + error.what());
        }
        if (!(value > 0))
            throw Error(where + ": " + fields[0] + " must be positive");
        section.elements.push_back({kind, fields[0], lower(fields[1]), lower(fields[2]), value});
    }
    if (!found)
        throw Error(source + ": no subcircuit " + name);
    if (inside)
        throw Error(source + ": subcircuit " + name + " has no .ends");
    if (section.elements.empty())
        throw Error(source + ": subcircuit " + name + " is empty");
    return section;
}

Section load_section(const std::string& path, const std::string& name)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    return read_section(in, path, name);
}

Abcd section_abcd(const Section& section, double frequency)
{
    if (!(frequency > 0))
        throw Error("frequency must be positive");
    const double omega = 2 * M_PI * frequency;

    // Number the nodes, ports first
    std::map<std::string, std::size_t> index{{section.port_in, 0}, {section.port_out, 1}};
    for (const auto& element : section.elements)
        for (const auto& node : {element.from, element.to})
            if (node != "0" && !index.count(node))
                index.emplace(node, index.size());
    const std::size_t n = index.size();

    // Stamp the nodal admittance matrix
    std::vector<std::vector<Complex>> y(n, std::vector<Complex>(n));
    for (const auto& element : section.elements) {
        Complex admittance = element.kind == 'r'   ? Complex(1 / element.value, 0)
                             : element.kind == 'l' ? Complex(0, -1 / (omega * element.value))
                                                   : Complex(0, omega * element.value);
        bool grounded_from = element.from == "0";
        bool grounded_to = element.to == "0";
        if (grounded_from && grounded_to)
            continue;
        std::size_t i = grounded_from ? 0 : index.at(element.from);
        std::size_t j = grounded_to ? 0 : index.at(element.to);
        if (!grounded_from)
            y[i][i] += admittance;
        if (!grounded_to)
            y[j][j] += admittance;
        if (!grounded_from && !grounded_to) {
            y[i][j] -= admittance;
            y[j][i] -= admittance;
        }
    }

    // Drive each port in turn with the other grounded, giving the port admittances
    Complex port[2][2];
    for (std::size_t driven = 0; driven < 2; ++driven) {
        std::size_t inner = n - 2;
        std::vector<std::vector<Complex>> matrix(inner, std::vector<Complex>(inner));
        std::vector<Complex> right(inner);
        for (std::size_t r = 0; r < inner; ++r) {
            for (std::size_t c = 0; c < inner; ++c)
                matrix[r][c] = y[r + 2][c + 2];
            right[r] = -y[r + 2][driven];
        }
        std::vector<Complex> voltage = inner ? solve(matrix, right) : std::vector<Complex>{};
        for (std::size_t p = 0; p < 2; ++p) {
            Complex current = y[p][driven];
            for (std::size_t r = 0; r < inner; ++r)
                current += y[p][r + 2] * voltage[r];
            port[p][driven] = current;
        }
    }

    Complex y21 = port[1][0];
    if (std::abs(y21) == 0)
        throw Error("section " + section.name + " passes nothing from " + section.port_in + " to " + section.port_out);
    Complex det = port[0][0] * port[1][1] - port[0][1] * port[1][0];
    return {-port[1][1] / y21, -1.0 / y21, -det / y21, -port[0][0] / y21};
}

Abcd power(const Abcd& matrix, int count)
{
    if (count < 1)
        throw Error("section count must be at least 1");
    Abcd result{1, 0, 0, 1};
    Abcd square = matrix;
    for (int rest = count; rest > 0; rest >>= 1) {
        if (rest & 1)
            result = multiply(result, square);
        square = multiply(square, square);
    }
    return result;
}

Abcd distributed_line(const Abcd& section, int count)
{
    if (count < 1)
        throw Error("section count must be at least 1");
    Complex series = section.b;
    Complex shunt = section.c;
    Complex impedance = std::sqrt(series / shunt);
    Complex angle = static_cast<double>(count) * std::sqrt(series * shunt);
    if (impedance.real() < 0)
        impedance = -impedance;
    if (angle.real() < 0)
        angle = -angle;
    return {std::cosh(angle), impedance * std::sinh(angle), std::sinh(angle) / impedance, std::cosh(angle)};
}

Complex s21(const Abcd& matrix, double impedance)
{
    return 2.0 / (matrix.a + matrix.b / impedance + matrix.c * impedance + matrix.d);
}

Deviation deviation(const Section& section, int count, double impedance, double frequency)
{
    Abcd one = section_abcd(section, frequency);
    Complex ladder = s21(power(one, count), impedance);
    Complex line = s21(distributed_line(one, count), impedance);
    Complex ratio = ladder / line;
    return {frequency, -20 * std::log10(std::abs(ladder)), 20 * std::log10(std::abs(ratio)),
            std::arg(ratio) * 180 / M_PI};
}

}  // namespace meas::ladder
