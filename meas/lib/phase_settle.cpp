// Recovered clock phase over the preamble
#include "phase_settle.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

std::vector<double> data_crossings(const Trace& difference, double hysteresis, double from, double to)
{
    if (!(to > from))
        throw Error("window end must be later than its start");
    if (!(hysteresis > 0))
        throw Error("hysteresis must be positive");

    // A zero crossing counts once the signal has passed the hysteresis on the other side
    std::vector<double> result;
    int state = 0;
    double last_zero = -1;
    for (std::size_t i = 1; i < difference.time.size(); ++i) {
        double before = difference.value[i - 1];
        double after = difference.value[i];
        if ((before < 0) != (after < 0))
            last_zero = difference.time[i - 1] +
                        (0 - before) / (after - before) * (difference.time[i] - difference.time[i - 1]);
        int now = after > hysteresis ? 1 : after < -hysteresis ? -1 : 0;
        if (now == 0 || now == state)
            continue;
        if (state != 0 && last_zero >= from && last_zero <= to)
            result.push_back(last_zero);
        state = now;
    }
    return result;
}

std::vector<double> edge_clock_rises(const Wave& wave, const std::vector<std::string>& clocks, double threshold,
                                     double from, double to)
{
    if (clocks.size() != 2)
        throw Error("need two edge clocks (ck90, ck270), got " + std::to_string(clocks.size()));
    std::vector<double> rises;
    for (const auto& name : clocks) {
        auto own = rising_crossings(wave.trace(name), threshold, from, to);
        if (own.size() < 2)
            throw Error(name + " has " + std::to_string(own.size()) + " rising edges in the window, need 2");
        rises.insert(rises.end(), own.begin(), own.end());
    }
    std::sort(rises.begin(), rises.end());
    return rises;
}

