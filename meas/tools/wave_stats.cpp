// Window statistics
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/wave.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("wave_stats", [&] {
        Options options(argc, argv, {"wave", "col", "minus", "from", "to", "name", "scale"});

        const std::string name = options.text("name");
        if (name.empty() || name.find_first_of(" \t=") != std::string::npos)
            throw Error("--name must be one word");
        double scale = options.number("scale", 1.0);

        Wave wave = Wave::load(options.text("wave"));
        Trace trace = options.has("minus") ? wave.difference(options.text("col"), options.text("minus"))
                                           : wave.trace(options.text("col"));
        WindowStats stats = window_stats(trace, options.number("from"), options.number("to"));
        progress("wave_stats", trace.name + " over the window, scaled by " + number_text(scale));

        print_figure(name + "_mean", stats.mean * scale);
        print_figure(name + "_min", stats.min * scale);
        print_figure(name + "_max", stats.max * scale);
    });
}
