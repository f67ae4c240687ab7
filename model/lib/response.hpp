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
Response weighted_sum(const Response& first, double first_weight, const Response& second, double second_weight);
std::vector<double> cursors(const Response& pulse, Femtoseconds main_time, Femtoseconds ui_femtoseconds, int count);
double dc_gain(const Response& pulse, Femtoseconds phase, Femtoseconds ui_femtoseconds);
std::vector<double> normalised_taps(const std::vector<double>& cursors);
int cursors_to_settle(const Response& step, Femtoseconds origin, Femtoseconds ui_femtoseconds, double fraction);

}  // namespace model
