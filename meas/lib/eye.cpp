// Eye at the summer output
#include "eye.hpp"

#include "align.hpp"
#include "error.hpp"

#include <algorithm>
#include <cstdio>
#include <limits>

namespace meas {

namespace {

std::vector<double> sample(const Trace& signal, const std::vector<double>& instants, double shift)
{
    std::vector<double> values;
    values.reserve(instants.size());
    for (double t : instants)
        values.push_back(signal.at(t + shift));
    return values;
}

// Place the zero of the opening between two scan points
double edge_between(double inside_phase, double inside, double outside_phase, double outside)
{
    return inside_phase + (outside_phase - inside_phase) * inside / (inside - outside);
}

}  // namespace

std::vector<double> merge_instants(const std::vector<double>& first, const std::vector<double>& second)
{
    std::vector<double> merged(first);
    merged.insert(merged.end(), second.begin(), second.end());
    std::sort(merged.begin(), merged.end());
    return merged;
}

std::vector<int> decide(const std::vector<double>& values)
{
    std::vector<int> bits;
    bits.reserve(values.size());
    for (double value : values)
        bits.push_back(value > 0);
    return bits;
}

double eye_opening(const std::vector<double>& values, const std::vector<int>& bits)
{
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (bits.at(i))
            lowest_one = std::min(lowest_one, values[i]);
        else
            highest_zero = std::max(highest_zero, values[i]);
    }
    if (lowest_one == std::numeric_limits<double>::infinity() ||
        highest_zero == -std::numeric_limits<double>::infinity())
        throw Error("the eye window must hold both ones and zeros");
    return lowest_one - highest_zero;
}

ComparedWindow compared_instants(const Trace& signal, const std::vector<double>& instants,
                                 const std::vector<int>& sent, std::size_t period, std::size_t first_bit,
                                 std::size_t count)
{
    if (period == 0 || count == 0)
        throw Error("pattern period and compared bit count must be positive");
    if (instants.size() < count)
        throw Error("the eye window holds " + std::to_string(instants.size()) + " sampling instants, fewer than the " +
                    std::to_string(count) + " compared bits");

    // Align the whole window within one pattern period
    Alignment alignment = best_alignment(decide(sample(signal, instants, 0.0)), sent, period);

    // Find the one run that starts at the first compared bit
    std::size_t start = (first_bit % period + period - alignment.offset % period) % period;
    if (start + count > instants.size())
        throw Error("the eye window does not hold the compared bits from sent bit " + std::to_string(first_bit) +
                    " (they would start at instant " + std::to_string(start) + " of " +
                    std::to_string(instants.size()) + ")");
    if (start + period + count <= instants.size())
        throw Error("the eye window holds the compared bits more than once, so narrow it");

    ComparedWindow window;
    window.instants.assign(instants.begin() + static_cast<long>(start),
                           instants.begin() + static_cast<long>(start + count));
    window.first_instant = start;
    window.window_offset = alignment.offset;
    window.window_errors = alignment.errors;
    return window;
}

EyeResult measure_eye(const Trace& signal, const std::vector<double>& instants,
                      const std::vector<int>& sent, double ui, int steps)
{
    if (instants.size() < 2)
        throw Error("found " + std::to_string(instants.size()) + " sampling instants in the eye window");
    if (steps < 2 || steps % 2 != 0)
        throw Error("phase steps must be even and at least 2");
    if (!(ui > 0))
        throw Error("unit interval must be positive");

    // Align decisions at the nominal instant to the sent bits
    std::vector<double> nominal = sample(signal, instants, 0.0);
    Alignment alignment = best_alignment(decide(nominal), sent, 0);

    EyeResult result;
    result.samples = instants.size();
    result.offset = alignment.offset;
    result.disagreements = alignment.errors;
    result.bits.assign(sent.begin() + static_cast<long>(alignment.offset),
                       sent.begin() + static_cast<long>(alignment.offset + instants.size()));
    result.height = eye_opening(nominal, result.bits);

    // Scan the phase from -0.5 to +0.5 UI
    const int half = steps / 2;
    std::vector<double> opening(static_cast<std::size_t>(steps + 1));
    for (int step = -half; step <= half; ++step)
        opening[static_cast<std::size_t>(step + half)] =
            step == 0 ? result.height
                      : eye_opening(sample(signal, instants, step * ui / steps), result.bits);
    if (result.height <= 0)
        return result;

    // Grow the open span both ways from the nominal instant
    auto open = [&](int index) { return opening[static_cast<std::size_t>(index)]; };
    auto phase = [&](int index) { return static_cast<double>(index - half) / steps; };
    int low = half;
    while (low > 0 && open(low - 1) > 0)
        --low;
    int high = half;
    while (high < steps && open(high + 1) > 0)
        ++high;
    double left = low == 0 ? -0.5 : edge_between(phase(low), open(low), phase(low - 1), open(low - 1));
    double right = high == steps ? 0.5 : edge_between(phase(high), open(high), phase(high + 1), open(high + 1));
    result.width_ui = right - left;
    result.center_ui = 0.5 * (left + right);
    return result;
}

void write_eye_plot(std::ostream& out, const Trace& signal, const std::vector<double>& instants,
                    const std::vector<int>& bits, double ui, int steps)
{
    // Fold one UI either side of every sampling instant
    out << "trace offset_ui diff_mv bit\n";
    char line[96];
    for (std::size_t i = 0; i < instants.size(); ++i)
        for (int step = -steps; step <= steps; ++step) {
            double t = instants[i] + step * ui / steps;
            if (t < signal.start() || t > signal.end())
                continue;
            std::snprintf(line, sizeof line, "%zu %.6f %.4f %d\n", i, static_cast<double>(step) / steps,
                          signal.at(t) * 1e3, bits.at(i));
            out << line;
        }
}

}  // namespace meas
