// Tap step and gain fit tests
#include "../lib/error.hpp"
#include "../lib/tapfit.hpp"
#include "../lib/wave.hpp"

#include <catch2/catch_all.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>

using namespace meas;
using Catch::Approx;

namespace {

const double ui = 125e-12;
const double edge = 200e-12;

// Sampled signal with uneven steps, as a solver writes it
Trace sampled(const std::function<double(double)>& shape, double to)
{
    Trace trace;
    trace.name = "test";
    double t = 0;
    int i = 0;
    while (t <= to) {
        trace.time.push_back(t);
        trace.value.push_back(shape(t));
        t += (i++ % 3 == 0) ? 0.7e-12 : 1.9e-12;
    }
    return trace;
}

// Exponential step from start to final at the edge
std::function<double(double)> exponential(double start, double final, double tau, double delay = 0)
{
    return [=](double t) {
        if (t < edge + delay)
            return start;
        return final + (start - final) * std::exp(-(t - edge - delay) / tau);
    };
}

std::string case_file(const std::string& name)
{
    return std::string(MEAS_CASES) + "/" + name;
}

}  // namespace

TEST_CASE("exponential fit returns a known tau and final level", "[tapfit]")
{
    for (double tau_ui : {0.8, 2.0, 6.5}) {
        double tau = tau_ui * ui;
        Trace signal = sampled(exponential(0.08, -0.08, tau), edge + 10 * tau);
        ExponentialFit fit = fit_exponential(signal, edge, 0.08, 0.5 * ui, signal.end());
        CHECK(fit.tau / ui == Approx(tau_ui).epsilon(0.005));
        CHECK(fit.final == Approx(-0.08).margin(1e-4));
        CHECK(fit.fit_error < 0.002);
    }
}

TEST_CASE("exponential fit keeps the sign of a falling and a rising step", "[tapfit]")
{
    Trace falling = sampled(exponential(0.05, -0.03, 2 * ui), edge + 20 * ui);
    Trace rising = sampled(exponential(-0.03, 0.05, 2 * ui), edge + 20 * ui);
    ExponentialFit down = fit_exponential(falling, edge, 0.05, 0.5 * ui, falling.end());
    ExponentialFit up = fit_exponential(rising, edge, -0.03, 0.5 * ui, rising.end());
    CHECK(down.final == Approx(-0.03).margin(1e-4));
    CHECK(up.final == Approx(0.05).margin(1e-4));
    CHECK(down.tau == Approx(up.tau).epsilon(0.005));
}

TEST_CASE("exponential fit tells tau from twice tau", "[tapfit]")
{
    Trace signal = sampled(exponential(0.08, -0.08, 4 * ui), edge + 40 * ui);
    ExponentialFit fit = fit_exponential(signal, edge, 0.08, 0.5 * ui, signal.end());
    CHECK(fit.tau / ui == Approx(4.0).epsilon(0.005));
    CHECK_FALSE(fit.tau / ui == Approx(2.0).epsilon(0.2));
}

TEST_CASE("exponential fit flags a clipped tail and a delayed step", "[tapfit]")
{
    // a Gm past its linear range follows the filter only near the end
    auto clipped = [](double t) {
        double linear = exponential(0.3, -0.3, 2 * ui)(t);
        return std::clamp(linear, -0.08, 0.08);
    };
    Trace signal = sampled(clipped, edge + 20 * ui);
    ExponentialFit fit = fit_exponential(signal, edge, 0.08, 0.5 * ui, signal.end());
    CHECK(fit.fit_error > 0.10);

    Trace delayed = sampled(exponential(0.08, -0.08, 1 * ui, 1 * ui), edge + 20 * ui);
    ExponentialFit late = fit_exponential(delayed, edge, 0.08, 0.5 * ui, delayed.end());
    CHECK(late.fit_error > 0.10);
}

TEST_CASE("exponential fit fails without a step", "[tapfit]")
{
    Trace flat = sampled([](double) { return 0.01; }, edge + 20 * ui);
    CHECK_THROWS_AS(fit_exponential(flat, edge, 0.01, 0.5 * ui, flat.end()), Error);
    CHECK_THROWS_AS(fit_exponential(flat, edge, 0.01, 0.5 * ui, edge), Error);
}

TEST_CASE("settle time of a known exponential", "[tapfit]")
{
    double tau = 10e-12;
    Trace signal = sampled(exponential(0.07, -0.07, tau), 1e-9);
    StepLevels levels{edge, 0.07, -0.07};
    CHECK(settle_time(signal, levels, 1e-9) == Approx(tau * std::log(10.0)).epsilon(0.02));
    StepLevels wrong{edge, 0.07, -0.2};
    CHECK_THROWS_AS(settle_time(signal, wrong, 1e-9), Error);
}

TEST_CASE("line fit returns the small-signal slope and its sign", "[tapfit]")
{
    Trace input = sampled([](double t) { return -0.2 + 0.4 * t / 2e-9; }, 2e-9);
    for (double gain : {1.25, -0.6}) {
        Trace output = input;
        for (double& value : output.value)
            value = 0.1 * std::tanh(gain * value / 0.1) + 0.004;
        LineFit fit = fit_line(input, output, 0, input.end(), 0.02);
        CHECK(fit.slope == Approx(gain).epsilon(0.02));
        CHECK(fit.offset == Approx(0.004).margin(2e-4));
    }
}

TEST_CASE("line fit fails on a one-sided sweep", "[tapfit]")
{
    Trace input = sampled([](double t) { return 0.001 + 0.1 * t / 2e-9; }, 2e-9);
    Trace output = input;
    CHECK_THROWS_AS(fit_line(input, output, 0, input.end(), 0.02), Error);
}

TEST_CASE("tap tables from the cases folder", "[tapfit]")
{
    Wave good = Wave::load(case_file("tap_step.txt"));
    Trace signal = good.difference("v(sum_p)", "v(sum_n)");
    CHECK(window_mean(signal, 0, 1.9e-10) == Approx(0.08));
    CHECK(window_mean(signal, 4e-10, 6e-10) == Approx(-0.08));

    CHECK_THROWS_AS(Wave::load(case_file("tap_garbled.txt")), Error);
    CHECK_THROWS_AS(Wave::load(case_file("tap_absent.txt")), Error);
}
