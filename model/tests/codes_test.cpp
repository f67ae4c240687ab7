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
