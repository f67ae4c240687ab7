// Offset calibration of several slicers at once, as offset_cal does it
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace meas {

// Decision of each slicer, true for a one, at zero input with these signed trims
using TrimsDecision = std::function<std::vector<bool>(const std::vector<int>& trims)>;
// Decision of each slicer, true for a one, at these differential inputs in mV
using InputsDecision = std::function<std::vector<bool>(const std::vector<double>& inputs_mv)>;

// Signed trim of a 6-bit search code: code 0 gives -31, any other c - 32
int search_code_trim(int code);

struct PassResult {
    std::vector<int> trims;
    std::vector<bool> saturated;
    int decisions = 0;
};

// One pass: every bit from the top is tried and kept while the slicer still decides a one,
// which leaves the largest trim at which it does. A search code of 0 or 63 is saturated.
PassResult calibration_pass(const TrimsDecision& decide, std::size_t slicers);

// Trim at an IIR weight of 0 to 63 between the pass at weight 0 and the pass at full weight,
// scaled by 65/4096 for 1/63 and rounded, as the logic does it
int interpolate_trim(int zero, int full, int weight);

struct TripsResult {
    std::vector<double> trips_mv;
    int decisions = 0;
};

// Trip points of several slicers at once, each bisected in its own window to the resolution.
// A trip point outside its window throws, since a window is never moved: decisions within a
// fraction of a millivolt of the trip point need not repeat, so an end test can mislead.
TripsResult find_trips(const InputsDecision& decide, const std::vector<double>& low_mv,
                       const std::vector<double>& high_mv, double resolution_mv);

// Index of the largest magnitude
std::size_t worst_index(const std::vector<double>& values);

}  // namespace meas
