// Error-slicer hits in the lane
#include "../lib/error.hpp"
#include "../lib/error_hits.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("err_hits", [&] {
        Options options(argc, argv, {"wave", "clock", "bus", "err", "threshold", "sample-delay", "from", "slot"});
        WordSampling sampling;
        sampling.threshold = options.number("threshold", sampling.threshold);
        sampling.sample_delay = options.number("sample-delay", sampling.sample_delay);
        sampling.from = options.number("from", sampling.from);
        const double slot = options.number("slot", 2);
        if (slot < 0 || slot > 3 || slot != static_cast<int>(slot))
            throw Error("--slot must be a whole number from 0 to 3");
        Wave wave = Wave::load(options.text("wave"));

        // Sample the words and the error bit at the same instants, then count
        auto words = sample_words(wave, options.text("clock"), bus_columns(options.text("bus")), sampling);
        auto errors = sample_line(wave, options.text("err"), words, sampling.threshold);
        ErrorHits hits = count_error_hits(words, errors, static_cast<std::size_t>(slot));
        progress("err_hits", std::to_string(hits.samples) + " error samples from " + number_text(sampling.from) + " s");
        print_figure("err_samples", static_cast<double>(hits.samples));
        print_figure("err_ones", static_cast<double>(hits.ones));
        print_figure("err_zeros", static_cast<double>(hits.zeros));
        print_figure("err_upper_hits", static_cast<double>(hits.upper_hits));
        print_figure("err_lower_hits", static_cast<double>(hits.lower_hits));
    });
}
