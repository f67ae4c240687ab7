// Lane codes and slicer offsets
#pragma once

#include <string>

namespace model {

// Signed weights and trims, in steps of each block's LSB
struct Codes {
    int dt_weight = 0;
    int iir_weight = 0;
    int iir_tau = 0;
    int trim_even = 0;
    int trim_odd = 0;
    int trim_edge90 = 0;
    int trim_edge270 = 0;
    int err_threshold = 0;
    int band = 16;
    int fine = 128;
};

// Trip points at zero trim, from the lane netlist with the cal switches on
struct SlicerOffsets {
    double even_volts = 0;
    double odd_volts = 0;
    double edge90_volts = 0;
    double edge270_volts = 0;
    double error_volts = 0;
    double trim_step_volts = 2e-3;
    double threshold_step_volts = 2e-3;
    bool given = false;
};

Codes read_codes(const std::string& path);
SlicerOffsets read_offsets(const std::string& path);

}  // namespace model
