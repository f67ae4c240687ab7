// Response tests
#include "../lib/error.hpp"
#include "../lib/response.hpp"
#include "../lib/superposer.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace model;
using Catch::Approx;

namespace {

constexpr Femtoseconds grid = 1000;
constexpr Femtoseconds ui = 125000;

// First-order step from a delay, on the 1 ps grid
Response exponential_step(double final_volts, Femtoseconds delay, Femtoseconds tau, Femtoseconds length)
{
    Response step;
    step.step_femtoseconds = grid;
    for (Femtoseconds time = 0; time < length; time += grid)
        step.volts.push_back(time < delay ? 0.0
                                          : final_volts * (1 - std::exp(-static_cast<double>(time - delay) / tau)));
    return step;
}

}  // namespace

TEST_CASE("normalising cursors 2.0, 0.6 and 0.2 gives taps 0.3 and 0.1")
{
    auto taps = normalised_taps({2.0, 0.6, 0.2});
    REQUIRE(taps.size() == 2);
    CHECK(taps[0] == Approx(0.3));
    CHECK(taps[1] == Approx(0.1));
    CHECK_THROWS_AS(normalised_taps({0.0, 0.5}), Error);
}

TEST_CASE("a flat response has unit DC gain")
{
    Response step;
    step.step_femtoseconds = grid;
    step.volts.assign(4000, 1.0);
    Response pulse = pulse_from_step(step, ui);
    CHECK(dc_gain(pulse, 0, ui) == Approx(1.0));
    CHECK(dc_gain(pulse, ui / 2, ui) == Approx(1.0));

    // A gain of 0.5 must read as 0.5
    for (double& value : step.volts)
        value = 0.5;
    CHECK(dc_gain(pulse_from_step(step, ui), 0, ui) == Approx(0.5));
}

TEST_CASE("the pulse is the step minus itself delayed by one UI")
{
    Response step = exponential_step(0.2, 300000, 40000, 3000000);
    Response pulse = pulse_from_step(step, ui);
    for (Femtoseconds time : {0L, 250000L, 320000L, 425000L, 700000L, 2000000L})
        CHECK(pulse.at(time) == Approx(step.at(time) - step.at(time - ui)).margin(1e-12));

    // The pulse peaks one UI after the step starts and falls back to zero
    CHECK(pulse.at(300000 + ui) > 0.9 * 0.2 * (1 - std::exp(-125.0 / 40.0)));
    CHECK(pulse.at(2900000) == Approx(0.0).margin(1e-9));
}

TEST_CASE("a response is zero before its origin and held after its end")
{
    Response step = exponential_step(1.0, 0, 10000, 100000);
    CHECK(step.at(-1) == 0.0);
    CHECK(step.at(5000000) == Approx(step.volts.back()));
    CHECK(step.at(1500) == Approx(0.5 * (step.volts[1] + step.volts[2])));
}

TEST_CASE("resampling takes the origin and baseline out")
{
    std::vector<double> time{0, 1e-12, 2e-12, 3e-12, 4e-12};
    std::vector<double> value{0.1, 0.1, 0.3, 0.5, 0.5};
    Response response = resample(time, value, 1e-12, 0.1, 500);
    REQUIRE(response.volts.size() == 7);
    CHECK(response.volts[0] == Approx(0.0));
    CHECK(response.volts[1] == Approx(0.1));
    CHECK(response.volts[2] == Approx(0.2));
    CHECK(response.volts[6] == Approx(0.4));
    CHECK_THROWS_AS(resample(time, value, 5e-12, 0.0, 500), Error);
    CHECK_THROWS_AS(resample({0.0}, {1.0}, 0.0, 0.0, 500), Error);
}

TEST_CASE("the IIR record must settle to 1% of its sum before its last fifth")
{
    // tau of 2 UI leaves 1% after ln(100) * 2 = 9.2 UI, so cursor 10 is the first inside
    Response step = exponential_step(0.05, 0, 2 * ui, 80 * ui);
    CHECK(cursors_to_settle(step, 0, ui, 0.01) == 10);

    Response short_record = exponential_step(0.05, 0, 2 * ui, 10 * ui);
    CHECK_THROWS_AS(cursors_to_settle(short_record, 0, ui, 0.01), Error);
}

TEST_CASE("superposed steps add and hold their final values")
{
    Superposer node(grid, 200000);
    Response step = exponential_step(1.0, 0, 20000, 150000);
    node.add(step, 2.0, 10000);
    node.add(step, -1.0, 60000);
    CHECK(node.value(5000) == Approx(0.0));
    CHECK(node.value(40000) == Approx(2.0 * step.at(30000)));
    CHECK(node.value(100000) == Approx(2.0 * step.at(90000) - step.at(40000)));
    CHECK(node.value(1000000) == Approx(step.final_volts()));
    CHECK(node.value(9000000) == Approx(step.final_volts()));

    // Reads go forward in time only
    CHECK_THROWS_AS(node.value(500000), Error);
    CHECK_THROWS_AS(node.add(step, 1.0, 100000), Error);
}

TEST_CASE("the step is the running sum of the pulse")
{
    Response step = exponential_step(0.2, 300000, 40000, 2000000);
    Response back = step_from_pulse(pulse_from_step(step, ui), ui);
    for (Femtoseconds time : {0L, 310000L, 420000L, 1500000L, 1990000L})
        CHECK(back.at(time) == Approx(step.at(time)).margin(1e-12));
}

TEST_CASE("a pulse fit recovers a known linear response")
{
    // Pulse with a main cursor of 0.1 V and a post-cursor of 0.03 V, on a 5 ps grid
    const Femtoseconds fine = 5000;
    Response pulse;
    pulse.step_femtoseconds = fine;
    for (Femtoseconds time = 0; time <= 4 * ui; time += fine)
        pulse.volts.push_back(time < ui ? 0.1 * time / ui : time < 2 * ui ? 0.1 - 0.07 * (time - ui) / ui
                                                                         : 0.03 * (4 * ui - time) / (2 * ui));
    std::vector<int> levels;
    std::uint32_t state = 0x5a5a5a5a;
    for (int k = 0; k < 60; ++k) {
        state = state * 1664525u + 1013904223u;
        levels.push_back(state >> 31 ? 1 : -1);
    }

    // Superpose every bit, with a 2 mV offset, from 100 ps
    std::vector<double> time, volts;
    for (Femtoseconds t = 0; t < 70 * ui; t += fine) {
        double value = 0.002;
        for (long bit = 0; bit * ui + 100000 <= t; ++bit)
            value += levels[static_cast<std::size_t>(std::min(bit, 59L))] * pulse.at(t - 100000 - bit * ui);
        time.push_back(to_seconds(t));
        volts.push_back(value);
    }
    PulseFit fit = fit_pulse(time, volts, levels, 100e-12, ui, fine, 6);
    CHECK(fit.intercept_volts == Approx(0.002).margin(1e-9));
    CHECK(fit.residual_volts_rms < 1e-9);
    for (Femtoseconds t : {0L, 60000L, 125000L, 200000L, 300000L, 450000L, 700000L})
        CHECK(fit.pulse.at(t) == Approx(pulse.at(t)).margin(1e-9));
    CHECK(fit.pulse.final_volts() == 0.0);

    // Too short a record, or a level that is not +-1, fails
    CHECK_THROWS_AS(fit_pulse(time, volts, levels, 100e-12, ui, fine, 40), Error);
    levels[3] = 0;
    CHECK_THROWS_AS(fit_pulse(time, volts, levels, 100e-12, ui, fine, 6), Error);
}
