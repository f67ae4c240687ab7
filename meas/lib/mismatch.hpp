// Mismatch table
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace meas {

// splitmix64, fixed width on every machine
class Random {
public:
    explicit Random(std::uint64_t seed) : state_(seed) {}
    std::uint64_t next();
    double uniform();  // in (0, 1]
    double normal();   // Box-Muller, cosine branch only

private:
    std::uint64_t state_;
};

struct MismatchSeed {
    int number = 0;
    std::string name;
    std::vector<double> offsets_mv;  // one per instance, in table order
};

struct MismatchTable {
    std::vector<std::string> instances;
    std::vector<MismatchSeed> seeds;

    const MismatchSeed& seed(const std::string& name_or_number) const;
    double offset_mv(const std::string& seed_name, const std::string& instance) const;
};

// The lane's seeds and instances. Append only, so that rows in use keep their values.
const std::vector<std::string>& lane_seed_names();
const std::vector<std::string>& lane_instances();
extern const char* const mismatch_generator;

MismatchTable generate_mismatch(const std::vector<std::string>& seed_names, const std::vector<std::string>& instances,
                                double sigma_mv);
std::string format_mismatch(const MismatchTable& table, const std::string& generator, double sigma_mv);
MismatchTable parse_mismatch(const std::string& text, const std::string& source);
MismatchTable load_mismatch(const std::string& path);

}  // namespace meas
