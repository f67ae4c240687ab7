// Offset calibration of several slicers at once
#include "offset_cal.hpp"

#include "error.hpp"

#include <cmath>

namespace meas {

int search_code_trim(int code)
{
    if (code < 0 || code > 63)
        throw Error("search code " + std::to_string(code) + " is outside 0 to 63");
    return code == 0 ? -31 : code - 32;
}

PassResult calibration_pass(const TrimsDecision& decide, std::size_t slicers)
{
    if (slicers == 0)
        throw Error("a calibration pass needs a slicer");
    PassResult result;
    std::vector<int> codes(slicers, 0);
    for (int bit = 5; bit >= 0; --bit) {
        std::vector<int> trims(slicers);
        for (std::size_t s = 0; s < slicers; ++s) {
            codes[s] |= 1 << bit;
            trims[s] = search_code_trim(codes[s]);
        }
        std::vector<bool> ones = decide(trims);
        ++result.decisions;
        if (ones.size() != slicers)
            throw Error("a calibration step gave " + std::to_string(ones.size()) + " decisions for " +
                        std::to_string(slicers) + " slicers");
        for (std::size_t s = 0; s < slicers; ++s)
            if (!ones[s])
                codes[s] &= ~(1 << bit);
    }
    for (int code : codes) {
        result.trims.push_back(search_code_trim(code));
        result.saturated.push_back(code == 0 || code == 63);
    }
    return result;
}

int interpolate_trim(int zero, int full, int weight)
{
    if (zero < -31 || zero > 31 || full < -31 || full > 31 || weight < 0 || weight > 63)
        throw Error("interpolation needs trims within +-31 and a weight of 0 to 63");
    long scaled = static_cast<long>(full - zero) * weight * 65 + 2048;
    // arithmetic shift, rounding towards minus infinity as the logic's >>> does
    long step = scaled >= 0 ? scaled / 4096 : -((-scaled + 4095) / 4096);
    long result = zero + step;
    if (result > 31)
        result = 31;
    if (result < -31)
        result = -31;
    return static_cast<int>(result);
}

TripsResult find_trips(const InputsDecision& decide, const std::vector<double>& low_mv,
                       const std::vector<double>& high_mv, double resolution_mv)
{
    const std::size_t count = low_mv.size();
    if (count == 0 || high_mv.size() != count || !(resolution_mv > 0))
        throw Error("trip search needs one window a slicer and a positive resolution");
    for (std::size_t s = 0; s < count; ++s)
        if (!(high_mv[s] > low_mv[s]) || !std::isfinite(low_mv[s]) || !std::isfinite(high_mv[s]))
            throw Error("trip search needs a window low < high for every slicer");

    // Halve every window together, the widest setting the count
    TripsResult result;
    std::vector<double> low = low_mv, high = high_mv;
    while (true) {
        bool any = false;
        std::vector<double> inputs(count);
        for (std::size_t s = 0; s < count; ++s) {
            inputs[s] = 0.5 * (low[s] + high[s]);
            any = any || high[s] - low[s] > resolution_mv;
        }
        if (!any)
            break;
        std::vector<bool> ones = decide(inputs);
        ++result.decisions;
        if (ones.size() != count)
            throw Error("a trip step gave " + std::to_string(ones.size()) + " decisions for " + std::to_string(count) +
                        " slicers");
        for (std::size_t s = 0; s < count; ++s) {
            if (high[s] - low[s] <= resolution_mv)
                continue;
            if (ones[s])
                high[s] = inputs[s];
            else
                low[s] = inputs[s];
        }
    }

    // A window that never moved at one end did not hold the trip point
    for (std::size_t s = 0; s < count; ++s) {
        if (low[s] == low_mv[s] || high[s] == high_mv[s])
            throw Error("the trip point of slicer " + std::to_string(s + 1) + " is outside its window " +
                        std::to_string(low_mv[s]) + " to " + std::to_string(high_mv[s]) + " mV");
        result.trips_mv.push_back(0.5 * (low[s] + high[s]));
    }
    return result;
}

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no values to pick the worst from");
    std::size_t worst = 0;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i]))
            throw Error("a value to pick the worst from is not finite");
        if (std::fabs(values[i]) > std::fabs(values[worst]))
            worst = i;
    }
    return worst;
}

}  // namespace meas
