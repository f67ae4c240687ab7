// Demux stream check on the real clocks
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/stream_check.hpp"

#include <algorithm>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("demux_check", [&] {
        Options options(argc, argv, {"wave", "clock", "bus", "err", "threshold", "sample-delay", "skip",
                                     "min-isolated", "pattern", "error-seed"});

        WordSampling sampling;
        sampling.threshold = options.number("threshold", sampling.threshold);
        sampling.sample_delay = options.number("sample-delay", sampling.sample_delay);
        long skip = options.integer("skip");
        long minimum = options.integer("min-isolated");
        if (skip < 0 || minimum < 1)
            throw Error("--skip must be 0 or more and --min-isolated 1 or more");
        Pattern pattern = pattern_by_name(options.text("pattern", "prbs7"));
        std::vector<int> error_seed;
        if (options.has("error-seed"))
            error_seed = parse_seed(options.text("error-seed"), pattern);
        Wave wave = Wave::load(options.text("wave"));

        // Sample words and rebuild the streams
        auto words = sample_words(wave, options.text("clock"), bus_columns(options.text("bus")), sampling);
        auto error_bits = sample_line(wave, options.text("err"), words, sampling.threshold);
        DemuxStreams streams = demux_streams(words, error_bits, static_cast<std::size_t>(skip));
        progress("demux_check", std::to_string(words.size()) + " words from " + number_text(words.front().time) +
                                    " s, the first " + std::to_string(skip) + " skipped");

        // Check each stream
        auto checks = check_streams(streams, pattern, error_seed);
        if (!error_seed.empty())
            progress("demux_check", "error stream checked from its first bit against the seed");
        std::size_t errors = 0;
        std::size_t bits = 0;
        std::size_t least_zeros = checks.front().isolated_zeros;
        std::size_t least_ones = checks.front().isolated_ones;
        for (const auto& check : checks) {
            errors += check.errors;
            bits += check.bits;
            least_zeros = std::min(least_zeros, check.isolated_zeros);
            least_ones = std::min(least_ones, check.isolated_ones);
            print_figure("demux_" + check.name + "_errors", static_cast<double>(check.errors));
            print_figure("demux_" + check.name + "_isolated_zeros", static_cast<double>(check.isolated_zeros));
            print_figure("demux_" + check.name + "_isolated_ones", static_cast<double>(check.isolated_ones));
        }
        print_figure("demux_errors", static_cast<double>(errors));
        print_figure("demux_bits_checked", static_cast<double>(bits));
        print_figure("demux_isolated_zeros_min", static_cast<double>(least_zeros));
        print_figure("demux_isolated_ones_min", static_cast<double>(least_ones));

        // A stream stuck at 0 passes the feedback check, so it must fail here
        auto short_names = short_streams(checks, static_cast<std::size_t>(minimum));
        if (!short_names.empty()) {
            std::string list;
            for (const auto& name : short_names)
                list += (list.empty() ? "" : ", ") + name;
            throw Error("fewer than " + std::to_string(minimum) + " isolated zeros or ones checked in " + list);
        }
    });
}
