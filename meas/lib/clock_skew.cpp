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
