// Settling of the recovered clock phase
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/phase_settle.hpp"
#include "../lib/prbs.hpp"
#include "../lib/report.hpp"

#include <cmath>
#include <fstream>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("phase_settle", [&] {
        Options options(argc, argv, {"wave", "pos", "neg", "edge-clocks", "bits", "start", "ui", "from", "to", "gear",
                                     "hysteresis", "threshold", "average", "tolerance", "max-latency", "trace-out"});

        // Read inputs
        PhaseSettings settings;
        settings.start = options.number("start");
        settings.ui = options.number("ui", settings.ui);
        settings.from = options.number("from");
        settings.to = options.number("to");
        settings.gear_time = options.number("gear");
        settings.hysteresis = options.number("hysteresis", settings.hysteresis);
        settings.threshold = options.number("threshold", settings.threshold);
        settings.tolerance = options.number("tolerance", settings.tolerance);
        long average = options.integer("average", static_cast<long>(settings.average));
        long latency = options.integer("max-latency", static_cast<long>(settings.max_latency));
        if (average < 1 || latency < 0)
            throw Error("--average must be 1 or more and --max-latency 0 or more");
        settings.average = static_cast<std::size_t>(average);
        settings.max_latency = static_cast<std::size_t>(latency);
        if (!(settings.gear_time > settings.from && settings.gear_time < settings.to))
            throw Error("--gear must lie inside the window");
        std::vector<int> sent = read_bits(options.text("bits"));
        Wave wave = Wave::load(options.text("wave"));

        // Measure
        PhaseSettle result = phase_settle(wave, options.text("pos"), options.text("neg"),
                                          split_list(options.text("edge-clocks")), sent, settings);
        progress("phase_settle", std::to_string(result.transitions.size()) + " transitions timed of " +
                                     std::to_string(result.crossings) + " crossings, " +
                                     std::to_string(result.matched) + " on sent transitions, running mean over " +
                                     std::to_string(settings.average));
        if (options.has("trace-out")) {
            std::ofstream out(options.text("trace-out"));
            if (!out)
                throw Error("cannot write " + options.text("trace-out"));
            out << "# bit run time_s phase_ui corrected_ui mean_ui\n";
            for (const auto& transition : result.transitions)
                out << transition.bit << ' ' << transition.run << ' ' << number_text(transition.time) << ' '
                    << transition.phase << ' ' << transition.corrected << ' '
                    << (transition.averaged ? number_text(transition.mean) : "nan") << '\n';
        }

        // Report
        print_figure("phase_latency_ui", result.latency_ui);
        print_figure("phase_gear_bit", result.gear_bit);
        print_figure("phase_settled_ui", result.settled);
        for (std::size_t run = 1; run < result.pattern_offset.size(); ++run)
            print_figure("phase_run" + std::to_string(run) + "_offset_ui", result.pattern_offset[run]);
        const Transition* end = last_before(result, settings.gear_time);
        if (end) {
            print_figure("phase_preamble_end_ui", end->mean);
            print_figure("phase_preamble_end_error_ui", end->mean - result.settled);
        }
        if (!result.settles)
            throw Error("the phase never settles within " + number_text(settings.tolerance) +
                        " UI of its value after the gear change");
        print_figure("phase_settle_bit", static_cast<double>(result.settle_bit));
        print_figure("phase_settle_worst_ui", result.worst_after);
        if (!result.settles_in_gear)
            throw Error("the phase settles at bit " + std::to_string(result.settle_bit) +
                        ", after the acquisition gear ends at bit " + number_text(std::floor(result.gear_bit)));
        if (!end)
            throw Error("no running mean before the gear change");
    });
}
