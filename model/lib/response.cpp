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

Response step_from_pulse(const Response& pulse, Femtoseconds ui_femtoseconds)
{
    // Run the sum one UI apart, one UI past the pulse so that the last cursor is in
    Response step;
    step.step_femtoseconds = pulse.step_femtoseconds;
    Femtoseconds samples = (pulse.length_femtoseconds() + ui_femtoseconds) / pulse.step_femtoseconds;
    for (Femtoseconds index = 0; index < samples; ++index) {
        Femtoseconds time = index * pulse.step_femtoseconds;
        double sum = 0.0;
        for (Femtoseconds earlier = time; earlier >= 0; earlier -= ui_femtoseconds)
            sum += pulse.at(earlier);
        step.volts.push_back(sum);
    }
    return step;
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

namespace {

// Solve a small symmetric system by elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> vector)
{
    const std::size_t size = vector.size();
    for (std::size_t column = 0; column < size; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < size; ++row)
            if (std::abs(matrix[row][column]) > std::abs(matrix[pivot][column]))
                pivot = row;
        if (std::abs(matrix[pivot][column]) < 1e-12)
            throw Error("the pulse fit is singular, so the excitation holds too few patterns");
        std::swap(matrix[pivot], matrix[column]);
        std::swap(vector[pivot], vector[column]);
        for (std::size_t row = column + 1; row < size; ++row) {
            double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < size; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            vector[row] -= factor * vector[column];
        }
    }
    std::vector<double> solution(size);
    for (std::size_t row = size; row-- > 0;) {
        double sum = vector[row];
        for (std::size_t k = row + 1; k < size; ++k)
            sum -= matrix[row][k] * solution[k];
        solution[row] = sum / matrix[row][row];
    }
    return solution;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    std::size_t high = static_cast<std::size_t>(upper - time.begin());
    double span = time[high] - time[high - 1];
    double fraction = span > 0 ? (at - time[high - 1]) / span : 0.0;
    return value[high - 1] + fraction * (value[high] - value[high - 1]);
}

}  // namespace

PulseFit fit_pulse(const std::vector<double>& time_seconds, const std::vector<double>& volts,
                   const std::vector<int>& levels, double first_bit_seconds, Femtoseconds ui_femtoseconds,
                   Femtoseconds step_femtoseconds, int cursor_count)
{
    if (time_seconds.size() != volts.size() || time_seconds.size() < 2)
        throw Error("the pulse fit needs a record of time and value");
    if (levels.empty() || cursor_count < 1 || ui_femtoseconds % step_femtoseconds != 0)
        throw Error("the pulse fit needs levels, cursors and a UI that is whole grid steps");
    for (int level : levels)
        if (level != 1 && level != -1)
            throw Error("the pulse fit takes levels of +1 and -1");

    // The source holds its last level after the last bit
    const auto count = static_cast<long>(levels.size());
    auto level = [&](long bit) { return bit < 0 ? 0.0 : static_cast<double>(levels[std::min(bit, count - 1)]); };
    const double ui_seconds = to_seconds(ui_femtoseconds);
    const long bits_in_record = static_cast<long>((time_seconds.back() - first_bit_seconds) / ui_seconds) - 1;
    const auto unknowns = static_cast<std::size_t>(cursor_count + 1);
    if (bits_in_record < static_cast<long>(2 * unknowns))
        throw Error("the record holds too few bits for " + std::to_string(cursor_count) + " cursors");

    PulseFit fit;
    fit.pulse.step_femtoseconds = step_femtoseconds;
    const Femtoseconds phases = ui_femtoseconds / step_femtoseconds;
    fit.pulse.volts.assign(static_cast<std::size_t>(phases * cursor_count + 1), 0.0);
    double squares = 0.0;
    long rows = 0;
    for (Femtoseconds phase = 0; phase < phases; ++phase) {
        // Sum the normal equations over every bit at this phase
        std::vector<std::vector<double>> matrix(unknowns, std::vector<double>(unknowns, 0.0));
        std::vector<double> vector(unknowns, 0.0);
        std::vector<double> row(unknowns);
        for (long bit = 0; bit < bits_in_record; ++bit) {
            double time = first_bit_seconds + bit * ui_seconds + to_seconds(phase * step_femtoseconds);
            for (int k = 0; k < cursor_count; ++k)
                row[static_cast<std::size_t>(k)] = level(bit - k);
            row[unknowns - 1] = 1.0;
            double value = interpolate(time_seconds, volts, time);
            for (std::size_t i = 0; i < unknowns; ++i) {
                vector[i] += row[i] * value;
                for (std::size_t j = 0; j < unknowns; ++j)
                    matrix[i][j] += row[i] * row[j];
            }
        }
        std::vector<double> solution = solve(matrix, vector);
        for (int k = 0; k < cursor_count; ++k)
            fit.pulse.volts[static_cast<std::size_t>(k * phases + phase)] = solution[static_cast<std::size_t>(k)];
        fit.intercept_volts += solution[unknowns - 1] / static_cast<double>(phases);

        // Add up the residual at this phase
        for (long bit = 0; bit < bits_in_record; ++bit) {
            double time = first_bit_seconds + bit * ui_seconds + to_seconds(phase * step_femtoseconds);
            double model = solution[unknowns - 1];
            for (int k = 0; k < cursor_count; ++k)
                model += level(bit - k) * solution[static_cast<std::size_t>(k)];
            double error = interpolate(time_seconds, volts, time) - model;
            squares += error * error;
            ++rows;
        }
    }
    fit.residual_volts_rms = std::sqrt(squares / static_cast<double>(rows));
    return fit;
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