PhaseSettle phase_settle(const Wave& wave, const std::string& pos, const std::string& neg,
                         const std::vector<std::string>& edge_clocks, const std::vector<int>& sent,
                         const PhaseSettings& settings)
{
    if (!(settings.ui > 0))
        throw Error("the UI must be positive");
    if (settings.average < 1)
        throw Error("the running mean needs at least one transition");
    if (!(settings.tolerance > 0))
        throw Error("the tolerance must be positive");
    if (sent.size() < 2)
        throw Error("need the sent bits");

    // Find the data transitions and the clock edges
    Trace difference = wave.difference(pos, neg);
    auto crossings = data_crossings(difference, settings.hysteresis, settings.from, settings.to);
    double half = 0.5 * settings.ui;
    auto edges = edge_clock_rises(wave, edge_clocks, settings.threshold, settings.from - 2 * settings.ui,
                                  settings.to + 2 * settings.ui);
    PhaseSettle result;
    result.crossings = crossings.size();
    if (crossings.size() < 2 * settings.average)
        throw Error("only " + std::to_string(crossings.size()) + " data transitions in the window");

    // Fractional latency as the circular mean of the crossings over the UI grid
    const double turn = 2 * M_PI;
    double sine = 0, cosine = 0;
    std::vector<double> position;
    for (double crossing : crossings) {
        double x = (crossing - settings.start) / settings.ui;
        position.push_back(x);
        sine += std::sin(turn * x);
        cosine += std::cos(turn * x);
    }
    double fraction = std::atan2(sine, cosine) / turn;

    // Whole latency from the sent transitions
    std::vector<bool> changes(sent.size(), false);
    for (std::size_t k = 1; k < sent.size(); ++k)
        changes[k] = sent[k] != sent[k - 1];
    auto sent_bit = [&](double x, std::size_t shift) -> long {
        return std::lround(x - fraction) - static_cast<long>(shift);
    };
    auto on_change = [&](long bit) { return bit >= 1 && bit < static_cast<long>(sent.size()) && changes[bit]; };
    std::size_t best_shift = 0, best = 0, second = 0;
    for (std::size_t shift = 0; shift <= settings.max_latency; ++shift) {
        std::size_t count = 0;
        for (double x : position)
            count += on_change(sent_bit(x, shift)) ? 1 : 0;
        if (count > best) {
            second = best;
            best = count;
            best_shift = shift;
        } else if (count > second) {
            second = count;
        }
    }
    result.matched = best;
    result.latency_ui = static_cast<double>(best_shift) + fraction;
    result.gear_bit = (settings.gear_time - settings.start) / settings.ui - result.latency_ui;
    if (10 * best < 8 * crossings.size() || best == second)
        throw Error("the data transitions do not follow the sent bits (" + std::to_string(best) + " of " +
                    std::to_string(crossings.size()) + " at the best latency)");

    // Phase of each transition against the nearest edge-clock rise
    for (std::size_t i = 0; i < crossings.size(); ++i) {
        long bit = sent_bit(position[i], best_shift);
        if (!on_change(bit))
            continue;
        auto after = std::lower_bound(edges.begin(), edges.end(), crossings[i]);
        double nearest = 1e30;
        if (after != edges.end())
            nearest = crossings[i] - *after;
        if (after != edges.begin() && std::fabs(crossings[i] - *(after - 1)) < std::fabs(nearest))
            nearest = crossings[i] - *(after - 1);
        // Skip transitions with no clock edge near them, as before the clocks start
        if (std::fabs(nearest) > 1.5 * half)
            continue;
        Transition transition;
        transition.bit = static_cast<std::size_t>(bit);
        std::size_t first = transition.bit - 1;
        while (first > 0 && sent[first - 1] == sent[first])
            --first;
        transition.run = std::min(transition.bit - first, pattern_classes);
        transition.time = crossings[i];
        transition.phase = nearest / settings.ui;
        result.transitions.push_back(transition);
    }
    auto& list = result.transitions;
    if (list.size() < 2 * settings.average)
        throw Error("only " + std::to_string(list.size()) + " transitions have a clock edge near them");

    // Settled value after the gear change
    double span_sum = 0;
    std::size_t span_count = 0;
    for (const auto& transition : list)
        if (transition.time >= settings.gear_time) {
            span_sum += transition.phase;
            ++span_count;
        }
    if (span_count < settings.average)
        throw Error("only " + std::to_string(span_count) + " transitions after the gear change, need " +
                    std::to_string(settings.average));
    result.settled = span_sum / static_cast<double>(span_count);

    // Pattern jitter of each run length after the gear change, taken off every transition
    // The crossing moves with the bits before it by more than the tolerance (about 0.09 UI
    // between runs of 1 and 2 at tt on the 18 dB channel), so a short running mean of the
    // raw phase follows the pattern rather than the clock.
    std::vector<double> class_sum(pattern_classes + 1, 0);
    std::vector<std::size_t> class_count(pattern_classes + 1, 0);
    for (const auto& transition : list)
        if (transition.time >= settings.gear_time) {
            class_sum[transition.run] += transition.phase;
            ++class_count[transition.run];
        }
    result.pattern_offset.assign(pattern_classes + 1, 0);
    for (std::size_t run = 1; run <= pattern_classes; ++run)
        if (class_count[run] > 0)
            result.pattern_offset[run] = class_sum[run] / static_cast<double>(class_count[run]) - result.settled;
    for (auto& transition : list)
        transition.corrected = transition.phase - result.pattern_offset[transition.run];

    // Running mean
    double sum = 0;
    for (std::size_t i = 0; i < list.size(); ++i) {
        sum += list[i].corrected;
        if (i >= settings.average)
            sum -= list[i - settings.average].corrected;
        list[i].averaged = i + 1 >= settings.average;
        list[i].mean = sum / static_cast<double>(std::min(i + 1, settings.average));
    }

    // Earliest transition after which the running mean stays in tolerance
    std::size_t first = list.size();
    double worst = 0;
    for (std::size_t i = list.size(); i-- > 0;) {
        double deviation = std::fabs(list[i].mean - result.settled);
        if (!list[i].averaged || deviation > settings.tolerance)
            break;
        worst = std::max(worst, deviation);
        first = i;
    }
    result.settles = first < list.size();
    if (result.settles) {
        result.settle_bit = list[first].bit;
        result.worst_after = worst;
        result.settles_in_gear = list[first].time < settings.gear_time;
    }
    return result;
}

const Transition* last_before(const PhaseSettle& result, double time)
{
    const Transition* found = nullptr;
    for (const auto& transition : result.transitions)
        if (transition.time < time && transition.averaged)
            found = &transition;
    return found;
}

}  // namespace meas
