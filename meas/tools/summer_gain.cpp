// Summer gain from an input ramp
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/tapfit.hpp"
#include "../lib/wave.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("summer_gain", [&] {
        Options options(argc, argv, {"wave", "in-pos", "in-neg", "out-pos", "out-neg", "from", "to", "limit",
                                     "name"});

        const std::string name = options.text("name", "summer_gain");
        if (name.empty() || name.find_first_of(" \t=") != std::string::npos)
            throw Error("--name must be one word");
        double limit = options.number("limit");
        if (!(limit > 0))
            throw Error("--limit must be positive");

        Wave wave = Wave::load(options.text("wave"));
        Trace input = wave.difference(options.text("in-pos"), options.text("in-neg"));
        Trace output = wave.difference(options.text("out-pos"), options.text("out-neg"));
        LineFit fit = fit_line(input, output, options.number("from"), options.number("to"), limit);
        progress("summer_gain", "slope over " + std::to_string(fit.samples) + " samples within " +
                                    number_text(limit * 1000) + " mV of input");

        print_figure(name, fit.slope);
        print_figure(name + "_offset_mv", 1000 * fit.offset);
    });
}
