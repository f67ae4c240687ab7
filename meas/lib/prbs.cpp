// PRBS patterns and bench sources
#include "prbs.hpp"

#include "error.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace meas {

Pattern pattern_by_name(const std::string& name)
{
    if (name == "prbs7")
        return {"prbs7", 7, 6};
    if (name == "prbs31")
        return {"prbs31", 31, 28};
    throw Error("unknown pattern '" + name + "', expected prbs7 or prbs31");
}

std::vector<int> prbs_bits(const Pattern& pattern, std::uint64_t seed, std::size_t count)
{
    const std::uint64_t mask = pattern.period();
    if (seed == 0 || seed > mask)
        throw Error(pattern.name + " seed must be between 1 and " + std::to_string(mask));

    // Shift in the feedback bit and send it
    std::vector<int> bits(count);
    std::uint64_t state = seed;
    for (std::size_t i = 0; i < count; ++i) {
        int feedback = static_cast<int>(((state >> (pattern.length - 1)) ^ (state >> (pattern.tap - 1))) & 1);
        state = ((state << 1) | static_cast<std::uint64_t>(feedback)) & mask;
        bits[i] = feedback;
    }
    return bits;
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open bits file");

    std::vector<int> bits;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string word;
        if (!(words >> word))
            continue;
        std::string extra;
        if ((word != "0" && word != "1") || (words >> extra))
            throw Error(path + " line " + std::to_string(line_number) + ": expected a single 0 or 1, found '" +
                        line + "'");
        bits.push_back(word == "1");
    }
    if (bits.empty())
        throw Error(path + ": bits file holds no bits");
    return bits;
}

void write_bits(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream out(path);
    if (!out)
        throw Error(path + ": cannot write bits file");
    for (int bit : bits)
        out << bit << '\n';
    if (!out)
        throw Error(path + ": write failed");
}

std::vector<PwlPoint> pwl_points(const std::vector<int>& bits, const PwlSettings& settings, int side)
{
    const double unit = 1.0 / settings.rate;
    const double ramp = settings.edge / 0.6;
    if (!(settings.rate > 0) || !(settings.edge > 0))
        throw Error("rate and edge must be positive");
    if (ramp >= unit)
        throw Error("edge of " + std::to_string(settings.edge * 1e12) + " ps does not fit in a bit at this rate");
    if (settings.delay < 0)
        throw Error("delay must not be negative");

    // Sit at common mode, then ramp over edge/0.6 from each bit boundary
    const double amplitude = (side == 0 ? 0.5 : -0.5) * settings.swing;
    std::vector<PwlPoint> points{{0.0, settings.cm}};
    double level = settings.cm;
    for (std::size_t i = 0; i < bits.size(); ++i) {
        double target = settings.cm + (bits[i] ? amplitude : -amplitude);
        if (target == level)
            continue;
        double boundary = settings.delay + static_cast<double>(i) * unit;
        if (boundary > points.back().time)
            points.push_back({boundary, level});
        points.push_back({boundary + ramp, target});
        level = target;
    }
    return points;
}

void write_pwl(std::ostream& out, const std::vector<int>& bits, const PwlSettings& settings)
{
    for (int side = 0; side < 2; ++side) {
        out << settings.names[side] << ' ' << settings.nodes[side] << " 0 PWL(\n";
        std::string line = "+";
        for (const auto& point : pwl_points(bits, settings, side)) {
            char pair[64];
            std::snprintf(pair, sizeof pair, " %.12g %.6g", point.time, point.value);
            if (line.size() + std::string(pair).size() > 120) {
                out << line << '\n';
                line = "+";
            }
            line += pair;
        }
        out << line << "\n+ )\n";
    }
}

}  // namespace meas
