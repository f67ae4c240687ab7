// Tap step at the summer output
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/tapfit.hpp"
#include "../lib/wave.hpp"

#include <cmath>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("tap_step", [&] {
        Options options(argc, argv, {"wave", "pos", "neg", "d", "vth", "from", "to", "ui", "skip", "shape",
                                     "before", "name"});

        const std::string name = options.text("name");
        if (name.empty() || name.find_first_of(" \t=") != std::string::npos)
            throw Error("--name must be one word");
        const std::string shape = options.text("shape", "exponential");
        if (shape != "exponential" && shape != "step")
            throw Error("--shape must be exponential or step");
        double ui = options.number("ui", 125e-12);
        double skip = options.number("skip", 0.5) * ui;
        double before = options.number("before", 50e-12);
        double from = options.number("from");
        double to = options.number("to");
        double vth = options.number("vth");
        if (!(ui > 0) || !(before > 0))
            throw Error("--ui and --before must be positive");

        Wave wave = Wave::load(options.text("wave"));
        Trace signal = wave.difference(options.text("pos"), options.text("neg"));
        Trace d = wave.trace(options.text("d"));

        // find the d edge
        auto rises = rising_crossings(d, vth, from, to);
        auto falls = falling_crossings(d, vth, from, to);
        if (rises.empty() && falls.empty())
            throw Error(d.name + ": no edge of d in the window");
        bool rising = !rises.empty() && (falls.empty() || rises.front() < falls.front());
        StepLevels levels;
        levels.edge = rising ? rises.front() : falls.front();
        if (levels.edge - before < signal.start())
            throw Error("the waveform starts less than --before ahead of the d edge");
        levels.start = window_mean(signal, levels.edge - before, levels.edge - before / 5);
        progress("tap_step", std::string(rising ? "rising" : "falling") + " d at " +
                                 number_text(levels.edge * 1e12) + " ps");

        // the tap weight is the drop for a rising d
        double sense = rising ? 1.0 : -1.0;
        if (shape == "exponential") {
            ExponentialFit fit = fit_exponential(signal, levels.edge, levels.start, skip, to);
            progress("tap_step", "exponential fitted from " + number_text(skip / ui) + " UI after the edge");
            print_figure(name + "_reach_mv", sense * 1000 * (fit.start - fit.final) / 2);
            print_figure(name + "_tau_ui", fit.tau / ui);
            print_figure(name + "_fit_err_pct", 100 * fit.fit_error);
        } else {
            levels.final = window_mean(signal, to - before, to);
            if (!(std::fabs(levels.final - levels.start) > 0))
                throw Error("no step after the d edge");
            print_figure(name + "_reach_mv", sense * 1000 * (levels.start - levels.final) / 2);
            print_figure(name + "_settle_ps", 1e12 * settle_time(signal, levels, to));
        }
    });
}
