// Error slicer threshold DAC
#pragma once

#include "wave.hpp"

#include <vector>

namespace meas::threshold {

// Trip point measured at one code, beside that code's gate difference
struct Tie {
    double gate_mv = 0;
    double trip_mv = 0;
};

// Trip point of every code from its gate difference, linear between the two
// nearest ties. A gate difference outside the ties is an error, because the
// ends of the code range must be measured, not extrapolated.
std::vector<double> trips_from_gates(const std::vector<double>& gate_mv, std::vector<Tie> ties);

struct Line {
    double slope = 0;
    double offset = 0;
};

Line fit_line(const std::vector<int>& codes, const std::vector<double>& values);

// Non-linearity against the fitted line, in units of its slope
struct Linearity {
    double worst_dnl_lsb = 0;
    int worst_dnl_code = 0;
    double worst_inl_lsb = 0;
    int worst_inl_code = 0;
};

// The codes must be consecutive and ascending. worst_dnl_code is the upper
// code of the worst step.
Linearity linearity(const std::vector<int>& codes, const std::vector<double>& values, const Line& line);

struct Settle {
    double time_s = 0;
    bool settled = false;
};

// Time from start until the trace last leaves final +- band, searched up to
// end. A trace still outside the band at end has not settled, and its time is
// end - start.
Settle settle_time(const Trace& trace, double start, double end, double final, double band);

}  // namespace meas::threshold
