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

struct ClockDuty {
    std::vector<double> duty;  // high time over period, one a clock
    double duty_min = 0;
    double duty_max = 0;
    double overlap = 0;  // time a period that both clocks of the pair are high
};

// Duty from whole cycles in the window, rising edge to rising edge. The overlap is
// taken over the cycles of the pair's first clock.
ClockDuty clock_duty(const Wave& wave, const std::vector<std::string>& clocks,
                     const std::vector<std::string>& pair, double threshold, double from, double to);

// Output edges at which a stage's trip level is taken
enum class StageEdges { both, falling };

// Headroom of a restoring stage: the lowest high level of any input in the window
// less the highest input level at which an output crosses the threshold. With
// falling edges only, an output that another input pulls up (a cross-coupled
// stage) is judged on the edge that its own input makes.
double stage_headroom(const Wave& wave, const std::vector<std::string>& inputs,
                      const std::vector<std::string>& outputs, double threshold, double from, double to,
                      StageEdges edges = StageEdges::both);

}  // namespace meas
