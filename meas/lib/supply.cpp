// Supply energy
#include "supply.hpp"

#include "error.hpp"

#include <string>

namespace meas {

SupplyResult supply_energy(const Trace& current, double vdd, double rate, double from, double to)
{
    if (!(vdd > 0) || !(rate > 0))
        throw Error("supply voltage and bit rate must be positive");

    WindowStats stats = window_stats(current, from, to);
    if (!(stats.mean < 0))
        throw Error("mean current of " + current.name + " is " + std::to_string(stats.mean * 1e3) +
                    " mA, but a source that delivers power has a negative current in ngspice");

    SupplyResult result;
    result.current = -stats.mean;
    result.energy_per_bit = result.current * vdd / rate;
    return result;
}

}  // namespace meas
