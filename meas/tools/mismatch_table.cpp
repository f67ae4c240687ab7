// Mismatch table generator
#include "../lib/error.hpp"
#include "../lib/mismatch.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

#include <fstream>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("mismatch_table", [&] {
        Options options(argc, argv, {"out", "sigma"});
        const double sigma_mv = options.number("sigma", 10);

        // Seed n is row n. Append new seeds and instances at the end, so the
        // rows that decks already use keep their values.
        const std::vector<std::string> seeds = {"alder", "birch", "cedar",  "elm",    "fir",   "hazel",
                                                "larch", "maple", "oak",    "pine",   "rowan", "spruce",
                                                "teak",  "walnut", "willow", "yew"};
        const std::vector<std::string> instances = {"xctle", "xsum", "xdt", "xiir", "xse",
                                                    "xso",   "xsx",  "xsy", "xerr"};

        MismatchTable table = generate_mismatch(seeds, instances, sigma_mv);
        std::string text = format_mismatch(table, "meas/tools/mismatch_table.cpp (build/meas/mismatch_table)", sigma_mv);
        std::ofstream out(options.text("out"));
        out << text;
        if (!out)
            throw Error("cannot write " + options.text("out"));
        progress("mismatch_table", std::to_string(seeds.size()) + " seeds of " + std::to_string(instances.size())
                                       + " instances into " + options.text("out"));
    });
}
