// Eye at the summer output
#pragma once

#include "wave.hpp"

#include <ostream>
#include <vector>

namespace meas {

struct EyeResult {
    double height = 0;
    double width_ui = 0;
    double center_ui = 0;
    std::size_t samples = 0;
    std::size_t offset = 0;
    std::size_t disagreements = 0;
    std::vector<int> bits;
};

std::vector<double> merge_instants(const std::vector<double>& first, const std::vector<double>& second);
std::vector<int> decide(const std::vector<double>& values);
double eye_opening(const std::vector<double>& values, const std::vector<int>& bits);
// Keep the instants of the compared bits, sent bits first_bit to first_bit + count - 1.
// The window is aligned to the sent bits within one pattern period, and exactly one
// run of the compared bits must fit inside it.
struct ComparedWindow {
    std::vector<double> instants;
    std::size_t first_instant = 0;
    std::size_t window_offset = 0;
    std::size_t window_errors = 0;
};

ComparedWindow compared_instants(const Trace& signal, const std::vector<double>& instants,
                                 const std::vector<int>& sent, std::size_t period, std::size_t first_bit,
                                 std::size_t count);
EyeResult measure_eye(const Trace& signal, const std::vector<double>& instants,
                      const std::vector<int>& sent, double ui, int steps);
void write_eye_plot(std::ostream& out, const Trace& signal, const std::vector<double>& instants,
                    const std::vector<int>& bits, double ui, int steps);

}  // namespace meas
