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

        MismatchTable table = generate_mismatch(lane_seed_names(), lane_instances(), sigma_mv);
        std::string text = format_mismatch(table, mismatch_generator, sigma_mv);
        std::ofstream out(options.text("out"));
        out << text;
        if (!out)
            throw Error("cannot write " + options.text("out"));
        progress("mismatch_table", std::to_string(table.seeds.size()) + " seeds of " + std::to_string(table.instances.size())
                                       + " instances into " + options.text("out"));
    });
}
