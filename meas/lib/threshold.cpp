// Error slicer threshold DAC
#include "threshold.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace meas::threshold {

std::vector<double> trips_from_gates(const std::vector<double>& gate_mv, std::vector<Tie> ties)
{
    if (ties.size() < 2)
        throw Error("at least two measured trip points are needed");
    std::sort(ties.begin(), ties.end(), [](const Tie& a, const Tie& b) { return a.gate_mv < b.gate_mv; });
    for (std::size_t i = 1; i < ties.size(); ++i)
        if (!(ties[i].gate_mv > ties[i - 1].gate_mv))
            throw Error("two measured trip points share a gate difference");
    for (const Tie& tie : ties)
        if (!std::isfinite(tie.gate_mv) || !std::isfinite(tie.trip_mv))
            throw Error("a measured trip point is not a number");

    std::vector<double> trips;
    for (double gate : gate_mv) {
        if (!std::isfinite(gate))
            throw Error("a gate difference is not a number");
        if (gate < ties.front().gate_mv || gate > ties.back().gate_mv)
            throw Error("gate difference " + std::to_string(gate) + " mV lies outside the measured trip points");
        std::size_t upper = 1;
        while (upper + 1 < ties.size() && gate > ties[upper].gate_mv)
            ++upper;
        const Tie& low = ties[upper - 1];
        const Tie& high = ties[upper];
        double fraction = (gate - low.gate_mv) / (high.gate_mv - low.gate_mv);
        trips.push_back(low.trip_mv + fraction * (high.trip_mv - low.trip_mv));
    }
    return trips;
}

Line fit_line(const std::vector<int>& codes, const std::vector<double>& values)
{
    if (codes.size() != values.size())
        throw Error("codes and values differ in length");
    if (codes.size() < 2)
        throw Error("a line needs at least two codes");
    double n = static_cast<double>(codes.size());
    double sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (!std::isfinite(values[i]))
            throw Error("value at code " + std::to_string(codes[i]) + " is not a number");
        sum_x += codes[i];
        sum_y += values[i];
        sum_xx += static_cast<double>(codes[i]) * codes[i];
        sum_xy += codes[i] * values[i];
    }
    double spread = n * sum_xx - sum_x * sum_x;
    if (spread <= 0)
        throw Error("a line needs at least two different codes");
    Line line;
    line.slope = (n * sum_xy - sum_x * sum_y) / spread;
    line.offset = (sum_y - line.slope * sum_x) / n;
    return line;
}

Linearity linearity(const std::vector<int>& codes, const std::vector<double>& values, const Line& line)
{
    if (codes.size() != values.size() || codes.size() < 2)
        throw Error("linearity needs at least two codes with a value each");
    if (!(std::fabs(line.slope) > 0) || !std::isfinite(line.slope))
        throw Error("linearity needs a line with a slope");
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (codes[i] != codes[i - 1] + 1)
            throw Error("codes must be consecutive and ascending");

    Linearity result;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        double inl = (values[i] - (line.offset + line.slope * codes[i])) / line.slope;
        if (std::fabs(inl) > std::fabs(result.worst_inl_lsb)) {
            result.worst_inl_lsb = inl;
            result.worst_inl_code = codes[i];
        }
        if (i == 0)
            continue;
        double dnl = (values[i] - values[i - 1]) / line.slope - 1;
        if (std::fabs(dnl) > std::fabs(result.worst_dnl_lsb)) {
            result.worst_dnl_lsb = dnl;
            result.worst_dnl_code = codes[i];
        }
    }
    return result;
}

Settle settle_time(const Trace& trace, double start, double end, double final, double band)
{
    if (!(band > 0))
        throw Error("settling needs a positive band");
    if (!(end > start) || start < trace.start() || end > trace.end())
        throw Error("settling window lies outside the waveform");

    // last sample outside the band, then the crossing into it
    double previous_time = start;
    double previous_error = trace.at(start) - final;
    double last_out = std::fabs(previous_error) > band ? start : -1;
    double last_in_time = start;
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        double t = trace.time[i];
        if (t <= start)
            continue;
        if (t > end)
            t = end;
        double error = (t == trace.time[i] ? trace.value[i] : trace.at(t)) - final;
        if (std::fabs(error) > band) {
            last_out = t;
        } else if (std::fabs(previous_error) > band) {
            // interpolate the entry into the band
            double edge = previous_error > 0 ? band : -band;
            double fraction = (edge - previous_error) / (error - previous_error);
            last_in_time = previous_time + fraction * (t - previous_time);
        }
        previous_time = t;
        previous_error = error;
        if (t >= end)
            break;
    }

    Settle result;
    if (last_out < 0) {
        result.settled = true;
        result.time_s = 0;
    } else if (last_out >= end) {
        result.settled = false;
        result.time_s = end - start;
    } else {
        result.settled = true;
        result.time_s = last_in_time - start;
    }
    return result;
}

}  // namespace meas::threshold
