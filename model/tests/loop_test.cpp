// Closed-loop link tests
#include "../lib/error.hpp"
#include "../lib/link.hpp"
#include "../lib/synthetic.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace model;
using Catch::Approx;

namespace {

// A logic stand-in that holds the analog controls fixed
LogicEvaluate fixed_controls(bool calibrating, bool fast_charge)
{
    return [=](RxCtrlPorts& ports) {
        ports.en_o = true;
        ports.cal_o = calibrating;
        ports.chg_o = fast_charge;
        ports.gear_o = false;
        ports.band_o = 16;
        ports.fine_o = 128;
    };
}

// Opening at the data instants over a window of a closed-loop run
double opening_between(LogicEvaluate logic, double from_seconds, double to_seconds)
{
    SyntheticLink synthetic;
    synthetic.target_band = 16;
    synthetic.above_band_fraction = 0;
    LinkParameters parameters = synthetic_parameters(synthetic);
    LinkSettings settings;
    Codes codes;
    Link link(parameters, codes, SlicerOffsets{}, settings);
    link.connect_logic(std::move(logic));
    bool started = false;
    link.run_loop(to_seconds, [&](Link& running, const RxCtrlPorts&, double seconds) {
        if (!started && seconds >= from_seconds) {
            running.start_compare();
            started = true;
        }
        return true;
    });
    return link.compare_result().opening_volts;
}

}  // namespace

TEST_CASE("the synthetic lane has the stated cursors and band steps")
{
    SyntheticLink synthetic;
    synthetic.band_step = 0.030;
    synthetic.target_band = 29;
    LinkParameters parameters = synthetic_parameters(synthetic);
    const Femtoseconds ui = 125000;
    const Response& pulse = parameters.front_end.at(18);
    CHECK(pulse.at(200000 + ui) == Approx(0.100).epsilon(0.01));
    CHECK(pulse.at(200000 + 2 * ui) == Approx(0.100 * std::exp(-125.0 / 110.0)).epsilon(0.02));

    // 4 GHz lies 0.3% above band 29 at fine 128, and the bands step 3%
    VcoTable table(parameters.vco_points);
    CHECK(table.hertz(29, 128) == Approx(4e9 / 1.003));
    CHECK(table.hertz(30, 128) / table.hertz(29, 128) == Approx(1.030));
    CHECK(table.hertz(3, 255) / table.hertz(3, 0) == Approx((1 + 0.06 * 127 / 256) / (1 - 0.06 * 128 / 256)));
    synthetic.target_band = 32;
    CHECK_THROWS_AS(synthetic_parameters(synthetic), Error);
}

TEST_CASE("the error slicer is enabled in the slot the logic reads")
{
    for (int slot = 0; slot < 4; ++slot) {
        Divider divider(slot);
        for (int period = 0; period < 16; ++period)
            CHECK(divider.step().error_enable == (period % 4 == slot));
    }
    CHECK_THROWS_AS(Divider(4), Error);
}

TEST_CASE("calibration cuts the front end from the slicers")
{
    // With the common mode settled, the eye is open, and cal leaves only the resting summer
    const double open = opening_between(fixed_controls(false, true), 20e-6, 22e-6);
    CHECK(open > 0.03);
    CHECK(opening_between(fixed_controls(true, true), 20e-6, 22e-6) == Approx(0.0).margin(1e-12));
}

TEST_CASE("the front end waits for the pad common mode")
{
    // 20 us is five fast-charge time constants but a tenth of the slow one
    CHECK(opening_between(fixed_controls(false, true), 20e-6, 22e-6) > 0.03);
    CHECK(opening_between(fixed_controls(false, false), 20e-6, 22e-6) == Approx(0.0).margin(1e-12));
}

TEST_CASE("a closed-loop run needs the logic and a long enough compare")
{
    SyntheticLink synthetic;
    LinkParameters parameters = synthetic_parameters(synthetic);
    Link link(parameters, Codes{}, SlicerOffsets{}, LinkSettings{});
    CHECK_THROWS_AS(link.run_loop(1e-6, {}), Error);
    link.connect_logic(fixed_controls(false, true));
    link.run_loop(1e-6, {});
    link.start_compare();
    CHECK_THROWS_AS(link.compare_result(), Error);
}
