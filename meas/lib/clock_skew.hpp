// Clock phase spacing
#pragma once

#include "wave.hpp"

#include <string>
#include <vector>

namespace meas {

struct ClockSkew {
    double period = 0;
    std::vector<double> phase_error;  // ck90, ck180, ck270 against k quarter periods
    double quad_error = 0;            // largest magnitude of phase_error
    double err_skew = 0;              // ck_err minus its ck0 edge, positive when late
    std::size_t edges = 0;
    std::size_t err_edges = 0;
};

// Columns are ck0, ck90, ck180 and ck270 in that order. Each spacing is the
// mean over the rising edges of ck0 in the window, so ring jitter averages out.
ClockSkew clock_skew(const Wave& wave, const std::vector<std::string>& clocks, const std::string& err,
                     double threshold, double from, double to);

}  // namespace meas
