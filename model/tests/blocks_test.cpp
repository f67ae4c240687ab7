// Block tests
#include "../lib/blocks.hpp"
#include "../lib/error.hpp"
#include "../lib/logic_port.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace model;
using Catch::Approx;

TEST_CASE("a seeded jitter source returns its stated random and deterministic parts")
{
    constexpr double rms = 1.5e-12;
    constexpr double peak = 4e-12;
    constexpr double hertz = 4e6;
    JitterSource source(rms, peak, hertz, 7);

    // Random part: zero mean and the stated rms
    double sum = 0, squares = 0;
    const int count = 40000;
    for (int k = 0; k < count; ++k) {
        Femtoseconds time = static_cast<Femtoseconds>(k) * 125000;
        JitterSample sample = source.step(time);
        double random = to_seconds(sample.random);
        sum += random;
        squares += random * random;

        // Deterministic part: the sinusoid at this time
        double expected = peak * std::sin(2 * 3.141592653589793 * hertz * to_seconds(time));
        REQUIRE(to_seconds(sample.deterministic) == Approx(expected).margin(1e-15));
    }
    CHECK(std::abs(sum / count) < 0.03 * rms);
    CHECK(std::sqrt(squares / count) == Approx(rms).epsilon(0.03));

    // The same seed repeats, another seed does not
    JitterSource again(rms, peak, hertz, 7), other(rms, peak, hertz, 8);
    JitterSource first(rms, peak, hertz, 7);
    CHECK(again.step(0).random == first.step(0).random);
    CHECK(other.step(0).random != JitterSource(rms, peak, hertz, 7).step(0).random);
    CHECK_THROWS_AS(JitterSource(-1e-12, 0, 0, 1), Error);
}

TEST_CASE("a slicer decides against its trip point")
{
    Slicer slicer(0.0, 1);
    slicer.set_trip(0.010);
    CHECK(slicer.step(0.011) == 1);
    CHECK(slicer.step(0.009) == 0);
    slicer.set_trip(-0.010);
    CHECK(slicer.step(-0.009) == 1);
    CHECK(slicer.step(-0.011) == 0);

    // Stated noise spreads decisions near the trip point
    Slicer noisy(0.002, 3);
    int ones = 0;
    for (int k = 0; k < 10000; ++k)
        ones += noisy.step(0.002);
    CHECK(ones == Approx(8413).margin(200));
}

TEST_CASE("the phase detector votes only where d[n-1] = d[n] != d[n+1]")
{
    Bbpd bbpd;
    CHECK(bbpd.step(0, 0, 1, 1) == 1);
    CHECK(bbpd.step(0, 0, 0, 1) == -1);
    CHECK(bbpd.step(1, 1, 0, 0) == 1);
    CHECK(bbpd.step(1, 1, 1, 0) == -1);
    CHECK(bbpd.step(1, 0, 1, 1) == 0);
    CHECK(bbpd.step(0, 0, 1, 0) == 0);
}

TEST_CASE("the charge pump steps by gear and vote")
{
    ChargePump pump({30e6, -29e6, 8e6, -7e6});
    pump.set_gear(true);
    CHECK(pump.step(1, 0) == Approx(30e6));
    CHECK(pump.step(-1, -1) == Approx(-58e6));
    CHECK(pump.step(1, -1) == Approx(1e6));
    pump.set_gear(false);
    CHECK(pump.step(0, 1) == Approx(8e6));
    CHECK(pump.step(-1, 0) == Approx(-7e6));
    CHECK(pump.step(0, 0) == 0.0);
}

