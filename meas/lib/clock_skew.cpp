// Clock phase spacing
#include "clock_skew.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

ClockSkew clock_skew(const Wave& wave, const std::vector<std::string>& clocks, const std::string& err,
                     double threshold, double from, double to)
{
    if (clocks.size() != 4)
        throw Error("need four clock columns (ck0, ck90, ck180, ck270), got " + std::to_string(clocks.size()));
    if (!(to > from))
        throw Error("window end must be later than its start");

    // Period from ck0
    Trace ck0 = wave.trace(clocks[0]);
    auto reference = rising_crossings(ck0, threshold, from, to);
    if (reference.size() < 3)
        throw Error(clocks[0] + " has " + std::to_string(reference.size()) + " rising edges in the window, need 3");
    ClockSkew result;
    result.edges = reference.size();
    result.period = (reference.back() - reference.front()) / static_cast<double>(reference.size() - 1);

    // Mean spacing of each later phase
    for (std::size_t k = 1; k < 4; ++k) {
        Trace clock = wave.trace(clocks[k]);
        auto rises = rising_crossings(clock, threshold, from, clock.end());
        double sum = 0;
        for (std::size_t i = 0; i + 1 < reference.size(); ++i) {
            auto next = std::lower_bound(rises.begin(), rises.end(), reference[i]);
            if (next == rises.end() || *next >= reference[i + 1])
                throw Error(clocks[k] + " has no rising edge in the ck0 period from " + std::to_string(reference[i]));
            sum += *next - reference[i];
        }
        double spacing = sum / static_cast<double>(reference.size() - 1);
        double error = spacing - static_cast<double>(k) * result.period / 4;
        result.phase_error.push_back(error);
        if (std::fabs(error) > std::fabs(result.quad_error))
            result.quad_error = error;
    }
    result.quad_error = std::fabs(result.quad_error);

    // ck_err against the nearest ck0 edge
    Trace gated = wave.trace(err);
    auto err_rises = rising_crossings(gated, threshold, from, to);
    double sum = 0;
    for (double rise : err_rises) {
        auto after = std::lower_bound(reference.begin(), reference.end(), rise);
        double best = 1e30;
        if (after != reference.end())
            best = *after - rise;
        if (after != reference.begin() && rise - *(after - 1) < std::fabs(best))
            best = *(after - 1) - rise;
        if (std::fabs(best) > result.period / 4)
            continue;
        sum += -best;
        ++result.err_edges;
    }
    if (result.err_edges == 0)
        throw Error(err + " has no rising edge within a quarter period of a ck0 edge in the window");
    result.err_skew = sum / static_cast<double>(result.err_edges);
    return result;
}

}  // namespace meas

namespace meas {

namespace {

struct Interval {
    double start;
    double end;
};

// High intervals that start on a rising edge in the window and end on the next fall
std::vector<Interval> high_intervals(const Trace& trace, double threshold, double from, double to)
{
    auto rises = rising_crossings(trace, threshold, from, to);
    auto falls = falling_crossings(trace, threshold, from, trace.end());
    std::vector<Interval> intervals;
    for (double rise : rises) {
        auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
        if (fall == falls.end())
            break;
        intervals.push_back({rise, *fall});
    }
    return intervals;
}

}  // namespace

ClockDuty clock_duty(const Wave& wave, const std::vector<std::string>& clocks,
                     const std::vector<std::string>& pair, double threshold, double from, double to)
{
    if (clocks.empty())
        throw Error("need at least one clock column for the duty");
    if (pair.size() != 2)
        throw Error("the overlap needs two clock columns, got " + std::to_string(pair.size()));
    if (!(to > from))
        throw Error("window end must be later than its start");

    // Duty over whole cycles
    ClockDuty result;
    for (const auto& name : clocks) {
        Trace clock = wave.trace(name);
        auto rises = rising_crossings(clock, threshold, from, to);
        auto highs = high_intervals(clock, threshold, from, to);
        if (rises.size() < 3)
            throw Error(name + " has " + std::to_string(rises.size()) + " rising edges in the window, need 3");
        double high = 0;
        for (std::size_t i = 0; i + 1 < rises.size(); ++i) {
            if (i >= highs.size() || highs[i].end > rises[i + 1])
                throw Error(name + " does not fall within its cycle from " + std::to_string(rises[i]));
            high += highs[i].end - highs[i].start;
        }
        result.duty.push_back(high / (rises.back() - rises.front()));
    }
    result.duty_min = *std::min_element(result.duty.begin(), result.duty.end());
    result.duty_max = *std::max_element(result.duty.begin(), result.duty.end());

    // Both high, over the cycles of the first clock of the pair
    Trace first = wave.trace(pair[0]);
    Trace second = wave.trace(pair[1]);
    // Start on a cycle of the first clock that the second clock's earlier high can reach
    auto second_rises = rising_crossings(second, threshold, from, to);
    if (second_rises.empty())
        throw Error(pair[1] + " has no rising edge in the window");
    auto rises = rising_crossings(first, threshold, second_rises.front(), to);
    if (rises.size() < 3)
        throw Error(pair[0] + " has " + std::to_string(rises.size()) + " rising edges in the window, need 3");
    auto first_highs = high_intervals(first, threshold, rises.front(), rises.back());
    auto second_highs = high_intervals(second, threshold, second_rises.front(), rises.back());
    double both = 0;
    for (const auto& a : first_highs)
        for (const auto& b : second_highs) {
            double start = std::max({a.start, b.start, rises.front()});
            double end = std::min({a.end, b.end, rises.back()});
            if (end > start)
                both += end - start;
        }
    result.overlap = both / static_cast<double>(rises.size() - 1);
    return result;
}

double stage_headroom(const Wave& wave, const std::vector<std::string>& inputs,
                      const std::vector<std::string>& outputs, double threshold, double from, double to,
                      StageEdges edges)
{
    if (inputs.empty() || inputs.size() != outputs.size())
        throw Error("the stage needs one input column for each output column, got " +
                    std::to_string(inputs.size()) + " and " + std::to_string(outputs.size()));
    if (!(to > from))
        throw Error("window end must be later than its start");

    double lowest_high = 1e30;
    double highest_trip = -1e30;
    for (std::size_t k = 0; k < inputs.size(); ++k) {
        Trace input = wave.trace(inputs[k]);
        Trace output = wave.trace(outputs[k]);
        auto rises = rising_crossings(output, threshold, from, to);
        auto falls = falling_crossings(output, threshold, from, to);
        if (rises.size() < 2 || falls.size() < 2)
            throw Error(outputs[k] + " crosses the threshold fewer than twice each way in the window");

        // Input level at every output edge
        if (edges == StageEdges::both)
            for (double t : rises)
                highest_trip = std::max(highest_trip, input.at(t));
        for (double t : falls)
            highest_trip = std::max(highest_trip, input.at(t));

        // Highest input level in each output cycle, lowest over the cycles
        std::size_t row = 0;
        for (std::size_t i = 0; i + 1 < rises.size(); ++i) {
            double peak = -1e30;
            while (row < input.time.size() && input.time[row] < rises[i])
                ++row;
            for (std::size_t r = row; r < input.time.size() && input.time[r] < rises[i + 1]; ++r)
                peak = std::max(peak, input.value[r]);
            lowest_high = std::min(lowest_high, peak);
        }
    }
    return lowest_high - highest_trip;
}

}  // namespace meas
