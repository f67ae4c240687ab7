// Link parameters from stated equations
#pragma once

#include "params.hpp"

namespace model {

// A lane with a first-order front end, a first post-cursor for the taps to cancel, a VCO of
// geometric band steps with a 6% fine range, and 4 GHz placed in a chosen band
struct SyntheticLink {
    double main_cursor_volts = 0.10;
    double band_step = 0.036;
    int target_band = 16;
    double above_band_fraction = 0.003;
    double fine_range = 0.06;
};

LinkParameters synthetic_parameters(const SyntheticLink& link);

}  // namespace model
