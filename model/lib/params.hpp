// Parameters from the block simulations
#pragma once

#include "blocks.hpp"

#include <map>
#include <string>
#include <vector>

namespace model {

struct LinkParameters {
    std::map<std::string, double> figures;
    std::map<int, Response> front_end;
    std::map<int, double> front_end_rest_volts;
    std::map<int, double> front_end_fit_residual_volts;
    TapResponses taps;
    std::vector<VcoPoint> vco_points;
    PumpSteps pump;
    Femtoseconds error_clock_skew = 0;
};

std::map<std::string, double> read_figures(const std::string& path);
std::vector<VcoPoint> read_vco_table(const std::string& path);
std::vector<VcoPoint> read_band_table(const std::string& path);

// Largest error of a band table kept to some bands, against every point measured, each sign
struct InterpolationError {
    double above = 0;
    double below = 0;
    int band_above = -1;
    int band_below = -1;
};
InterpolationError band_interpolation_error(const std::vector<VcoPoint>& measured, const std::vector<int>& kept_bands);
constexpr int front_end_cursors = 32;

LinkParameters load_parameters(const std::string& folder, Femtoseconds grid_femtoseconds);

}  // namespace model
