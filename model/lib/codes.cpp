// Lane codes and slicer offsets
#include "codes.hpp"

#include "error.hpp"

#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace model {

namespace {

// Read "key value" lines, skipping comments and blank lines
std::map<std::string, std::string> read_pairs(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::map<std::string, std::string> pairs;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string key, value, extra;
        if (!(fields >> key))
            continue;
        if (!(fields >> value) || (fields >> extra))
            throw Error(path + ":" + std::to_string(number) + ": expected a key and one value");
        if (!pairs.emplace(key, value).second)
            throw Error(path + ":" + std::to_string(number) + ": " + key + " is repeated");
    }
    return pairs;
}

int whole_number(const std::string& path, const std::string& key, const std::string& text, int low, int high)
{
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty())
        throw Error(path + ": " + key + " = " + text + " is not a whole number");
    if (value < low || value > high)
        throw Error(path + ": " + key + " = " + text + " is outside " + std::to_string(low) + " to " +
                    std::to_string(high));
    return value;
}

double real_number(const std::string& path, const std::string& key, const std::string& text)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty())
        throw Error(path + ": " + key + " = " + text + " is not a number");
    return value;
}

}  // namespace

Codes read_codes(const std::string& path)
{
    auto pairs = read_pairs(path);
    Codes codes;
    int dt_sign = 0;
    int iir_sign = 0;
    const std::map<std::string, std::function<void(const std::string&)>> fields = {
        {"dt_weight", [&](const std::string& v) { codes.dt_weight = whole_number(path, "dt_weight", v, 0, 63); }},
        {"dt_sign", [&](const std::string& v) { dt_sign = whole_number(path, "dt_sign", v, 0, 1); }},
        {"iir_weight", [&](const std::string& v) { codes.iir_weight = whole_number(path, "iir_weight", v, 0, 63); }},
        {"iir_sign", [&](const std::string& v) { iir_sign = whole_number(path, "iir_sign", v, 0, 1); }},
        {"iir_tau", [&](const std::string& v) { codes.iir_tau = whole_number(path, "iir_tau", v, 0, 15); }},
        {"trim_even", [&](const std::string& v) { codes.trim_even = whole_number(path, "trim_even", v, -31, 31); }},
        {"trim_odd", [&](const std::string& v) { codes.trim_odd = whole_number(path, "trim_odd", v, -31, 31); }},
        {"trim_edge90",
         [&](const std::string& v) { codes.trim_edge90 = whole_number(path, "trim_edge90", v, -31, 31); }},
        {"trim_edge270",
         [&](const std::string& v) { codes.trim_edge270 = whole_number(path, "trim_edge270", v, -31, 31); }},
        {"err_threshold",
         [&](const std::string& v) { codes.err_threshold = whole_number(path, "err_threshold", v, -63, 63); }},
        {"band", [&](const std::string& v) { codes.band = whole_number(path, "band", v, 0, 31); }},
        {"fine", [&](const std::string& v) { codes.fine = whole_number(path, "fine", v, 0, 255); }},
    };
    for (const auto& [key, value] : pairs) {
        auto field = fields.find(key);
        if (field == fields.end())
            throw Error(path + ": unknown code " + key);
        field->second(value);
    }
    for (const auto& [key, unused] : fields)
        if (!pairs.count(key))
            throw Error(path + ": code " + key + " is missing");
    if (dt_sign)
        codes.dt_weight = -codes.dt_weight;
    if (iir_sign)
        codes.iir_weight = -codes.iir_weight;
    return codes;
}

SlicerOffsets read_offsets(const std::string& path)
{
    auto pairs = read_pairs(path);
    SlicerOffsets offsets;
    const std::map<std::string, double*> fields = {
        {"even_mv", &offsets.even_volts},         {"odd_mv", &offsets.odd_volts},
        {"edge90_mv", &offsets.edge90_volts},     {"edge270_mv", &offsets.edge270_volts},
        {"error_mv", &offsets.error_volts},       {"trim_step_mv", &offsets.trim_step_volts},
        {"threshold_step_mv", &offsets.threshold_step_volts},
    };
    for (const auto& [key, value] : pairs) {
        auto field = fields.find(key);
        if (field == fields.end())
            throw Error(path + ": unknown offset " + key);
        *field->second = real_number(path, key, value) * 1e-3;
    }
    for (const auto& [key, unused] : fields)
        if (!pairs.count(key))
            throw Error(path + ": offset " + key + " is missing");
    if (offsets.trim_step_volts <= 0 || offsets.threshold_step_volts <= 0)
        throw Error(path + ": trim_step_mv and threshold_step_mv must be positive");
    offsets.given = true;
    return offsets;
}

}  // namespace model
