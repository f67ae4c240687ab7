// Error-slicer eye in threshold codes
#include "margin.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

constexpr int lowest_code = -63;
constexpr int highest_code = 63;

void check_samples(const ErrorSamples& samples, double step_volts)
{
    if (samples.volts.size() != samples.decisions.size())
        throw Error("error samples and decisions differ in number");
    if (!(step_volts > 0))
        throw Error("the threshold step must be positive");
    for (double volts : samples.volts)
        if (!std::isfinite(volts))
            throw Error("an error sample is not a number");
}

}  // namespace

MarginEdges margin_edges(const ErrorSamples& samples, double offset_volts, double step_volts, int zero_code)
{
    check_samples(samples, step_volts);
    MarginEdges edges;
    edges.lowest_one_volts = std::numeric_limits<double>::infinity();
    edges.highest_zero_volts = -std::numeric_limits<double>::infinity();
    for (std::size_t index = 0; index < samples.volts.size(); ++index) {
        if (samples.decisions[index]) {
            edges.lowest_one_volts = std::min(edges.lowest_one_volts, samples.volts[index]);
            ++edges.ones;
        } else {
            edges.highest_zero_volts = std::max(edges.highest_zero_volts, samples.volts[index]);
            ++edges.zeros;
        }
    }
    if (edges.ones == 0 || edges.zeros == 0)
        throw Error("the error samples need decisions of both signs");

    // A +1 sample hits from the first code whose trip point reaches it
    const int first_hit = static_cast<int>(std::ceil((edges.lowest_one_volts - offset_volts) / step_volts));
    if (first_hit > highest_code) {
        edges.upper = highest_code - zero_code;
    } else {
        edges.upper = std::max(first_hit, lowest_code) - 1 - zero_code;
        edges.upper_found = first_hit > lowest_code;
    }

    // A -1 sample hits up to the last code whose trip point lies below it
    const int last_hit = static_cast<int>(std::ceil((edges.highest_zero_volts - offset_volts) / step_volts)) - 1;
    if (last_hit < lowest_code) {
        edges.lower = lowest_code - zero_code;
    } else {
        edges.lower = std::min(last_hit, highest_code) + 1 - zero_code;
        edges.lower_found = last_hit < highest_code;
    }
    return edges;
}

std::vector<HitRatio> hit_ratios(const ErrorSamples& samples, double offset_volts, double step_volts)
{
    check_samples(samples, step_volts);
    std::vector<double> ones, zeros;
    for (std::size_t index = 0; index < samples.volts.size(); ++index)
        (samples.decisions[index] ? ones : zeros).push_back(samples.volts[index]);
    if (ones.empty() || zeros.empty())
        throw Error("the error samples need decisions of both signs");
    std::sort(ones.begin(), ones.end());
    std::sort(zeros.begin(), zeros.end());

    std::vector<HitRatio> ratios;
    for (int code = lowest_code; code <= highest_code; ++code) {
        HitRatio ratio;
        ratio.port_code = code;
        ratio.trip_volts = offset_volts + code * step_volts;
        auto below = std::upper_bound(ones.begin(), ones.end(), ratio.trip_volts) - ones.begin();
        auto above = zeros.end() - std::upper_bound(zeros.begin(), zeros.end(), ratio.trip_volts);
        ratio.upper_hits = static_cast<std::size_t>(below);
        ratio.lower_hits = static_cast<std::size_t>(above);
        ratio.upper = static_cast<double>(below) / static_cast<double>(ones.size());
        ratio.lower = static_cast<double>(above) / static_cast<double>(zeros.size());
        ratios.push_back(ratio);
    }
    return ratios;
}

}  // namespace model