TEST_CASE("the VCO table interpolates fine codes and scales other bands")
{
    VcoTable table({{16, 0, 3.9e9}, {16, 128, 4.0e9}, {16, 255, 4.1e9}, {8, 128, 3.6e9}, {24, 128, 4.5e9}});
    CHECK(table.hertz(16, 64) == Approx(3.95e9));
    CHECK(table.hertz(16, 128) == Approx(4.0e9));
    CHECK(table.hertz(24, 128) == Approx(4.5e9));
    CHECK(table.hertz(24, 0) == Approx(3.9e9 * 4.5 / 4.0));

    // Between measured bands the period is interpolated, which lands below the mean frequency
    double period = 0.5 / 3.6e9 + 0.5 / 4.0e9;
    CHECK(table.hertz(12, 128) == Approx(1 / period));
    CHECK(table.hertz(20, 128) < 0.5 * (4.0e9 + 4.5e9));
    CHECK(table.hertz(20, 128) > 4.0e9);

    CHECK_THROWS_AS(table.hertz(3, 128), Error);
    CHECK_THROWS_AS(table.hertz(30, 128), Error);
    CHECK_THROWS_AS(table.hertz(16, 256), Error);
    CHECK_THROWS_AS(table.hertz(32, 128), Error);
    CHECK_THROWS_AS(VcoTable({}), Error);
}

TEST_CASE("the VCO keeps whole femtoseconds without drift")
{
    VcoTable table({{16, 0, 3e9}, {16, 255, 3e9}});
    Vco vco(table);
    vco.set_code(16, 100);
    Femtoseconds total = 0;
    for (int k = 0; k < 3000; ++k)
        total += vco.step(0.0);
    CHECK(std::llabs(total - 1'000'000'000) <= 1);

    // An up step shortens the period
    CHECK(vco.step(30e6) < vco.step(0.0));
}

TEST_CASE("the divider gives clk_1g every 4 and clk_rec every 8 ck0 periods")
{
    Divider divider;
    int rises_1g = 0, rises_rec = 0, enables = 0;
    bool last_1g = false, last_rec = false;
    for (int k = 0; k < 64; ++k) {
        DividerLevels levels = divider.step();
        rises_1g += levels.clk_1g && !last_1g;
        rises_rec += levels.clk_rec && !last_rec;
        enables += levels.error_enable;
        last_1g = levels.clk_1g;
        last_rec = levels.clk_rec;
    }
    CHECK(rises_1g == 16);
    CHECK(rises_rec == 8);
    CHECK(enables == 16);
}

TEST_CASE("the demux word follows dout0..dout15")
{
    std::array<SampleSet, 4> slots{};
    slots[0].even = 1;
    slots[1].odd = 1;
    slots[2].edge_after_even = 1;
    slots[3].edge_after_odd = 1;
    CHECK(demux_word(slots) == ((1u << 0) | (1u << 5) | (1u << 10) | (1u << 15)));

    Demux demux;
    SampleSet ones{1, 0, 0, 0};
    CHECK_FALSE(demux.step(ones).has_value());
    CHECK_FALSE(demux.step(ones).has_value());
    CHECK_FALSE(demux.step(ones).has_value());
    auto word = demux.step(ones);
    REQUIRE(word.has_value());
    CHECK(*word == 0x000f);
}

TEST_CASE("port codes decode sign and magnitude")
{
    CHECK(sign_magnitude(0x05, 5) == 5);
    CHECK(sign_magnitude(0x25, 5) == -5);
    CHECK(sign_magnitude(0x54, 6) == -20);
    CHECK_THROWS_AS(sign_magnitude(0x40, 5), Error);

    RxCtrlPorts ports;
    ports.dt_weight_o = 28;
    ports.dt_sign_o = true;
    ports.iir_weight_o = 8;
    ports.iir_tau_o = 2;
    ports.trim_odd_o = 0x23;
    ports.err_thr_o = 20;
    ports.band_o = 16;
    ports.fine_o = 74;
    Codes codes = codes_from_ports(ports);
    CHECK(codes.dt_weight == -28);
    CHECK(codes.iir_weight == 8);
    CHECK(codes.iir_tau == 2);
    CHECK(codes.trim_odd == -3);
    CHECK(codes.trim_even == 0);
    CHECK(codes.err_threshold == 20);
    CHECK(codes.band == 16);
    CHECK(codes.fine == 74);
}
