// Demux bit check
#include "../lib/bitcheck.hpp"
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

#include <fstream>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("bit_check", [&] {
        Options options(argc, argv, {"wave", "clock", "bus", "cols", "threshold", "sample-delay", "from",
                                     "bits", "pattern", "decisions-out"});

        // Pick bus columns
        if (options.has("bus") == options.has("cols"))
            throw Error("give exactly one of --bus and --cols");
        auto bus = options.has("bus") ? bus_columns(options.text("bus")) : split_list(options.text("cols"));

        WordSampling sampling;
        sampling.threshold = options.number("threshold", sampling.threshold);
        sampling.sample_delay = options.number("sample-delay", sampling.sample_delay);
        sampling.from = options.number("from", sampling.from);
        Pattern pattern = pattern_by_name(options.text("pattern", "prbs7"));
        auto sent = read_bits(options.text("bits"));
        Wave wave = Wave::load(options.text("wave"));
        progress("bit_check", "read " + std::to_string(wave.time().size()) + " rows and " +
                                  std::to_string(sent.size()) + " sent bits");

        // Sample words and compare
        auto words = sample_words(wave, options.text("clock"), bus, sampling);
        CheckResult result = check_words(words, sent, pattern);
        progress("bit_check", std::to_string(result.words) + " words from " + number_text(words.front().time) +
                                  " s, best offset " + std::to_string(result.offset));

        // Write each received bit against the index of the sent bit it aligns with
        if (options.has("decisions-out")) {
            std::ofstream out(options.text("decisions-out"));
            if (!out)
                throw Error("cannot write " + options.text("decisions-out"));
            out << "# sent_bit decision\n";
            auto received = data_stream(words);
            for (std::size_t i = 0; i < received.size(); ++i)
                out << result.offset + i << ' ' << received[i] << '\n';
            if (!out)
                throw Error("cannot write " + options.text("decisions-out"));
        }

        print_figure("errors", static_cast<double>(result.errors));
        print_figure("bits", static_cast<double>(result.bits));
        print_figure("align_offset", static_cast<double>(result.offset));
        print_figure("edge_ones_fraction", result.edge_ones_fraction);
    });
}
