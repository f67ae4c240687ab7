// PRBS patterns and bench sources
#pragma once

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

namespace meas {

// Fibonacci LFSR for x^length + x^tap + 1
struct Pattern {
    std::string name;
    int length;
    int tap;

    std::uint64_t period() const { return (std::uint64_t{1} << length) - 1; }
};

Pattern pattern_by_name(const std::string& name);
std::vector<int> prbs_bits(const Pattern& pattern, std::uint64_t seed, std::size_t count);

std::vector<int> read_bits(const std::string& path);
void write_bits(const std::string& path, const std::vector<int>& bits);

struct PwlSettings {
    double rate = 8e9;
    double edge = 25e-12;
    double swing = 0.8;
    double delay = 1e-9;
    double cm = 0;
    std::string names[2] = {"vtx_p", "vtx_n"};
    std::string nodes[2] = {"tx_p", "tx_n"};
};

struct PwlPoint {
    double time;
    double value;
};

std::vector<PwlPoint> pwl_points(const std::vector<int>& bits, const PwlSettings& settings, int side);
void write_pwl(std::ostream& out, const std::vector<int>& bits, const PwlSettings& settings);

}  // namespace meas
