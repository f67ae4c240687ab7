// Slicer trip point and trim search
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace meas {

// true when the slicer decides 1 at this differential input in mV
using InputDecision = std::function<bool(double input_mv)>;
// true when the slicer decides 1 at zero input with this signed trim code
using TrimDecision = std::function<bool(int code)>;

struct TripResult {
    double trip_mv = 0;
    int decisions = 0;
};

TripResult find_trip(const InputDecision& decide, double low_mv, double high_mv, double resolution_mv,
                     int widen_limit = 4);

struct TrimResult {
    int code = 0;
    bool saturated = false;
    int decisions = 0;
};

TrimResult search_trim(const TrimDecision& ones, int max_code);

struct SeedTrip {
    std::string seed;
    double trip_mv = 0;
};

const SeedTrip& worst_seed(const std::vector<SeedTrip>& trips);

}  // namespace meas
