// PRBS bench source
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/prbs.hpp"
#include "../lib/report.hpp"
#include "../lib/wave.hpp"

#include <fstream>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("prbs_pwl", [&] {
        Options options(argc, argv, {"pattern", "bits", "rate", "edge", "swing", "delay", "cm", "names",
                                     "nodes", "out", "bits-out", "seed"});

        // Read settings
        Pattern pattern = pattern_by_name(options.text("pattern", "prbs7"));
        long count = options.integer("bits");
        if (count < 1)
            throw Error("--bits must be at least 1");
        long seed = options.integer("seed", 1);
        if (seed < 1)
            throw Error("--seed must be nonzero and positive");
        PwlSettings settings;
        settings.rate = options.number("rate", settings.rate);
        settings.edge = options.number("edge", settings.edge);
        settings.swing = options.number("swing", settings.swing);
        settings.delay = options.number("delay", settings.delay);
        settings.cm = options.number("cm", settings.cm);
        auto names = split_list(options.text("names", "vtx_p,vtx_n"));
        auto nodes = split_list(options.text("nodes", "tx_p,tx_n"));
        if (names.size() != 2 || nodes.size() != 2)
            throw Error("--names and --nodes each take two comma-separated entries");
        for (int side = 0; side < 2; ++side) {
            settings.names[side] = names[static_cast<std::size_t>(side)];
            settings.nodes[side] = nodes[static_cast<std::size_t>(side)];
        }
        const std::string out_path = options.text("out");

        // Generate bits
        auto bits = prbs_bits(pattern, static_cast<std::uint64_t>(seed), static_cast<std::size_t>(count));
        progress("prbs_pwl", std::to_string(count) + " bits of " + pattern.name + " from seed " +
                                 std::to_string(seed));

        // Write source deck
        std::ofstream out(out_path);
        if (!out)
            throw Error(out_path + ": cannot write source deck");
        out << "* " << pattern.name << " source, " << count << " bits at " << settings.rate << " b/s\n";
        write_pwl(out, bits, settings);
        out.close();
        if (!out)
            throw Error(out_path + ": write failed");
        progress("prbs_pwl", "wrote " + out_path);

        // Write sent bits
        if (options.has("bits-out")) {
            write_bits(options.text("bits-out"), bits);
            progress("prbs_pwl", "wrote " + options.text("bits-out"));
        }

        print_figure("bits", static_cast<double>(count));
        print_figure("source_end_s", settings.delay + static_cast<double>(count) / settings.rate);
    });
}
