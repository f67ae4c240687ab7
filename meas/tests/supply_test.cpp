// Supply and vote tests
#include "../lib/error.hpp"
#include "../lib/supply.hpp"
#include "../lib/votes.hpp"
#include "../lib/wave.hpp"

#include <catch2/catch_all.hpp>

using namespace meas;
using Catch::Approx;

TEST_CASE("energy per bit from a stepped supply current", "[energy]")
{
    // 2 mA for 1 ns, then 4 mA for 2 ns, so 10/3 mA on average
    Trace drawn{"i(vdd)", {0, 1e-9, 1e-9, 3e-9}, {-2e-3, -2e-3, -4e-3, -4e-3}};
    SupplyResult result = supply_energy(drawn, 0.7, 8e9, 0, 3e-9);
    CHECK(result.current == Approx(10e-3 / 3));
    CHECK(result.energy_per_bit == Approx(10e-3 / 3 * 0.7 / 8e9));
}

TEST_CASE("energy rejects a supply current of the wrong sign", "[energy]")
{
    // A source that absorbs power is wired the wrong way round
    Trace reversed{"i(vdd)", {0, 1e-9, 1e-9, 3e-9}, {2e-3, 2e-3, 4e-3, 4e-3}};
    CHECK_THROWS_AS(supply_energy(reversed, 0.7, 8e9, 0, 3e-9), Error);

    // Reject a mean of zero and a mean that only dips negative in part
    Trace idle{"i(vdd)", {0, 1e-9}, {0, 0}};
    CHECK_THROWS_AS(supply_energy(idle, 0.7, 8e9, 0, 1e-9), Error);
    Trace mostly_positive{"i(vdd)", {0, 1e-9, 1e-9, 3e-9}, {-1e-3, -1e-3, 2e-3, 2e-3}};
    CHECK_THROWS_AS(supply_energy(mostly_positive, 0.7, 8e9, 0, 3e-9), Error);
}

TEST_CASE("energy rejects a bad window or supply", "[energy]")
{
    Trace drawn{"i(vdd)", {0, 1e-9}, {-1e-3, -1e-3}};
    CHECK_THROWS_AS(supply_energy(drawn, 0.7, 8e9, 0, 2e-9), Error);
    CHECK_THROWS_AS(supply_energy(drawn, 0.7, 8e9, 1e-9, 0), Error);
    CHECK_THROWS_AS(supply_energy(drawn, 0, 8e9, 0, 1e-9), Error);
}

TEST_CASE("votes count rising edges of up and down pulses", "[votes]")
{
    // Pulse helper on a 10 ps grid
    const std::size_t rows = 200;
    std::vector<double> time(rows);
    for (std::size_t i = 0; i < rows; ++i)
        time[i] = i * 10e-12;
    auto pulses = [&](std::vector<std::size_t> starts) {
        std::vector<double> value(rows, 0.0);
        for (std::size_t start : starts)
            for (std::size_t i = start; i < start + 5 && i < rows; ++i)
                value[i] = 0.7;
        return value;
    };
    Wave wave = Wave::from_columns({"time", "v(up0)", "v(dn0)", "v(up1)", "v(dn1)"},
                                   {time, pulses({8, 40, 80, 120}), pulses({60}), pulses({30, 150}), pulses({})});

    VoteCount count = count_votes(wave, {"v(up0)", "v(dn0)", "v(up1)", "v(dn1)"}, 0.35, 0.1e-9, 1.9e-9);
    CHECK(count.up == 5);
    CHECK(count.down == 1);
    CHECK(count.balance() == Approx(4.0 / 6.0));

    VoteCount swapped = count_votes(wave, {"v(dn0)", "v(up0)"}, 0.35, 0.1e-9, 1.9e-9);
    CHECK(swapped.balance() == Approx(-0.5));

    VoteCount none = count_votes(wave, {"v(dn1)", "v(dn1)"}, 0.35, 0.1e-9, 1.9e-9);
    CHECK(none.balance() == 0);

    // Count a double-length pulse twice when the pulse length is known
    Wave merged = Wave::from_columns({"time", "v(up0)", "v(dn0)"}, {time, pulses({20, 25, 60}), pulses({100})});
    CHECK(count_votes(merged, {"v(up0)", "v(dn0)"}, 0.35, 0, 1.9e-9).up == 2);
    VoteCount by_length = count_votes(merged, {"v(up0)", "v(dn0)"}, 0.35, 0, 1.9e-9, 50e-12);
    CHECK(by_length.up == 3);
    CHECK(by_length.down == 1);

    CHECK_THROWS_AS(count_votes(wave, {"v(up0)", "v(dn0)", "v(up1)"}, 0.35, 0, 1e-9), Error);
    CHECK_THROWS_AS(count_votes(wave, {"v(up0)", "v(dn9)"}, 0.35, 0, 1e-9), Error);
}
