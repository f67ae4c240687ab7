// Sampled responses
#include "response.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace model {

double Response::at(Femtoseconds time) const
{
    if (volts.empty() || time < 0)
        return 0.0;
    Femtoseconds index = time / step_femtoseconds;
    if (index + 1 >= static_cast<Femtoseconds>(volts.size()))
        return volts.back();
    double fraction = static_cast<double>(time - index * step_femtoseconds) / static_cast<double>(step_femtoseconds);
    double low = volts[static_cast<std::size_t>(index)];
    double high = volts[static_cast<std::size_t>(index + 1)];
    return low + fraction * (high - low);
}

double Response::final_volts() const
{
    return volts.empty() ? 0.0 : volts.back();
}

Femtoseconds Response::length_femtoseconds() const
{
    return static_cast<Femtoseconds>(volts.size()) * step_femtoseconds;
}

Response resample(const std::vector<double>& time_seconds, const std::vector<double>& values, double origin_seconds,
                  double baseline, Femtoseconds step_femtoseconds)
{
    if (time_seconds.size() != values.size() || time_seconds.size() < 2)
        throw Error("a response needs at least two points of time and value");
    if (step_femtoseconds <= 0)
        throw Error("the response grid step must be positive");
    if (origin_seconds < time_seconds.front() || origin_seconds >= time_seconds.back())
        throw Error("the response origin lies outside its record");

    // Interpolate the record onto the grid from the origin
    Response response;
    response.step_femtoseconds = step_femtoseconds;
    double step_seconds = to_seconds(step_femtoseconds);
    std::size_t row = 0;
    for (long index = 0;; ++index) {
        double time = origin_seconds + static_cast<double>(index) * step_seconds;
        if (time > time_seconds.back())
            break;
        while (row + 2 < time_seconds.size() && time_seconds[row + 1] < time)
            ++row;
        double span = time_seconds[row + 1] - time_seconds[row];
        if (span < 0)
            throw Error("response time must never decrease");
        double fraction = span > 0 ? (time - time_seconds[row]) / span : 0.0;
        fraction = std::clamp(fraction, 0.0, 1.0);
        response.volts.push_back(values[row] + fraction * (values[row + 1] - values[row]) - baseline);
    }
    return response;
}

Response delayed(const Response& response, Femtoseconds delay)
{
    if (delay < 0)
        throw Error("a response can only be delayed, not advanced");
    Response shifted;
    shifted.step_femtoseconds = response.step_femtoseconds;
    Femtoseconds samples = response.length_femtoseconds() / response.step_femtoseconds +
                           (delay + response.step_femtoseconds - 1) / response.step_femtoseconds;
    shifted.volts.reserve(static_cast<std::size_t>(samples));
    for (Femtoseconds index = 0; index < samples; ++index)
        shifted.volts.push_back(response.at(index * response.step_femtoseconds - delay));
    return shifted;
}

Response pulse_from_step(const Response& step, Femtoseconds ui_femtoseconds)
{
    Response late = delayed(step, ui_femtoseconds);
    Response pulse;
    pulse.step_femtoseconds = step.step_femtoseconds;
    pulse.volts.resize(late.volts.size());
    for (std::size_t index = 0; index < late.volts.size(); ++index)
        pulse.volts[index] = step.at(static_cast<Femtoseconds>(index) * step.step_femtoseconds) - late.volts[index];
    return pulse;
}

Response weighted_sum(const Response& first, double first_weight, const Response& second, double second_weight)
{
    if (first.step_femtoseconds != second.step_femtoseconds)
        throw Error("responses on different grids cannot be added");
    Response sum;
    sum.step_femtoseconds = first.step_femtoseconds;
    sum.volts.resize(std::max(first.volts.size(), second.volts.size()));
    for (std::size_t index = 0; index < sum.volts.size(); ++index) {
        Femtoseconds time = static_cast<Femtoseconds>(index) * sum.step_femtoseconds;
        sum.volts[index] = first_weight * first.at(time) + second_weight * second.at(time);
    }
    return sum;
}

std::vector<double> cursors(const Response& pulse, Femtoseconds main_time, Femtoseconds ui_femtoseconds, int count)
{
    std::vector<double> values;
    for (int k = 0; k < count; ++k)
        values.push_back(pulse.at(main_time + k * ui_femtoseconds));
    return values;
}

double dc_gain(const Response& pulse, Femtoseconds phase, Femtoseconds ui_femtoseconds)
{
    double sum = 0.0;
    for (Femtoseconds time = phase; time < pulse.length_femtoseconds(); time += ui_femtoseconds)
        sum += pulse.at(time);
    return sum;
}

std::vector<double> normalised_taps(const std::vector<double>& cursors)
{
    if (cursors.empty() || cursors.front() == 0.0)
        throw Error("normalising taps needs a nonzero main cursor");
    std::vector<double> taps;
    for (std::size_t k = 1; k < cursors.size(); ++k)
        taps.push_back(cursors[k] / cursors.front());
    return taps;
}

int cursors_to_settle(const Response& step, Femtoseconds origin, Femtoseconds ui_femtoseconds, double fraction)
{
    // The remaining sum of the pulse after cursor k is the final value minus the step at k
    double total = step.final_volts();
    if (total == 0.0)
        throw Error("a response with no final value has no settling cursor");
    int count = 0;
    for (Femtoseconds time = origin; time < step.length_femtoseconds(); time += ui_femtoseconds, ++count) {
        bool settled = true;
        for (Femtoseconds later = time; later < step.length_femtoseconds(); later += ui_femtoseconds)
            if (std::abs(total - step.at(later)) >= fraction * std::abs(total)) {
                settled = false;
                break;
            }
        // Keep the last fifth of the record as proof that the final value holds
        if (settled && time > step.length_femtoseconds() * 4 / 5)
            break;
        if (settled)
            return count;
    }
    throw Error("the response leaves more than " + std::to_string(fraction * 100) + "% of its sum beyond its record");
}

}  // namespace model
