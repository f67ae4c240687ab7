// Open-loop link tests
#include "../lib/error.hpp"
#include "../lib/link.hpp"

#include "../../meas/lib/align.hpp"
#include "../../meas/lib/prbs.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace model;
using Catch::Approx;

namespace {

constexpr Femtoseconds grid = 1000;

Response exponential_step(double final_volts, Femtoseconds delay, Femtoseconds tau, Femtoseconds length)
{
    Response step;
    step.step_femtoseconds = grid;
    for (Femtoseconds time = 0; time < length; time += grid)
        step.volts.push_back(time < delay ? 0.0
                                          : final_volts * (1 - std::exp(-static_cast<double>(time - delay) / tau)));
    return step;
}

// A known channel: first-order front end, taps that settle in 20 ps, a VCO at exactly 4 GHz
LinkParameters known_link(Femtoseconds front_end_tau)
{
    LinkParameters parameters;
    parameters.front_end[18] = pulse_from_step(exponential_step(0.15, 500000, front_end_tau, 4000000), 125000);
    parameters.front_end[18].volts.back() = 0.0;
    parameters.front_end_rest_volts[18] = 0.0;
    parameters.taps.zero_weight = exponential_step(0.0, 0, 10000, 200000);
    parameters.taps.dt_full = exponential_step(-0.16, 0, 10000, 200000);
    for (int code = 0; code < 16; ++code)
        parameters.taps.iir_full.push_back(exponential_step(-0.18, 0, 70000 + 52000 * code, 6000000));
    parameters.taps.clock_to_d_rise = 30000;
    parameters.taps.clock_to_d_fall = 31000;
    parameters.vco_points = {{16, 0, 4e9}, {16, 255, 4e9}};
    parameters.pump = {31.25e6, -31.25e6, 7.8e6, -7.8e6};
    parameters.error_clock_skew = 1000;
    return parameters;
}

LinkResult run(const LinkParameters& parameters, int dt_weight)
{
    Codes codes;
    codes.dt_weight = dt_weight;
    codes.band = 16;
    codes.fine = 100;
    Link link(parameters, codes, SlicerOffsets{}, LinkSettings{});
    return link.run();
}

}  // namespace

TEST_CASE("an open-loop run on a known channel has no bit error")
{
    LinkParameters parameters = known_link(20000);
    LinkResult result = run(parameters, 0);
    CHECK(result.errors == 0);
    CHECK(result.bits_compared >= 127);
    CHECK(result.eye_samples >= 127);

    // The CDR centres the samples half a UI after the zero crossing, which a 20 ps front end
    // reaches 13.9 ps into each edge, so the eye is 2 * (0.15 - 0.3 * exp(-76.4 / 20)) = 287 mV
    CHECK(result.eye_height_volts == Approx(0.2868).margin(0.003));
    CHECK(result.eye_width_ui > 0.8);
    CHECK(result.eye_height_all_volts == Approx(result.eye_height_volts).margin(1e-3));

    // Every compared decision is kept, in order from the aligned sent bit
    REQUIRE(result.decisions.size() == result.bits_compared);
    std::vector<int> sent = meas::prbs_bits(meas::pattern_by_name("prbs7"), 1, 128 + 136 + 16);
    CHECK(meas::count_errors(result.decisions, sent, result.align_offset) == 0);
}

TEST_CASE("the DT tap opens the eye with the right sign and closes it with the wrong one")
{
    // A 125 ps front end leaves a first post-cursor of about 0.37 of the main cursor
    LinkParameters parameters = known_link(125000);
    double without = run(parameters, 0).eye_height_volts;
    double right = run(parameters, 20).eye_height_volts;
    double wrong = run(parameters, -20).eye_height_volts;
    CHECK(right > without + 0.02);
    CHECK(wrong < without - 0.02);
}

TEST_CASE("a run with too few compared bits or a missing channel fails")
{
    LinkParameters parameters = known_link(20000);
    LinkSettings settings;
    settings.compared_bits = 4;
    CHECK_THROWS_AS(Link(parameters, Codes{}, SlicerOffsets{}, settings), Error);
    settings = LinkSettings{};
    settings.channel_loss_db = 6;
    CHECK_THROWS_AS(Link(parameters, Codes{}, SlicerOffsets{}, settings), Error);
}

TEST_CASE("the logic gets the reference, 1 GHz and recovered clocks in time order")
{
    LinkParameters parameters = known_link(20000);
    Link link(parameters, Codes{}, SlicerOffsets{}, LinkSettings{});

    // Probe that counts rising edges and holds the codes of a running lane
    int reference_rises = 0, rises_1g = 0, rises_rec = 0, resets = 0;
    bool reference = false, clock_1g = false, clock_rec = false;
    std::uint16_t last_word = 0;
    link.connect_logic([&](RxCtrlPorts& ports) {
        reference_rises += ports.clk_ref_i && !reference;
        rises_1g += ports.clk_1g_i && !clock_1g;
        rises_rec += ports.clk_rec_i && !clock_rec;
        resets += ports.clk_ref_i && !reference && !ports.rst_ref_ni;
        if (ports.clk_1g_i && !clock_1g)
            last_word = ports.dmx_i;
        reference = ports.clk_ref_i;
        clock_1g = ports.clk_1g_i;
        clock_rec = ports.clk_rec_i;
        ports.en_o = true;
        ports.gear_o = true;
        ports.band_o = 16;
        ports.fine_o = 100;
    });
    LinkResult result = link.run();

    // The run lasts 0.5 ns + 264 UI + 1.5 ns = 35 ns from time zero, and the VCO starts at 0.32 ns
    CHECK(reference_rises == 9);
    CHECK(resets == 2);
    CHECK(rises_1g == Approx(34.7).margin(1.0));
    CHECK(rises_rec == Approx(17.3).margin(1.0));
    CHECK(last_word != 0);
    CHECK(result.bits_compared >= 127);
}
