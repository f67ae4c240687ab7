// Error-slicer eye in threshold codes
#pragma once

#include <cstddef>
#include <vector>

namespace model {

// Summer voltage at each error-slicer instant, with the data decision it is paired with
struct ErrorSamples {
    std::vector<double> volts;
    std::vector<int> decisions;
};

// Inner edges in codes from the error slicer's zero, as the monitor reports them. An edge that
// no sample reaches inside the port's codes sits at the end of the range and is not found.
struct MarginEdges {
    int upper = 0;
    bool upper_found = false;
    int lower = 0;
    bool lower_found = false;
    double lowest_one_volts = 0;
    double highest_zero_volts = 0;
    std::size_t ones = 0;
    std::size_t zeros = 0;
};

// Fraction of +1 samples at or below the trip point, and of -1 samples above it, at one port code
struct HitRatio {
    int port_code = 0;
    double trip_volts = 0;
    double upper = 0;
    double lower = 0;
    std::size_t upper_hits = 0;
    std::size_t lower_hits = 0;
};

MarginEdges margin_edges(const ErrorSamples& samples, double offset_volts, double step_volts, int zero_code);
std::vector<HitRatio> hit_ratios(const ErrorSamples& samples, double offset_volts, double step_volts);

}  // namespace model
