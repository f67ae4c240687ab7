// Offset calibration tests
#include "../lib/error.hpp"
#include "../lib/offset_cal.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace meas;
using Catch::Approx;

namespace {

// Ideal slicers: a one when the offset plus 2 mV a trim code is below zero
TrimsDecision trimmed(std::vector<double> offsets_mv, int* count = nullptr)
{
    return [offsets_mv, count](const std::vector<int>& trims) {
        if (count)
            ++*count;
        std::vector<bool> ones;
        for (std::size_t s = 0; s < trims.size(); ++s)
            ones.push_back(offsets_mv[s] + 2.0 * trims[s] < 0);
        return ones;
    };
}

// Ideal slicers: a one when the input is above the trip point
InputsDecision tripping(std::vector<double> trips_mv, int* count = nullptr)
{
    return [trips_mv, count](const std::vector<double>& inputs) {
        if (count)
            ++*count;
        std::vector<bool> ones;
        for (std::size_t s = 0; s < inputs.size(); ++s)
            ones.push_back(inputs[s] > trips_mv[s]);
        return ones;
    };
}

}  // namespace

TEST_CASE("search codes map to signed trims as the logic's", "[offset_cal]")
{
    CHECK(search_code_trim(0) == -31);
    CHECK(search_code_trim(1) == -31);
    CHECK(search_code_trim(32) == 0);
    CHECK(search_code_trim(33) == 1);
    CHECK(search_code_trim(63) == 31);
    CHECK_THROWS_AS(search_code_trim(64), Error);
    CHECK_THROWS_AS(search_code_trim(-1), Error);
}

TEST_CASE("a pass leaves the largest trim that still gives a one", "[offset_cal]")
{
    int count = 0;
    // offsets of -9 and +13.5 mV: trims 4 (-1 mV) and -7 (-0.5 mV)
    PassResult pass = calibration_pass(trimmed({-9.0, 13.5}, &count), 2);
    CHECK(pass.trims == std::vector<int>{4, -7});
    CHECK(pass.saturated == std::vector<bool>{false, false});
    CHECK(pass.decisions == 6);
    CHECK(count == 6);

    // and the same slicers in the other order
    CHECK(calibration_pass(trimmed({13.5, -9.0}), 2).trims == std::vector<int>{-7, 4});
}

TEST_CASE("a pass flags a trim at either end as saturated", "[offset_cal]")
{
    PassResult pass = calibration_pass(trimmed({-80.0, 80.0, 61.0}), 3);
    CHECK(pass.trims == std::vector<int>{31, -31, -31});
    CHECK(pass.saturated == std::vector<bool>{true, true, false});
}

TEST_CASE("a pass with no slicer or a short answer fails", "[offset_cal]")
{
    CHECK_THROWS_AS(calibration_pass(trimmed({}), 0), Error);
    TrimsDecision short_answer = [](const std::vector<int>&) { return std::vector<bool>{true}; };
    CHECK_THROWS_AS(calibration_pass(short_answer, 2), Error);
}

TEST_CASE("interpolation gives the passes at their weights and rounds between", "[offset_cal]")
{
    CHECK(interpolate_trim(-3, 5, 0) == -3);
    CHECK(interpolate_trim(-3, 5, 63) == 5);
    CHECK(interpolate_trim(5, -3, 63) == -3);
    // 8 codes at weight 32: 4.06, then -4.06 and its floor at the negative side
    CHECK(interpolate_trim(-3, 5, 32) == 1);
    CHECK(interpolate_trim(5, -3, 32) == 1);
    CHECK(interpolate_trim(0, -31, 63) == -31);
    CHECK(interpolate_trim(31, -31, 63) == -31);
    CHECK_THROWS_AS(interpolate_trim(0, 32, 63), Error);
    CHECK_THROWS_AS(interpolate_trim(0, 0, 64), Error);
}

TEST_CASE("trip points of several slicers are bisected together", "[offset_cal]")
{
    int count = 0;
    TripsResult result = find_trips(tripping({-1.3, 0.6, 2.7}, &count), {-4, -4, -4}, {2, 2, 4}, 0.5);
    CHECK(result.trips_mv[0] == Approx(-1.3).margin(0.25));
    CHECK(result.trips_mv[1] == Approx(0.6).margin(0.25));
    CHECK(result.trips_mv[2] == Approx(2.7).margin(0.25));
    // 8 mV to 0.5 mV in four halvings for all three
    CHECK(result.decisions == 4);
    CHECK(count == 4);

    // each slicer keeps its own window, in either order
    TripsResult own = find_trips(tripping({10.2, -20.4}), {8, -22}, {12, -18}, 0.25);
    CHECK(own.trips_mv[0] == Approx(10.2).margin(0.125));
    CHECK(own.trips_mv[1] == Approx(-20.4).margin(0.125));
    TripsResult swapped = find_trips(tripping({-20.4, 10.2}), {-22, 8}, {-18, 12}, 0.25);
    CHECK(swapped.trips_mv[0] == Approx(-20.4).margin(0.125));
    CHECK(swapped.trips_mv[1] == Approx(10.2).margin(0.125));
}

TEST_CASE("a trip search with a bad window or a trip point outside it fails", "[offset_cal]")
{
    CHECK_THROWS_AS(find_trips(tripping({0}), {1}, {1}, 0.25), Error);
    CHECK_THROWS_AS(find_trips(tripping({0}), {0}, {1, 2}, 0.25), Error);
    CHECK_THROWS_AS(find_trips(tripping({0}), {0}, {1}, 0), Error);
    CHECK_THROWS_AS(find_trips(tripping({0.5, 5.0}), {-2, -2}, {2, 2}, 0.25), Error);
    CHECK_THROWS_AS(find_trips(tripping({-5.0}), {-2}, {2}, 0.25), Error);
    InputsDecision short_answer = [](const std::vector<double>&) { return std::vector<bool>{true}; };
    CHECK_THROWS_AS(find_trips(short_answer, {-2, -2}, {2, 2}, 0.25), Error);
}

TEST_CASE("the worst is the largest magnitude in either order", "[offset_cal]")
{
    CHECK(worst_index({1.0, -3.0, 2.0}) == 1);
    CHECK(worst_index({-3.0, 1.0, 2.0}) == 0);
    CHECK(worst_index({2.0, 1.0, 3.0}) == 2);
    CHECK_THROWS_AS(worst_index({}), Error);
    CHECK_THROWS_AS(worst_index({1.0, std::nan("")}), Error);
}
