// Supply energy
#pragma once

#include "wave.hpp"

namespace meas {

struct SupplyResult {
    double current = 0;
    double energy_per_bit = 0;
    bool delivering_negative = true;
};

// ngspice reports a source that delivers power as a negative current. The
// magnitude of the window mean is used, so a source written either way round
// gives the same figure.
SupplyResult supply_energy(const Trace& current, double vdd, double rate, double from, double to);

}  // namespace meas
