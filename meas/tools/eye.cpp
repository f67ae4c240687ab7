// Summer eye
#include "../lib/error.hpp"
#include "../lib/eye.hpp"
#include "../lib/options.hpp"
#include "../lib/prbs.hpp"
#include "../lib/report.hpp"

#include <fstream>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("eye", [&] {
        Options options(argc, argv, {"wave", "pos", "neg", "clocks", "vth", "from", "to", "bits", "ui",
                                     "steps", "plot-data", "first-bit", "count", "pattern"});

        // Read inputs
        auto clocks = split_list(options.text("clocks"));
        if (clocks.size() != 2)
            throw Error("--clocks takes the two data clocks, ck0 and ck180");
        double vth = options.number("vth", 0.35);
        double from = options.number("from");
        double to = options.number("to");
        double ui = options.number("ui", 125e-12);
        long steps = options.integer("steps", 64);
        long first_bit = options.integer("first-bit");
        long count = options.integer("count");
        if (first_bit < 0 || count < 2)
            throw Error("--first-bit must be at least 0 and --count at least 2");
        Pattern pattern = pattern_by_name(options.text("pattern", "prbs7"));
        auto sent = read_bits(options.text("bits"));
        Wave wave = Wave::load(options.text("wave"));
        Trace signal = wave.difference(options.text("pos"), options.text("neg"));

        // Merge both data clocks into one stream of instants
        auto window = merge_instants(rising_crossings(wave.trace(clocks[0]), vth, from, to),
                                     rising_crossings(wave.trace(clocks[1]), vth, from, to));
        progress("eye", std::to_string(window.size()) + " sampling instants from " + number_text(from) + " to " +
                            number_text(to) + " s");

        // Keep the compared bits
        ComparedWindow compared = compared_instants(signal, window, sent, static_cast<std::size_t>(pattern.period()),
                                                    static_cast<std::size_t>(first_bit),
                                                    static_cast<std::size_t>(count));
        const auto& instants = compared.instants;
        progress("eye", "window aligned at sent bit " + std::to_string(compared.window_offset) + " of the " +
                            pattern.name + " period with " + std::to_string(compared.window_errors) +
                            " sign disagreements, compared bits from instant " +
                            std::to_string(compared.first_instant) + " at " + number_text(instants.front()) + " s");

        EyeResult result = measure_eye(signal, instants, sent, ui, static_cast<int>(steps));
        progress("eye", "aligned at sent bit " + std::to_string(result.offset) + " with " +
                            std::to_string(result.disagreements) + " sign disagreements");

        if (options.has("plot-data")) {
            std::ofstream plot(options.text("plot-data"));
            if (!plot)
                throw Error(options.text("plot-data") + ": cannot write plot data");
            write_eye_plot(plot, signal, instants, result.bits, ui, static_cast<int>(steps));
            progress("eye", "wrote " + options.text("plot-data"));
        }

        print_figure("eye_height_mv", result.height * 1e3);
        print_figure("eye_width_ui", result.width_ui);
        print_figure("eye_samples", static_cast<double>(result.samples));
        print_figure("eye_center_offset_ui", result.center_ui);
    });
}
