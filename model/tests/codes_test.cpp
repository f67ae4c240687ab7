// Code and figure file tests
#include "../lib/codes.hpp"
#include "../lib/error.hpp"
#include "../lib/params.hpp"

#include <catch2/catch_all.hpp>

using namespace model;
using Catch::Approx;

namespace {

std::string cases(const std::string& name)
{
    return std::string(MODEL_CASES) + "/" + name;
}

}  // namespace

TEST_CASE("a lane codes file is read with its signs")
{
    Codes codes = read_codes(cases("codes_lane.txt"));
    CHECK(codes.dt_weight == -28);
    CHECK(codes.iir_weight == 8);
    CHECK(codes.iir_tau == 2);
    CHECK(codes.trim_even == -3);
    CHECK(codes.trim_edge90 == 4);
    CHECK(codes.err_threshold == -20);
    CHECK(codes.band == 16);
    CHECK(codes.fine == 74);
}

TEST_CASE("a missing, garbled or out-of-range code fails")
{
    CHECK_THROWS_AS(read_codes(cases("codes_missing.txt")), Error);
    CHECK_THROWS_AS(read_codes(cases("codes_garbled.txt")), Error);
    CHECK_THROWS_AS(read_codes(cases("codes_range.txt")), Error);
    CHECK_THROWS_AS(read_codes(cases("no_such_file.txt")), Error);
}

TEST_CASE("slicer offsets are read in mV")
{
    SlicerOffsets offsets = read_offsets(cases("offsets.txt"));
    CHECK(offsets.given);
    CHECK(offsets.even_volts == Approx(3.5e-3));
    CHECK(offsets.odd_volts == Approx(-2.0e-3));
    CHECK(offsets.trim_step_volts == Approx(1.97e-3));
    CHECK(offsets.threshold_step_volts == Approx(2.02e-3));
    CHECK_THROWS_AS(read_offsets(cases("codes_lane.txt")), Error);
    CHECK_THROWS_AS(read_offsets(cases("offsets_zero_step.txt")), Error);

    SlicerOffsets none;
    CHECK_FALSE(none.given);
    CHECK(none.even_volts == 0.0);
}

TEST_CASE("a garbled figure fails")
{
    CHECK_THROWS_AS(read_figures(cases("figures_garbled.txt")), Error);
    CHECK_THROWS_AS(load_parameters(cases("no_such_folder"), 1000), Error);
}

TEST_CASE("the band table spans every band between its measured ones")
{
    std::vector<VcoPoint> points = read_band_table(cases("band_table_good.txt"));
    REQUIRE(points.size() == 9);
    VcoTable table(points);
    CHECK(table.hertz(16, 64) == Approx(3.8e9));
    CHECK(table.hertz(31, 128) == Approx(5.5e9));

    // Between measured bands the period is interpolated at the same fine code
    CHECK(table.hertz(8, 128) == Approx(1 / (0.5 / 3.2e9 + 0.5 / 4.0e9)));
    CHECK(table.hertz(8, 0) == Approx(1 / (0.5 / 3.0e9 + 0.5 / 3.6e9)));
    CHECK(table.hertz(24, 255) == Approx(1 / (7.0 / 15 / 4.2e9 + 8.0 / 15 / 5.8e9)));
    CHECK(table.hertz(24, 255) > table.hertz(23, 255));

    // A band measured around a chosen fine code keeps its own points
    points.push_back({19, 100, 4.05e9});
    points.push_back({19, 124, 4.1e9});
    VcoTable refined(points);
    CHECK(refined.hertz(19, 112) == Approx(4.075e9));
    CHECK(refined.hertz(17, 112) > refined.hertz(16, 112));
    CHECK(refined.hertz(17, 112) < 4.075e9);
}

TEST_CASE("a missing or garbled band table fails")
{
    CHECK_THROWS_AS(read_band_table(cases("band_table_absent.txt")), Error);
    CHECK_THROWS_AS(read_band_table(cases("band_table_garbled.txt")), Error);
    CHECK_THROWS_AS(read_band_table(cases("band_table_missing_code.txt")), Error);
    CHECK_THROWS_AS(read_band_table(cases("band_table_repeated.txt")), Error);
    CHECK_THROWS_AS(read_band_table(cases("band_table_no_top.txt")), Error);
    CHECK_THROWS_AS(read_band_table(cases("band_table_falling.txt")), Error);
    CHECK_THROWS_AS(read_band_table(cases("band_table_no_codes.txt")), Error);
    CHECK_THROWS_AS(read_band_table(cases("band_table_other_code.txt")), Error);
}

TEST_CASE("the interpolation error of a kept band table has each sign")
{
    // Band 8 lies on the period line between bands 0 and 16 at fine 0 and runs 1% fast at 255,
    // band 4 runs 2% slow at fine 128
    std::vector<VcoPoint> points = read_band_table(cases("band_table_good.txt"));
    double line_0 = 1 / (0.5 / 3.0e9 + 0.5 / 3.6e9);
    double line_255 = 1 / (0.5 / 3.4e9 + 0.5 / 4.2e9);
    double line_128 = 1 / (0.75 / 3.2e9 + 0.25 / 4.0e9);
    points.push_back({8, 0, line_0});
    points.push_back({8, 255, line_255 * 1.01});
    points.push_back({4, 128, line_128 * 0.98});
    InterpolationError error = band_interpolation_error(points, {0, 16, 31});
    CHECK(error.above == Approx(1 / 0.98 - 1));
    CHECK(error.band_above == 4);
    CHECK(error.below == Approx(1 / 1.01 - 1));
    CHECK(error.band_below == 8);
    CHECK_THROWS_AS(band_interpolation_error(points, {5}), Error);
}
