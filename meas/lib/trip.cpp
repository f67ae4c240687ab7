// Slicer trip point and trim search
#include "trip.hpp"

#include "error.hpp"

#include <cmath>

namespace meas {

// Bisect, then test an end of the window only if the result sits on it. A window
// that turns out to miss the trip point is moved by its own width, so a trip point
// outside the first guess costs a few decisions instead of a wrong answer.
TripResult find_trip(const InputDecision& decide, double low_mv, double high_mv, double resolution_mv,
                     int widen_limit)
{
    if (!(high_mv > low_mv) || !(resolution_mv > 0) || !std::isfinite(low_mv) || !std::isfinite(high_mv))
        throw Error("trip search needs a window low < high and a positive resolution");
    TripResult result;
    for (int attempt = 0; attempt <= widen_limit; ++attempt) {
        double width = high_mv - low_mv;
        double low = low_mv;
        double high = high_mv;
        while (high - low > resolution_mv) {
            double middle = 0.5 * (low + high);
            ++result.decisions;
            if (decide(middle))
                high = middle;
            else
                low = middle;
        }

        // check an untested end
        if (low == low_mv) {
            ++result.decisions;
            if (decide(low_mv)) {
                high_mv = low_mv;
                low_mv -= 2 * width;
                continue;
            }
        }
        if (high == high_mv) {
            ++result.decisions;
            if (!decide(high_mv)) {
                low_mv = high_mv;
                high_mv += 2 * width;
                continue;
            }
        }
        result.trip_mv = 0.5 * (low + high);
        return result;
    }
    throw Error("trip point not found within " + std::to_string(widen_limit) + " moves of the window");
}

// Binary search of the signed code towards 50% ones. Ones at zero input mean
// the trip point is below zero, so the code must rise.
TrimResult search_trim(const TrimDecision& ones, int max_code)
{
    if (max_code < 1)
        throw Error("trim search needs a positive largest code");
    TrimResult result;
    int low = -max_code;
    int high = max_code;
    while (low < high) {
        int middle = low + (high - low) / 2;
        ++result.decisions;
        if (ones(middle))
            low = middle + 1;
        else
            high = middle;
    }
    result.code = low;
    result.saturated = low == max_code || low == -max_code;
    return result;
}

const SeedTrip& worst_seed(const std::vector<SeedTrip>& trips)
{
    if (trips.empty())
        throw Error("no seeds to pick the worst from");
    const SeedTrip* worst = &trips.front();
    for (const SeedTrip& trip : trips) {
        if (!std::isfinite(trip.trip_mv))
            throw Error("seed " + trip.seed + " has no finite trip point");
        if (std::fabs(trip.trip_mv) > std::fabs(worst->trip_mv))
            worst = &trip;
    }
    return *worst;
}

}  // namespace meas
