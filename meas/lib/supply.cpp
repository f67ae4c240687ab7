// Supply energy
#include "supply.hpp"

#include "error.hpp"

#include <cmath>

namespace meas {

SupplyResult supply_energy(const Trace& current, double vdd, double rate, double from, double to)
{
    if (!(vdd > 0) || !(rate > 0))
        throw Error("supply voltage and bit rate must be positive");

    WindowStats stats = window_stats(current, from, to);
    SupplyResult result;
    result.current = std::fabs(stats.mean);
    result.energy_per_bit = result.current * vdd / rate;
    result.delivering_negative = stats.mean <= 0;
    return result;
}

}  // namespace meas
