// Trip point and trim search tests
#include "../lib/error.hpp"
#include "../lib/trip.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace meas;
using Catch::Approx;

namespace {

// ideal slicer: 1 when the input is above the trip point
InputDecision slicer_at(double trip_mv, int* count = nullptr)
{
    return [trip_mv, count](double input_mv) {
        if (count)
            ++*count;
        return input_mv > trip_mv;
    };
}

// trip point at zero input: offset plus 2 mV a code
TrimDecision trimmed(double offset_mv, double lsb_mv = 2.0)
{
    return [offset_mv, lsb_mv](int code) { return offset_mv + lsb_mv * code < 0; };
}

}  // namespace

TEST_CASE("bisection finds known trip points", "[trip]")
{
    CHECK(find_trip(slicer_at(1.3), -4, 4, 0.25).trip_mv == Approx(1.3).margin(0.125));
    CHECK(find_trip(slicer_at(-2.7), -4, 4, 0.25).trip_mv == Approx(-2.7).margin(0.125));
    CHECK(find_trip(slicer_at(62.1), 30, 100, 0.1).trip_mv == Approx(62.1).margin(0.05));
}

TEST_CASE("bisection costs log2 of the window over the resolution", "[trip]")
{
    int count = 0;
    TripResult result = find_trip(slicer_at(0.6, &count), -4, 4, 0.25);
    CHECK(result.decisions == 5);
    CHECK(count == 5);
}

TEST_CASE("a window that misses the trip point is moved", "[trip]")
{
    CHECK(find_trip(slicer_at(9.4), -4, 4, 0.25).trip_mv == Approx(9.4).margin(0.125));
    CHECK(find_trip(slicer_at(-13.2), -4, 4, 0.25).trip_mv == Approx(-13.2).margin(0.125));
    CHECK_THROWS_AS(find_trip(slicer_at(5000), -4, 4, 0.25, 3), Error);
}

TEST_CASE("bisection rejects a bad window", "[trip]")
{
    CHECK_THROWS_AS(find_trip(slicer_at(0), 4, -4, 0.25), Error);
    CHECK_THROWS_AS(find_trip(slicer_at(0), -4, 4, 0), Error);
    CHECK_THROWS_AS(find_trip(slicer_at(0), -4, NAN, 0.25), Error);
}

TEST_CASE("trim search cancels a known offset within one step", "[trip]")
{
    for (double offset : {-45.0, -9.0, -0.5, 0.0, 3.3, 17.0, 58.0}) {
        TrimResult trim = search_trim(trimmed(offset), 31);
        double residual = offset + 2.0 * trim.code;
        CHECK(residual >= 0.0);
        CHECK(residual < 2.0);
        CHECK(trim.decisions <= 6);
        CHECK_FALSE(trim.saturated);
    }
    // sign: a positive offset needs a negative code
    CHECK(search_trim(trimmed(10.0), 31).code == -5);
    CHECK(search_trim(trimmed(-10.0), 31).code == 5);
}

TEST_CASE("trim search flags a saturated trim", "[trip]")
{
    TrimResult high = search_trim(trimmed(-80.0), 31);
    CHECK(high.code == 31);
    CHECK(high.saturated);
    TrimResult low = search_trim(trimmed(80.0), 31);
    CHECK(low.code == -31);
    CHECK(low.saturated);
    CHECK_THROWS_AS(search_trim(trimmed(0), 0), Error);
}

TEST_CASE("the worst seed is the largest magnitude in either order", "[trip]")
{
    std::vector<SeedTrip> trips = {{"alder", 1.5}, {"birch", -3.25}, {"cedar", 2.0}};
    CHECK(worst_seed(trips).seed == "birch");
    CHECK(worst_seed(trips).trip_mv == -3.25);
    std::vector<SeedTrip> reversed(trips.rbegin(), trips.rend());
    CHECK(worst_seed(reversed).seed == "birch");
    std::vector<SeedTrip> positive = {{"alder", 0.5}, {"birch", 4.0}};
    CHECK(worst_seed(positive).seed == "birch");
    std::vector<SeedTrip> swapped = {{"birch", 4.0}, {"alder", 0.5}};
    CHECK(worst_seed(swapped).seed == "birch");
}

TEST_CASE("the worst seed needs finite trip points", "[trip]")
{
    CHECK_THROWS_AS(worst_seed({}), Error);
    CHECK_THROWS_AS(worst_seed({{"alder", 1.0}, {"birch", NAN}}), Error);
}
