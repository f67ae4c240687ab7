// Mismatch parameters of one seed
#include "../lib/error.hpp"
#include "../lib/mismatch.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

#include <cstdio>
#include <sstream>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("mismatch_params", [&] {
        Options options(argc, argv, {"table", "seed", "instances", "prefix"});
        MismatchTable table = load_mismatch(options.text("table"));
        const MismatchSeed& seed = table.seed(options.text("seed"));
        const std::string prefix = options.text("prefix", "dvt_");

        std::vector<std::string> instances = table.instances;
        if (options.has("instances")) {
            instances.clear();
            std::istringstream list(options.text("instances"));
            for (std::string name; std::getline(list, name, ',');)
                instances.push_back(name);
        }

        // one .param a line, in volts
        std::printf("* mismatch seed %d (%s)\n", seed.number, seed.name.c_str());
        for (const std::string& instance : instances) {
            double volts = 1e-3 * table.offset_mv(seed.name, instance);
            std::printf(".param %s%s=%.6e\n", prefix.c_str(), instance.c_str(), volts);
        }
        progress("mismatch_params", "seed " + seed.name + ", " + std::to_string(instances.size()) + " instances");
    });
}
