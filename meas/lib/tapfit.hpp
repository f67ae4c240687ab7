// Tap step and summer gain fits
#pragma once

#include "wave.hpp"

namespace meas {

// Step of a tap at the summer output, taken from the edge of d
struct StepLevels {
    double edge = 0;      // d crossing, s
    double start = 0;     // level before the edge, V
    double final = 0;     // settled level, V
};

// Exponential v(t) = final + (start - final) * exp(-(t - edge) / tau)
struct ExponentialFit {
    double tau = 0;          // s
    double start = 0;        // V, held at the level before the edge
    double final = 0;        // V, fitted
    double fit_error = 0;    // largest misfit over the window, fraction of the step
};

// Mean of the signal over [from, to]
double window_mean(const Trace& signal, double from, double to);

// Fit with the start level and the edge held, judged from skip after the edge to the end
ExponentialFit fit_exponential(const Trace& signal, double edge, double start, double skip, double to);

// Time from the edge to 90 percent of the step
double settle_time(const Trace& signal, const StepLevels& levels, double to);

// Least-squares slope of out against in where |in| stays within limit
struct LineFit {
    double slope = 0;
    double offset = 0;
    std::size_t samples = 0;
};
LineFit fit_line(const Trace& input, const Trace& output, double from, double to, double limit);

}  // namespace meas
