// Clock skew tests
#include "../lib/clock_skew.hpp"
#include "../lib/error.hpp"
#include "../lib/wave.hpp"
#include "support.hpp"

#include <catch2/catch_all.hpp>

#include <algorithm>
#include <cmath>

using namespace meas;
using Catch::Approx;

namespace {

const double period = 250e-12;

// Square clock with 10 ps linear edges, first rise centred at start
std::vector<double> square(const std::vector<double>& time, double start, double every = period, double high = period / 2)
{
    std::vector<double> value;
    for (double t : time) {
        double phase = std::fmod(t - start + 100 * every, every);
        double level;
        if (phase < 5e-12)
            level = 0.35 + 0.07 * phase / 1e-12;
        else if (phase < high - 5e-12)
            level = 0.7;
        else if (phase < high + 5e-12)
            level = 0.35 - 0.07 * (phase - high) / 1e-12;
        else if (phase > every - 5e-12)
            level = 0.35 - 0.07 * (every - phase) / 1e-12;
        else
            level = 0;
        value.push_back(level);
    }
    return value;
}

Wave clocks(double e90, double e180, double e270, double err_offset)
{
    std::vector<double> time;
    for (int i = 0; i <= 6000; ++i)
        time.push_back(i * 0.5e-12);
    double first = 100e-12;
    return Wave::from_columns(
        {"time", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(ck_err)"},
        {time, square(time, first), square(time, first + period / 4 + e90), square(time, first + period / 2 + e180),
         square(time, first + 3 * period / 4 + e270), square(time, first + 2 * period + err_offset, 4 * period)});
}

const std::vector<std::string> names{"v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"};

}  // namespace

TEST_CASE("clock skew of known phase offsets", "[clock_skew]")
{
    ClockSkew skew = clock_skew(clocks(3e-12, -1e-12, 2e-12, -4e-12), names, "v(ck_err)", 0.35, 50e-12, 2.9e-9);
    CHECK(skew.period == Approx(period).epsilon(1e-6));
    CHECK(skew.phase_error[0] == Approx(3e-12).margin(0.05e-12));
    CHECK(skew.phase_error[1] == Approx(-1e-12).margin(0.05e-12));
    CHECK(skew.phase_error[2] == Approx(2e-12).margin(0.05e-12));
    CHECK(skew.quad_error == Approx(3e-12).margin(0.05e-12));
    CHECK(skew.err_skew == Approx(-4e-12).margin(0.05e-12));
    CHECK(skew.err_edges >= 2);
}

TEST_CASE("clock skew picks the worst phase in either order", "[clock_skew]")
{
    ClockSkew first = clock_skew(clocks(2e-12, 0, -5e-12, 1e-12), names, "v(ck_err)", 0.35, 50e-12, 2.9e-9);
    ClockSkew second = clock_skew(clocks(-5e-12, 0, 2e-12, 1e-12), names, "v(ck_err)", 0.35, 50e-12, 2.9e-9);
    CHECK(first.quad_error == Approx(5e-12).margin(0.05e-12));
    CHECK(second.quad_error == Approx(5e-12).margin(0.05e-12));
    CHECK(first.err_skew == Approx(1e-12).margin(0.05e-12));
}

TEST_CASE("clock skew sees swapped edge phases", "[clock_skew]")
{
    Wave wave = clocks(0, 0, 0, 0);
    ClockSkew swapped = clock_skew(wave, {"v(ck0)", "v(ck270)", "v(ck180)", "v(ck90)"}, "v(ck_err)", 0.35, 50e-12,
                                   2.9e-9);
    CHECK(swapped.phase_error[0] == Approx(period / 2).margin(0.05e-12));
    CHECK(swapped.phase_error[2] == Approx(-period / 2).margin(0.05e-12));
    CHECK(swapped.quad_error == Approx(period / 2).margin(0.05e-12));
}

TEST_CASE("clock skew rejects missing or garbled input", "[clock_skew]")
{
    Wave wave = clocks(0, 0, 0, 0);
    CHECK_THROWS_AS(clock_skew(wave, {"v(ck0)", "v(ck90)", "v(ck180)"}, "v(ck_err)", 0.35, 50e-12, 2.9e-9), Error);
    CHECK_THROWS_AS(clock_skew(wave, names, "v(ck_missing)", 0.35, 50e-12, 2.9e-9), Error);
    CHECK_THROWS_AS(clock_skew(wave, names, "v(ck_err)", 0.35, 2.9e-9, 50e-12), Error);
    CHECK_THROWS_AS(clock_skew(wave, names, "v(ck_err)", 0.9, 50e-12, 2.9e-9), Error);

    meas::test::ScratchFolder folder;
    std::string garbled = folder.file("garbled.txt", "time v(ck0)\n0 0\n1e-12 x\n");
    CHECK_THROWS_AS(Wave::load(garbled), Error);
}

TEST_CASE("clock duty and overlap of known clocks", "[clock_skew]")
{
    std::vector<double> time;
    for (int i = 0; i <= 6000; ++i)
        time.push_back(i * 0.5e-12);
    double first = 100e-12;
    Wave wave = Wave::from_columns({"time", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"},
                                   {time, square(time, first, period, 150e-12), square(time, first + period / 4),
                                    square(time, first + period / 2, period, 150e-12),
                                    square(time, first + 3 * period / 4, period, 110e-12)});
    ClockDuty duty = clock_duty(wave, names, {"v(ck0)", "v(ck180)"}, 0.35, 50e-12, 2.9e-9);
    REQUIRE(duty.duty.size() == 4);
    CHECK(duty.duty[0] == Approx(0.60).margin(1e-4));
    CHECK(duty.duty[1] == Approx(0.50).margin(1e-4));
    CHECK(duty.duty[2] == Approx(0.60).margin(1e-4));
    CHECK(duty.duty[3] == Approx(0.44).margin(1e-4));
    CHECK(duty.duty_min == Approx(0.44).margin(1e-4));
    CHECK(duty.duty_max == Approx(0.60).margin(1e-4));

    // Each clock high for 150 ps of 250, 125 ps apart: 2 x 25 ps together a period
    CHECK(duty.overlap == Approx(50e-12).margin(0.1e-12));
    ClockDuty even = clock_duty(clocks(0, 0, 0, 0), names, {"v(ck0)", "v(ck180)"}, 0.35, 50e-12, 2.9e-9);
    CHECK(even.overlap == Approx(0).margin(0.1e-12));
    CHECK(even.duty_min == Approx(0.5).margin(1e-4));
}

TEST_CASE("stage headroom of a known trip level", "[clock_skew]")
{
    // Input swings 0 to 0.45 V, output crosses 0.35 V as the input passes 0.32 V either way
    std::vector<double> time, input, output;
    for (int i = 0; i <= 6000; ++i) {
        double t = i * 0.5e-12;
        double level = 0.225 - 0.225 * std::cos(2 * M_PI * t / period);
        time.push_back(t);
        input.push_back(level);
        output.push_back(std::clamp(0.35 - (level - 0.32) * 50, 0.0, 0.7));
    }
    Wave wave = Wave::from_columns({"time", "v(ph4)", "v(a0)"}, {time, input, output});
    double headroom = stage_headroom(wave, {"v(ph4)"}, {"v(a0)"}, 0.35, 50e-12, 2.9e-9);
    CHECK(headroom == Approx(0.45 - 0.32).margin(2e-3));

    CHECK_THROWS_AS(stage_headroom(wave, {"v(ph4)", "v(ph6)"}, {"v(a0)"}, 0.35, 50e-12, 2.9e-9), Error);
    CHECK_THROWS_AS(stage_headroom(wave, {"v(ph4)"}, {"v(a9)"}, 0.35, 50e-12, 2.9e-9), Error);
    CHECK_THROWS_AS(clock_duty(wave, {"v(a0)"}, {"v(a0)"}, 0.35, 50e-12, 2.9e-9), Error);
}

TEST_CASE("stage headroom on the falling output edge alone", "[clock_skew]")
{
    // Output falls as the input rises through 0.25 V and is pulled up again as it falls through 0.40 V
    std::vector<double> time, input, output;
    double level_out = 0.7;
    for (int i = 0; i <= 6000; ++i) {
        double t = i * 0.5e-12;
        double level = 0.225 - 0.225 * std::cos(2 * M_PI * t / period);
        double slope = std::sin(2 * M_PI * t / period);
        if (slope > 0 && level > 0.25)
            level_out = 0;
        if (slope < 0 && level < 0.40)
            level_out = 0.7;
        time.push_back(t);
        input.push_back(level);
        output.push_back(level_out);
    }
    Wave wave = Wave::from_columns({"time", "v(ph0)", "v(b0)"}, {time, input, output});
    double falling = stage_headroom(wave, {"v(ph0)"}, {"v(b0)"}, 0.35, 50e-12, 2.9e-9, StageEdges::falling);
    CHECK(falling == Approx(0.45 - 0.25).margin(5e-3));
    double both = stage_headroom(wave, {"v(ph0)"}, {"v(b0)"}, 0.35, 50e-12, 2.9e-9, StageEdges::both);
    CHECK(both == Approx(0.45 - 0.40).margin(5e-3));
}
