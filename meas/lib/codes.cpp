// Lane code file
#include "codes.hpp"

#include "error.hpp"

#include <fstream>
#include <set>
#include <sstream>

namespace meas {

namespace {

std::string where(const std::string& source, std::size_t line)
{
    return source + " line " + std::to_string(line);
}

// Read a plain decimal integer, sign allowed
bool whole_number(const std::string& text, long& value)
{
    std::size_t digits = text.size();
    std::size_t first = 0;
    if (!text.empty() && (text[0] == '+' || text[0] == '-'))
        first = 1;
    if (digits == first || digits - first > 9)
        return false;
    for (std::size_t i = first; i < digits; ++i)
        if (text[i] < '0' || text[i] > '9')
            return false;
    value = std::stol(text);
    return true;
}

const CodeField* find_field(const std::string& key)
{
    for (const auto& field : lane_code_fields())
        if (field.key == key)
            return &field;
    return nullptr;
}

void bit_source(std::ostream& out, const std::string& node, bool high)
{
    out << "Vc_" << node << ' ' << node << " 0 " << (high ? "{vdd}" : "0") << '\n';
}

}  // namespace

long CodeField::lowest() const
{
    return kind == CodeKind::Signed ? -((1L << width) - 1) : 0;
}

long CodeField::highest() const
{
    return kind == CodeKind::Flag ? 1 : (1L << width) - 1;
}

const std::vector<CodeField>& lane_code_fields()
{
    static const std::vector<CodeField> fields = {
        {"dt_weight", "dw", CodeKind::Unsigned, 6},
        {"dt_sign", "dsgn", CodeKind::Flag, 1},
        {"iir_weight", "iw", CodeKind::Unsigned, 6},
        {"iir_sign", "isgn", CodeKind::Flag, 1},
        {"iir_tau", "it", CodeKind::Unsigned, 4},
        {"trim_even", "et", CodeKind::Signed, 5},
        {"trim_odd", "ot", CodeKind::Signed, 5},
        {"trim_edge90", "xt", CodeKind::Signed, 5},
        {"trim_edge270", "yt", CodeKind::Signed, 5},
        {"err_threshold", "h", CodeKind::Signed, 6},
        {"band", "b", CodeKind::Unsigned, 5},
        {"fine", "f", CodeKind::Unsigned, 8},
    };
    return fields;
}

std::map<std::string, long> read_codes(std::istream& in, const std::string& source)
{
    std::map<std::string, long> codes;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;

        // Skip blank and comment lines
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#')
            continue;

        const CodeField* field = find_field(key);
        if (!field)
            throw Error(where(source, number) + ": unknown code '" + key + "'");
        if (codes.count(key))
            throw Error(where(source, number) + ": code " + key + " is given twice");

        std::string text;
        if (!(words >> text))
            throw Error(where(source, number) + ": code " + key + " has no value");
        std::string extra;
        if (words >> extra)
            throw Error(where(source, number) + ": code " + key + " has more than one value ('" + extra + "')");
        long value = 0;
        if (!whole_number(text, value))
            throw Error(where(source, number) + ": code " + key + " = '" + text + "' is not a whole number");
        if (value < field->lowest() || value > field->highest())
            throw Error(where(source, number) + ": code " + key + " = " + text + " is outside " +
                        std::to_string(field->lowest()) + " to " + std::to_string(field->highest()));
        codes[key] = value;
    }
    if (in.bad())
        throw Error(source + ": read failed");

    // Demand every known code
    for (const auto& field : lane_code_fields())
        if (!codes.count(field.key))
            throw Error(source + ": code " + field.key + " is missing");
    return codes;
}

std::map<std::string, long> load_codes(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open the code file");
    return read_codes(in, path);
}

void write_code_sources(std::ostream& out, const std::map<std::string, long>& codes, const std::string& source)
{
    out << "* lane codes from " << source << '\n';
    for (const auto& field : lane_code_fields()) {
        auto found = codes.find(field.key);
        if (found == codes.end())
            throw Error("code " + field.key + " is missing");
        long value = found->second;

        // Write a flag as one node, and a signed code with its sign bit above the magnitude
        if (field.kind == CodeKind::Flag) {
            bit_source(out, field.prefix, value != 0);
            continue;
        }
        long magnitude = value < 0 ? -value : value;
        for (int bit = 0; bit < field.width; ++bit)
            bit_source(out, field.prefix + std::to_string(bit), (magnitude >> bit) & 1);
        if (field.kind == CodeKind::Signed)
            bit_source(out, field.prefix + std::to_string(field.width), value < 0);
    }
}

}  // namespace meas
