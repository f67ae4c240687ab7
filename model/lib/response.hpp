// Sampled responses
#pragma once

#include "units.hpp"

#include <vector>

namespace model {

// A response on a uniform grid from time zero, zero before it and held after its end
struct Response {
    Femtoseconds step_femtoseconds = 1000;
    std::vector<double> volts;

    double at(Femtoseconds time) const;
    double final_volts() const;
    Femtoseconds length_femtoseconds() const;
};

Response resample(const std::vector<double>& time_seconds, const std::vector<double>& values, double origin_seconds,
                  double baseline, Femtoseconds step_femtoseconds);
Response delayed(const Response& response, Femtoseconds delay);
Response pulse_from_step(const Response& step, Femtoseconds ui_femtoseconds);
Response step_from_pulse(const Response& pulse, Femtoseconds ui_femtoseconds);
Response weighted_sum(const Response& first, double first_weight, const Response& second, double second_weight);
std::vector<double> cursors(const Response& pulse, Femtoseconds main_time, Femtoseconds ui_femtoseconds, int count);
double dc_gain(const Response& pulse, Femtoseconds phase, Femtoseconds ui_femtoseconds);
std::vector<double> normalised_taps(const std::vector<double>& cursors);
// Least-squares pulse of a linear system driven by +-1 levels, one fit a grid phase
struct PulseFit {
    Response pulse;
    double intercept_volts = 0;
    double residual_volts_rms = 0;
};

PulseFit fit_pulse(const std::vector<double>& time_seconds, const std::vector<double>& volts,
                   const std::vector<int>& levels, double first_bit_seconds, Femtoseconds ui_femtoseconds,
                   Femtoseconds step_femtoseconds, int cursor_count);

int cursors_to_settle(const Response& step, Femtoseconds origin, Femtoseconds ui_femtoseconds, double fraction);

}  // namespace model
