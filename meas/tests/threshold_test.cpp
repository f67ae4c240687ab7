// Threshold DAC tests
#include "../lib/error.hpp"
#include "../lib/threshold.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace meas;
using namespace meas::threshold;
using Catch::Approx;

namespace {

std::vector<int> codes_from(int low, int high)
{
    std::vector<int> codes;
    for (int code = low; code <= high; ++code)
        codes.push_back(code);
    return codes;
}

// first-order step from start to final at start_time, sampled every step_s
Trace exponential(double start_time, double tau, double from, double to, double end, double step_s)
{
    Trace trace;
    for (double t = 0; t <= end + 1e-15; t += step_s) {
        trace.time.push_back(t);
        trace.value.push_back(t < start_time ? from : to + (from - to) * std::exp(-(t - start_time) / tau));
    }
    return trace;
}

}  // namespace

TEST_CASE("trip points follow the gate difference between ties", "[threshold]")
{
    std::vector<Tie> ties = {{100, 102}, {-100, -98}, {0, 0.5}};
    std::vector<double> trips = trips_from_gates({-100, -50, 0, 50, 100}, ties);
    REQUIRE(trips.size() == 5);
    CHECK(trips[0] == Approx(-98));
    CHECK(trips[1] == Approx(-48.75));
    CHECK(trips[2] == Approx(0.5));
    CHECK(trips[3] == Approx(51.25));
    CHECK(trips[4] == Approx(102));
}

TEST_CASE("trip points are not extrapolated past the ties", "[threshold]")
{
    std::vector<Tie> ties = {{-100, -98}, {100, 102}};
    CHECK_THROWS_AS(trips_from_gates({101}, ties), Error);
    CHECK_THROWS_AS(trips_from_gates({-100.5}, ties), Error);
    CHECK_THROWS_AS(trips_from_gates({0}, {{0, 1}}), Error);
    CHECK_THROWS_AS(trips_from_gates({0}, {{-1, 1}, {-1, 2}}), Error);
    CHECK_THROWS_AS(trips_from_gates({NAN}, ties), Error);
}

TEST_CASE("a straight line is fitted exactly", "[threshold]")
{
    std::vector<int> codes = codes_from(-63, 63);
    std::vector<double> values;
    for (int code : codes)
        values.push_back(0.2 + 3.1 * code);
    Line line = fit_line(codes, values);
    CHECK(line.slope == Approx(3.1));
    CHECK(line.offset == Approx(0.2));
    Linearity ideal = linearity(codes, values, line);
    CHECK(ideal.worst_dnl_lsb == Approx(0).margin(1e-9));
    CHECK(ideal.worst_inl_lsb == Approx(0).margin(1e-9));
}

TEST_CASE("the worst step is found in either order", "[threshold]")
{
    std::vector<int> codes = codes_from(-4, 4);
    // steps of 2 mV, one of 3 mV (+0.5 LSB) and one of 1.4 mV (-0.3 LSB)
    auto build = [&](int wide_code, int narrow_code) {
        std::vector<double> values = {0};
        for (std::size_t i = 1; i < codes.size(); ++i) {
            double step = codes[i] == wide_code ? 3.0 : codes[i] == narrow_code ? 1.4 : 2.0;
            values.push_back(values.back() + step);
        }
        return values;
    };
    std::vector<double> first = build(1, 3);
    std::vector<double> second = build(3, 1);
    Line line = {2.0, 0};
    Linearity a = linearity(codes, first, line);
    Linearity b = linearity(codes, second, line);
    CHECK(a.worst_dnl_lsb == Approx(0.5));
    CHECK(a.worst_dnl_code == 1);
    CHECK(b.worst_dnl_lsb == Approx(0.5));
    CHECK(b.worst_dnl_code == 3);

    // a larger narrow step wins over the wide one
    std::vector<double> narrow = {0, 2, 4, 6, 6.2, 8.2, 10.2, 12.2, 14.2};
    Linearity c = linearity(codes, narrow, line);
    CHECK(c.worst_dnl_lsb == Approx(-0.9));
    CHECK(c.worst_dnl_code == 0);
}

TEST_CASE("linearity rejects codes out of order", "[threshold]")
{
    CHECK_THROWS_AS(linearity({0, 2, 3}, {0, 2, 4}, {2, 0}), Error);
    CHECK_THROWS_AS(linearity({1, 0}, {2, 0}, {2, 0}), Error);
    CHECK_THROWS_AS(linearity({0, 1}, {0, 2}, {0, 0}), Error);
    CHECK_THROWS_AS(fit_line({1, 1}, {0, 2}), Error);
    CHECK_THROWS_AS(fit_line({0, 1}, {0, NAN}), Error);
}

TEST_CASE("settling of a first-order step", "[threshold]")
{
    // 1 ns constant: within 0.5 of a step of 10 after ln(20) ns
    Trace trace = exponential(2e-9, 1e-9, 0, 10, 20e-9, 1e-12);
    Settle settle = settle_time(trace, 2e-9, 14e-9, 10, 0.5);
    CHECK(settle.settled);
    CHECK(settle.time_s == Approx(std::log(20.0) * 1e-9).epsilon(1e-3));

    // twice the constant takes twice as long
    Trace slow = exponential(2e-9, 2e-9, 0, 10, 20e-9, 1e-12);
    CHECK(settle_time(slow, 2e-9, 14e-9, 10, 0.5).time_s == Approx(2 * std::log(20.0) * 1e-9).epsilon(1e-3));

    // a falling step settles the same way
    Trace falling = exponential(2e-9, 1e-9, 10, 0, 20e-9, 1e-12);
    CHECK(settle_time(falling, 2e-9, 14e-9, 0, 0.5).time_s == Approx(std::log(20.0) * 1e-9).epsilon(1e-3));
}

TEST_CASE("a step that has not settled reports its window", "[threshold]")
{
    Trace trace = exponential(2e-9, 5e-9, 0, 10, 20e-9, 1e-12);
    Settle settle = settle_time(trace, 2e-9, 8e-9, 10, 0.5);
    CHECK_FALSE(settle.settled);
    CHECK(settle.time_s == Approx(6e-9));

    // a glitch out of the band late in the window counts
    Trace glitch = exponential(2e-9, 1e-9, 0, 10, 20e-9, 1e-12);
    for (std::size_t i = 0; i < glitch.time.size(); ++i)
        if (glitch.time[i] > 9e-9 && glitch.time[i] < 9.1e-9)
            glitch.value[i] += 1;
    CHECK(settle_time(glitch, 2e-9, 14e-9, 10, 0.5).time_s > 7e-9);
}

TEST_CASE("settling rejects a bad window", "[threshold]")
{
    Trace trace = exponential(2e-9, 1e-9, 0, 10, 20e-9, 1e-11);
    CHECK_THROWS_AS(settle_time(trace, 2e-9, 14e-9, 10, 0), Error);
    CHECK_THROWS_AS(settle_time(trace, 14e-9, 2e-9, 10, 0.5), Error);
    CHECK_THROWS_AS(settle_time(trace, 2e-9, 30e-9, 10, 0.5), Error);
}
