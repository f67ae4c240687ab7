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
EyeResult measure_eye(const Trace& signal, const std::vector<double>& instants,
                      const std::vector<int>& sent, double ui, int steps);
void write_eye_plot(std::ostream& out, const Trace& signal, const std::vector<double>& instants,
                    const std::vector<int>& bits, double ui, int steps);

}  // namespace meas
