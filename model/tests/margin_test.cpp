// Error-slicer eye tests
#include "../lib/error.hpp"
#include "../lib/margin.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>
#include <limits>

using namespace model;
using Catch::Approx;

TEST_CASE("inner edges of a known eye in codes from the zero")
{
    // Levels of +31 and -25 mV, slicer at -4 mV, 2 mV a code, zero +2
    ErrorSamples samples{{0.050, 0.031, -0.025, -0.060, 0.044}, {1, 1, 0, 0, 1}};
    MarginEdges edges = margin_edges(samples, -0.004, 0.002, 2);
    CHECK(edges.ones == 3);
    CHECK(edges.zeros == 2);
    CHECK(edges.lowest_one_volts == Approx(0.031));
    CHECK(edges.highest_zero_volts == Approx(-0.025));
    // +1 hits from port code 18 (trip 32 mV), so the edge is 17, 15 from the zero
    CHECK(edges.upper == 15);
    CHECK(edges.upper_found);
    // -1 hits up to port code -11 (trip -26 mV), so the edge is -10, -12 from the zero
    CHECK(edges.lower == -12);
    CHECK(edges.lower_found);
}

TEST_CASE("the edges follow the sign of the slicer offset and the size of the step")
{
    ErrorSamples samples{{0.041, -0.041}, {1, 0}};
    MarginEdges plus = margin_edges(samples, 0.010, 0.002, 0);
    MarginEdges minus = margin_edges(samples, -0.010, 0.002, 0);
    CHECK(plus.upper == 15);
    CHECK(minus.upper == 25);
    CHECK(plus.lower == -25);
    CHECK(minus.lower == -15);
    MarginEdges coarse = margin_edges(samples, 0.0, 0.004, 0);
    CHECK(coarse.upper == 10);
    CHECK(coarse.lower == -10);
}

TEST_CASE("the worst sample sets each edge whichever order the samples come in")
{
    ErrorSamples forward{{0.020, 0.030, -0.012, -0.018}, {1, 1, 0, 0}};
    ErrorSamples backward{{-0.018, -0.012, 0.030, 0.020}, {0, 0, 1, 1}};
    for (const ErrorSamples& samples : {forward, backward}) {
        MarginEdges edges = margin_edges(samples, 0.0, 0.002, 0);
        CHECK(edges.upper == 9);
        CHECK(edges.lower == -6);
    }
}

TEST_CASE("a level beyond the port's codes is not found and sits at the end of the range")
{
    ErrorSamples samples{{0.300, -0.300}, {1, 0}};
    MarginEdges edges = margin_edges(samples, 0.0, 0.002, 5);
    CHECK(edges.upper == 58);
    CHECK_FALSE(edges.upper_found);
    CHECK(edges.lower == -68);
    CHECK_FALSE(edges.lower_found);
}

TEST_CASE("hit ratios count each level against the trip point")
{
    ErrorSamples samples{{0.010, 0.020, 0.030, 0.040, -0.010, -0.030}, {1, 1, 1, 1, 0, 0}};
    std::vector<HitRatio> ratios = hit_ratios(samples, 0.0, 0.002);
    REQUIRE(ratios.size() == 127);
    CHECK(ratios.front().port_code == -63);
    const HitRatio& at10 = ratios[63 + 10];
    CHECK(at10.trip_volts == Approx(0.020));
    CHECK(at10.upper == Approx(0.5));
    CHECK(at10.upper_hits == 2);
    CHECK(at10.lower == Approx(0.0));
    const HitRatio& at_minus10 = ratios[63 - 10];
    CHECK(at_minus10.upper == Approx(0.0));
    CHECK(at_minus10.lower == Approx(0.5));
    CHECK(at_minus10.lower_hits == 1);
}

TEST_CASE("missing or garbled error samples fail")
{
    CHECK_THROWS_AS(margin_edges(ErrorSamples{}, 0.0, 0.002, 0), Error);
    CHECK_THROWS_AS(margin_edges(ErrorSamples{{0.01, 0.02}, {1, 1}}, 0.0, 0.002, 0), Error);
    CHECK_THROWS_AS(margin_edges(ErrorSamples{{0.01, -0.02}, {1}}, 0.0, 0.002, 0), Error);
    CHECK_THROWS_AS(margin_edges(ErrorSamples{{0.01, -0.02}, {1, 0}}, 0.0, 0.0, 0), Error);
    CHECK_THROWS_AS(margin_edges(ErrorSamples{{std::nan(""), -0.02}, {1, 0}}, 0.0, 0.002, 0), Error);
    CHECK_THROWS_AS(hit_ratios(ErrorSamples{{0.01}, {1}}, 0.0, 0.002), Error);
}
