// Tap step and summer gain fits
#include "tapfit.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

namespace {

constexpr std::size_t fit_points = 4000;

struct Samples {
    std::vector<double> time;
    std::vector<double> value;
};

// Resample evenly so that the fit weighs time, not solver steps
Samples resample(const Trace& signal, double from, double to)
{
    if (!(to > from))
        throw Error(signal.name + ": empty fit window");
    Samples samples;
    samples.time.reserve(fit_points);
    samples.value.reserve(fit_points);
    for (std::size_t i = 0; i < fit_points; ++i) {
        double t = from + (to - from) * static_cast<double>(i) / (fit_points - 1);
        samples.time.push_back(t);
        samples.value.push_back(signal.at(t));
    }
    return samples;
}

struct Trial {
    double final = 0;
    double squares = 0;
};

// Best final level for one tau, and its squared residual
Trial trial(const Samples& samples, double edge, double start, double tau)
{
    double numerator = 0;
    double denominator = 0;
    for (std::size_t i = 0; i < samples.time.size(); ++i) {
        double decay = std::exp(-(samples.time[i] - edge) / tau);
        double weight = 1 - decay;
        numerator += (samples.value[i] - start * decay) * weight;
        denominator += weight * weight;
    }
    Trial result;
    result.final = numerator / denominator;
    for (std::size_t i = 0; i < samples.time.size(); ++i) {
        double decay = std::exp(-(samples.time[i] - edge) / tau);
        double model = result.final + (start - result.final) * decay;
        double residual = samples.value[i] - model;
        result.squares += residual * residual;
    }
    return result;
}

}  // namespace

double window_mean(const Trace& signal, double from, double to)
{
    return window_stats(signal, from, to).mean;
}

ExponentialFit fit_exponential(const Trace& signal, double edge, double start, double skip, double to)
{
    if (!(skip >= 0))
        throw Error(signal.name + ": negative fit skip");
    double from = edge + skip;
    Samples samples = resample(signal, from, to);
    double span = to - edge;

    // scan tau on a log grid
    const int grid = 240;
    double low = span * 1e-3;
    double high = span * 10;
    double best_tau = low;
    double best_squares = INFINITY;
    int best_index = 0;
    for (int i = 0; i < grid; ++i) {
        double tau = low * std::pow(high / low, static_cast<double>(i) / (grid - 1));
        double squares = trial(samples, edge, start, tau).squares;
        if (squares < best_squares) {
            best_squares = squares;
            best_tau = tau;
            best_index = i;
        }
    }
    if (best_index == 0 || best_index == grid - 1)
        throw Error(signal.name + ": no exponential within the window (tau at the end of the scan)");

    // refine by golden section in log tau
    double step = std::log(high / low) / (grid - 1);
    double a = std::log(best_tau) - step;
    double b = std::log(best_tau) + step;
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 60; ++i) {
        double c = b - golden * (b - a);
        double d = a + golden * (b - a);
        if (trial(samples, edge, start, std::exp(c)).squares < trial(samples, edge, start, std::exp(d)).squares)
            b = d;
        else
            a = c;
    }

    ExponentialFit fit;
    fit.tau = std::exp((a + b) / 2);
    fit.start = start;
    fit.final = trial(samples, edge, start, fit.tau).final;
    double step_size = std::fabs(start - fit.final);
    if (!(step_size > 1e-6))
        throw Error(signal.name + ": no step after the edge (under 1 uV)");

    // judge the worst misfit
    double worst = 0;
    for (std::size_t i = 0; i < samples.time.size(); ++i) {
        double model = fit.final + (start - fit.final) * std::exp(-(samples.time[i] - edge) / fit.tau);
        worst = std::max(worst, std::fabs(samples.value[i] - model));
    }
    fit.fit_error = worst / step_size;
    return fit;
}

double settle_time(const Trace& signal, const StepLevels& levels, double to)
{
    double target = levels.start + 0.9 * (levels.final - levels.start);
    auto crossings = levels.final > levels.start ? rising_crossings(signal, target, levels.edge, to)
                                                 : falling_crossings(signal, target, levels.edge, to);
    if (crossings.empty())
        throw Error(signal.name + ": the step never reaches 90 percent");
    return crossings.front() - levels.edge;
}

LineFit fit_line(const Trace& input, const Trace& output, double from, double to, double limit)
{
    Samples in = resample(input, from, to);
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    std::size_t count = 0;
    for (std::size_t i = 0; i < in.time.size(); ++i) {
        double x = in.value[i];
        if (std::fabs(x) > limit)
            continue;
        double y = output.at(in.time[i]);
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
        ++count;
    }
    double spread = count * sxx - sx * sx;
    if (count < 20 || !(spread > 0))
        throw Error(input.name + ": too few distinct input samples within the limit for a slope");
    LineFit fit;
    fit.slope = (count * sxy - sx * sy) / spread;
    fit.offset = (sy - fit.slope * sx) / count;
    fit.samples = count;

    // the input must span at least half the limit both ways
    double lowest = *std::min_element(in.value.begin(), in.value.end());
    double highest = *std::max_element(in.value.begin(), in.value.end());
    if (lowest > -limit / 2 || highest < limit / 2)
        throw Error(input.name + ": input does not sweep across the limit on both sides");
    return fit;
}

}  // namespace meas
