// Recovered clock phase over the preamble
#pragma once

#include "wave.hpp"

#include <string>
#include <vector>

namespace meas {

// Transitions are told apart by the run of equal bits before them, up to this length
constexpr std::size_t pattern_classes = 4;

struct PhaseSettings {
    double start = 0;          // source time of sent bit 0
    double ui = 125e-12;
    double from = 0;           // summer-output window
    double to = 0;
    double hysteresis = 0.01;  // volts either side of zero that confirm a data transition
    double threshold = 0.35;   // clock threshold
    std::size_t average = 8;   // transitions in the running mean
    double gear_time = 0;      // end of the acquisition gear, which starts the settled span
    double tolerance = 0.05;   // UI
    std::size_t max_latency = 48;  // UI from the source to the summer output
};

// One data transition at the summer output against the nearest edge-clock rise.
// The phase is positive when the transition comes later than the clock edge.
struct Transition {
    std::size_t bit = 0;       // the sent bit that begins at this transition
    std::size_t run = 0;       // equal bits before it, at most pattern_classes
    double time = 0;
    double phase = 0;          // UI
    double corrected = 0;      // less the pattern jitter of its run, UI
    double mean = 0;           // running mean of the corrected phase up to here, UI
    bool averaged = false;     // the running mean holds a full count
};

struct PhaseSettle {
    std::vector<Transition> transitions;
    std::size_t crossings = 0;      // zero crossings found in the window
    std::size_t matched = 0;        // of them, on a sent transition
    double latency_ui = 0;          // source to summer output
    double gear_bit = 0;            // sent bit at the summer output when the gear changes
    double settled = 0;             // mean phase after the gear change, UI
    std::vector<double> pattern_offset;  // mean phase of each run length after the gear change less settled, UI
    bool settles = false;           // the running mean ends in tolerance
    bool settles_in_gear = false;   // and enters it for good before the gear change
    std::size_t settle_bit = 0;     // first bit after which the running mean stays in tolerance
    double worst_after = 0;         // largest deviation of the running mean after settle_bit, UI
};

// Data transitions of the differential summer output, kept by hysteresis
std::vector<double> data_crossings(const Trace& difference, double hysteresis, double from, double to);

// Rising edges of both edge clocks, merged in time order
std::vector<double> edge_clock_rises(const Wave& wave, const std::vector<std::string>& clocks, double threshold,
                                     double from, double to);

PhaseSettle phase_settle(const Wave& wave, const std::string& pos, const std::string& neg,
                         const std::vector<std::string>& edge_clocks, const std::vector<int>& sent,
                         const PhaseSettings& settings);

// Last transition with a full running mean before the given time
const Transition* last_before(const PhaseSettle& result, double time);

}  // namespace meas
