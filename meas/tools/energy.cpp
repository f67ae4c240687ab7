// Supply energy per bit
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/supply.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("energy", [&] {
        Options options(argc, argv, {"wave", "current", "vdd", "rate", "from", "to"});

        Wave wave = Wave::load(options.text("wave"));
        SupplyResult result = supply_energy(wave.trace(options.text("current")), options.number("vdd"),
                                            options.number("rate", 8e9), options.number("from"),
                                            options.number("to"));
        progress("energy", "mean delivered current " + number_text(result.current * 1e3) + " mA");

        print_figure("energy_pj_per_bit", result.energy_per_bit * 1e12);
        print_figure("supply_current_ma", result.current * 1e3);
    });
}
