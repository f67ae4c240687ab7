// Supply energy
#pragma once

#include "wave.hpp"

namespace meas {

struct SupplyResult {
    double current = 0;
    double energy_per_bit = 0;
};

// ngspice gives a voltage source that delivers power a negative current, so
// the window mean must be negative. A positive mean means a source written the
// wrong way round or the wrong column, and is an error.
SupplyResult supply_energy(const Trace& current, double vdd, double rate, double from, double to);

}  // namespace meas
