// VCO band table tests
#include "../lib/error.hpp"
#include "../lib/vco.hpp"
#include "support.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>
#include <filesystem>

using namespace meas;
using Catch::Approx;

namespace {

// Square wave with 2 ps edges whose frequency follows the pieces (start, frequency)
Trace stepped_clock(const std::vector<std::pair<double, double>>& pieces, double end, double delay = 0)
{
    Trace trace;
    trace.name = "v(ck0)";
    double t = delay;
    if (delay > 0) {
        trace.time.push_back(0);
        trace.value.push_back(0);
    }
    double level = 0;
    while (t < end) {
        double frequency = pieces.front().second;
        for (const auto& [from, f] : pieces)
            if (t >= from)
                frequency = f;
        trace.time.push_back(t);
        trace.value.push_back(level);
        level = 0.7 - level;
        trace.time.push_back(t + 2e-12);
        trace.value.push_back(level);
        t += 0.5 / frequency;
    }
    return trace;
}

std::vector<TablePoint> points_of(const std::vector<std::vector<double>>& rows)
{
    std::vector<TablePoint> points;
    for (const auto& row : rows)
        points.push_back({static_cast<int>(row[0]), static_cast<int>(row[1]), row[2]});
    return points;
}

std::string case_file(const std::string& name)
{
    return std::string(MEAS_CASES) + "/" + name;
}

}  // namespace

TEST_CASE("vco frequency of a known clock", "[vco]")
{
    Trace clock = stepped_clock({{0, 4e9}}, 3e-9);
    CHECK(window_frequency({clock}, 0.35, 0.2e-9, 2.9e-9) == Approx(4e9).epsilon(1e-6));

    Trace slow = stepped_clock({{0, 2.5e9}}, 3e-9);
    CHECK(window_frequency({slow}, 0.35, 0.1e-9, 2.9e-9) == Approx(2.5e9).epsilon(1e-6));
    CHECK_THROWS_AS(window_frequency({slow}, 0.35, 0.1e-9, 0.3e-9), Error);
    CHECK_THROWS_AS(window_frequency({}, 0.35, 0.1e-9, 2.9e-9), Error);
}

TEST_CASE("vco four phases time a window of 1.3 periods", "[vco]")
{
    // Phases 1 ps off their quarter periods, as from a clock buffer with skew
    double period = 0.25e-9;
    std::vector<Trace> phases;
    for (int k = 0; k < 4; ++k)
        phases.push_back(stepped_clock({{0, 4e9}}, 3e-9, 0.01e-9 + k * period / 4 + (k == 2 ? 1e-12 : 0)));

    // A window that holds no whole period of one phase
    double from = 0.0115e-9;
    double to = from + 1.3 * period;
    CHECK_THROWS_AS(window_frequency({phases[0]}, 0.35, from, to), Error);
    CHECK(window_frequency(phases, 0.35, from, to) == Approx(4e9).epsilon(1e-6));

    // Two phases with a whole period, one of them skewed
    CHECK(window_frequency(phases, 0.35, from, from + 1.6 * period) == Approx(4e9).epsilon(1e-6));
}

TEST_CASE("vco steps are measured after their settling time", "[vco]")
{
    Trace clock = stepped_clock({{0, 3e9}, {2e-9, 5e9}}, 4e-9);
    auto steps = parse_steps("0 2e-9 4 0\n2e-9 4e-9 5 0\n", "steps");
    auto points = measure_steps({clock}, 0.35, steps, 0.3e-9);
    REQUIRE(points.size() == 2);
    CHECK(points[0].band == 4);
    CHECK(points[0].frequency == Approx(3e9).epsilon(1e-3));
    CHECK(points[1].band == 5);
    CHECK(points[1].frequency == Approx(5e9).epsilon(1e-3));

    // A step no longer than its settling time
    CHECK_THROWS_AS(measure_steps({clock}, 0.35, steps, 2e-9), Error);
}

TEST_CASE("vco band figures of a known table", "[vco]")
{
    BandTable table = BandTable::load(case_file("vco_table.txt"));
    REQUIRE(table.bands() == std::vector<int>{0, 1, 2, 3});

    BandFigures figures = band_figures(table, 4e9);
    CHECK(figures.nearest_band == 1);
    CHECK(figures.nearest_frequency == Approx(4.1e9));
    CHECK(figures.band_error_pct == Approx(2.5));

    // Overlaps 2.5, 0.47 and 2.2 percent: the middle pair is the least
    CHECK(figures.overlap_pct == Approx((4.30 - 4.28) / 4.30 * 100));
    CHECK(figures.overlap_band == 1);
    // Steps at the ends: 8.3 and 7.0% from band 0, 9.7 and 4.7% from band 1, 2.8 and 6.7% from band 2
    CHECK(figures.band_step_max_pct == Approx((4.28 - 3.90) / 3.90 * 100));
    CHECK(figures.step_band == 1);
    CHECK(figures.fine_range_min_pct == Approx(0.22 / 4.40 * 100));
    CHECK(figures.fine_over_step == Approx((0.22 / 4.40) / (0.38 / 3.90)));

    // Just beyond the end bands, and too far beyond
    CHECK(band_figures(table, 3.75e9).nearest_band == 0);
    CHECK(band_figures(table, 4.65e9).nearest_band == 3);
    CHECK_THROWS_AS(band_figures(table, 3.65e9), Error);
    CHECK_THROWS_AS(band_figures(table, 4.75e9), Error);

    // Target at band 1 and 2
    CHECK(band_figures(table, 4.12e9).nearest_band == 1);
    CHECK(band_figures(table, 4.30e9).nearest_band == 2);
}

TEST_CASE("vco largest band step at either end", "[vco]")
{
    // The larger step at the lowest code, then at the highest
    std::vector<std::vector<double>> at_low = {
        {0, 0, 3.0e9}, {0, 1, 3.2e9}, {0, 2, 3.4e9},
        {1, 0, 3.3e9}, {1, 1, 3.45e9}, {1, 2, 3.6e9}};
    std::vector<std::vector<double>> at_high = {
        {0, 0, 3.0e9}, {0, 1, 3.2e9}, {0, 2, 3.4e9},
        {1, 0, 3.1e9}, {1, 1, 3.45e9}, {1, 2, 3.8e9}};
    for (bool reversed : {false, true}) {
        auto a = at_low;
        auto b = at_high;
        if (reversed) {
            std::reverse(a.begin(), a.end());
            std::reverse(b.begin(), b.end());
        }
        CHECK(band_figures(BandTable(points_of(a), 0, 1, 2), 3.3e9).band_step_max_pct == Approx(0.3 / 3.0 * 100));
        CHECK(band_figures(BandTable(points_of(b), 0, 1, 2), 3.3e9).band_step_max_pct == Approx(0.4 / 3.4 * 100));
    }

    // A band below the one before at either end
    CHECK_THROWS_AS(band_figures(BandTable(points_of({{0, 0, 3.0e9}, {0, 1, 3.2e9}, {0, 2, 3.4e9},
                                                      {1, 0, 2.9e9}, {1, 1, 3.45e9}, {1, 2, 3.8e9}}),
                                           0, 1, 2),
                                 3.3e9),
                    Error);
    CHECK_THROWS_AS(band_figures(BandTable(points_of({{0, 0, 3.0e9}, {0, 1, 3.2e9}, {0, 2, 3.4e9},
                                                      {1, 0, 3.1e9}, {1, 1, 3.45e9}, {1, 2, 3.35e9}}),
                                           0, 1, 2),
                                 3.3e9),
                    Error);
}

TEST_CASE("vco bands with only the end codes", "[vco]")
{
    test::ScratchFolder folder;

    // Band 0 without its middle code, which sits at 0.25 and 0.5 of the fine range in bands 1 and 2
    auto points = points_of({{0, 0, 3.0e9}, {0, 2, 3.2e9},
                             {1, 0, 3.1e9}, {1, 1, 3.2e9}, {1, 2, 3.5e9},
                             {2, 0, 3.4e9}, {2, 1, 3.6e9}, {2, 2, 3.8e9}});
    BandTable table(points, 0, 1, 2);
    CHECK(table.has_ends(0));
    CHECK_FALSE(table.has_middle(0));
    CHECK_FALSE(table.complete(0));
    CHECK(table.complete(1));
    CHECK_THROWS_AS(table.frequency(0, 1), Error);
    CHECK(table.frequency(0, 2) == Approx(3.2e9));

    BandFigures figures = band_figures(table, 3.5e9);
    CHECK(figures.nearest_band == 2);
    CHECK(figures.middle_fraction_min == Approx(0.25));
    CHECK(figures.middle_fraction_max == Approx(0.5));
    CHECK(figures.fine_range_min_pct == Approx(0.2 / (3.0 + 0.375 * 0.2) * 100));
    CHECK(figures.band_step_max_pct == Approx(0.3 / 3.1 * 100));
    CHECK(figures.overlap_pct == Approx((3.5 - 3.4) / 3.5 * 100));

    // The middle codes must bracket the target where a band beside them lacks one
    CHECK(table.nearest_band(3.25e9) == 1);
    CHECK_THROWS_AS(table.nearest_band(3.15e9), Error);
    CHECK(table.nearest_band(3.65e9) == 2);

    // Saved and loaded again
    table.save(folder.path("ends.txt"));
    BandTable loaded = BandTable::load(folder.path("ends.txt"));
    CHECK(loaded.bands() == table.bands());
    CHECK_FALSE(loaded.has_middle(0));
    CHECK(loaded.frequency(0, 0) == Approx(3.0e9));

    // Middle codes with a band between them that lacks one
    BandTable hole(points_of({{0, 0, 3.0e9}, {0, 1, 3.1e9}, {0, 2, 3.2e9},
                              {1, 0, 3.1e9}, {1, 2, 3.5e9},
                              {2, 0, 3.4e9}, {2, 1, 3.6e9}, {2, 2, 3.8e9}}),
                   0, 1, 2);
    CHECK_THROWS_AS(hole.nearest_band(3.3e9), Error);

    // No band with the middle code, and a nearest band without its end codes
    BandTable bare(points_of({{0, 0, 3.0e9}, {0, 2, 3.2e9}, {1, 0, 3.1e9}, {1, 2, 3.5e9}}), 0, 1, 2);
    CHECK_THROWS_AS(bare.nearest_band(3.2e9), Error);
    CHECK_THROWS_AS(band_figures(bare, 3.2e9), Error);
    BandTable middle_alone(points_of({{0, 0, 3.0e9}, {0, 1, 3.1e9}, {0, 2, 3.2e9}, {1, 1, 3.3e9}}), 0, 1, 2);
    CHECK_THROWS_AS(band_figures(middle_alone, 3.3e9), Error);

    // The lowest and middle codes alone are an error
    CHECK_THROWS_AS(BandTable(points_of({{0, 0, 3.0e9}, {0, 1, 3.1e9}}), 0, 1, 2), Error);
}

TEST_CASE("vco least overlap in either order", "[vco]")
{
    // Least overlap first, then last, each listed upward and downward
    std::vector<std::vector<double>> first = {
        {0, 0, 3.0e9}, {0, 1, 3.1e9}, {0, 2, 3.2e9},
        {1, 0, 3.19e9}, {1, 1, 3.3e9}, {1, 2, 3.5e9},
        {2, 0, 3.4e9}, {2, 1, 3.6e9}, {2, 2, 3.8e9}};
    std::vector<std::vector<double>> last = {
        {0, 0, 3.0e9}, {0, 1, 3.1e9}, {0, 2, 3.3e9},
        {1, 0, 3.1e9}, {1, 1, 3.3e9}, {1, 2, 3.5e9},
        {2, 0, 3.48e9}, {2, 1, 3.6e9}, {2, 2, 3.8e9}};
    for (bool reversed : {false, true}) {
        auto a = first;
        auto b = last;
        if (reversed) {
            std::reverse(a.begin(), a.end());
            std::reverse(b.begin(), b.end());
        }
        BandFigures at_first = band_figures(BandTable(points_of(a), 0, 1, 2), 3.3e9);
        CHECK(at_first.overlap_band == 0);
        CHECK(at_first.overlap_pct == Approx(0.01 / 3.2 * 100));
        BandFigures at_last = band_figures(BandTable(points_of(b), 0, 1, 2), 3.3e9);
        CHECK(at_last.overlap_band == 1);
        CHECK(at_last.overlap_pct == Approx(0.02 / 3.5 * 100));
    }

    // A gap is a negative overlap
    std::vector<std::vector<double>> gap = {
        {0, 0, 3.0e9}, {0, 1, 3.1e9}, {0, 2, 3.2e9},
        {1, 0, 3.3e9}, {1, 1, 3.4e9}, {1, 2, 3.5e9}};
    CHECK(band_figures(BandTable(points_of(gap), 0, 1, 2), 3.2e9).overlap_pct == Approx(-0.1 / 3.2 * 100));
}

TEST_CASE("vco drift room with the band held", "[vco]")
{
    BandTable lock = BandTable::load(case_file("vco_table.txt"));

    // Held 2% slower
    std::vector<TablePoint> slower;
    for (int band : lock.bands())
        for (int fine : {0, 128, 255})
            slower.push_back({band, fine, lock.frequency(band, fine) * 0.98});
    BandTable hold(slower, 0, 128, 255);

    // Lock near the top of band 0, which no longer reaches the target
    DriftCase held = drift_case("cold to hot", lock, hold, 3.93e9);
    CHECK(held.band == 0);
    CHECK(held.lock_code == Approx(128 + 0.13 / 0.2 * 127));
    double top = 4.0e9 * 0.98;
    double middle_held = 3.8e9 * 0.98;
    CHECK(held.hold_code == Approx(128 + (3.93e9 - middle_held) / (top - middle_held) * 127));
    CHECK(held.room_codes == Approx(255 - held.hold_code));
    CHECK(held.room_codes < 0);
    CHECK(held.room_pct == Approx((top - 3.93e9) / 3.93e9 * 100));

    // Lock at 4.1 GHz in band 1 keeps room both ways
    DriftCase middle = drift_case("middle", lock, hold, 4.1e9);
    CHECK(middle.band == 1);
    CHECK(middle.lock_code == Approx(128));
    CHECK(middle.room_codes > 0);
    CHECK(middle.room_codes == Approx(255 - middle.hold_code));
}

TEST_CASE("vco bands with only the middle code choose a band", "[vco]")
{
    test::ScratchFolder folder;
    BandTable full = BandTable::load(case_file("vco_table.txt"));

    // Middle codes of every band, all three codes of band 1 only
    std::vector<TablePoint> points;
    for (int band : full.bands()) {
        points.push_back({band, 128, full.frequency(band, 128)});
        if (band == 1) {
            points.push_back({band, 0, full.frequency(band, 0)});
            points.push_back({band, 255, full.frequency(band, 255)});
        }
    }
    BandTable partial(points, 0, 128, 255);
    CHECK(partial.complete(1));
    CHECK_FALSE(partial.complete(0));
    CHECK(partial.nearest_band(4.1e9) == full.nearest_band(4.1e9));
    CHECK(partial.frequency(0, 128) == full.frequency(0, 128));
    CHECK_THROWS_AS(partial.frequency(0, 0), Error);
    CHECK_THROWS_AS(partial.fine_code_at(0, 3.9e9), Error);
    CHECK(partial.fine_code_at(1, 4.1e9) == Approx(full.fine_code_at(1, 4.1e9)));

    // The band figures need every code of every band
    CHECK_THROWS_AS(band_figures(partial, 4.1e9), Error);

    // Saved and loaded again
    partial.save(folder.path("partial.txt"));
    BandTable loaded = BandTable::load(folder.path("partial.txt"));
    CHECK(loaded.bands() == partial.bands());
    CHECK_FALSE(loaded.complete(0));
    CHECK(loaded.frequency(1, 255) == Approx(full.frequency(1, 255)));

    // A lock table of middle codes gives no lock code, and a hold band of middle code alone fails
    DriftCase held = drift_case("middle only", partial, full, 4.1e9);
    CHECK(held.band == 1);
    CHECK(held.hold_code == Approx(full.fine_code_at(1, 4.1e9)));
    DriftCase unmeasured = drift_case("lock middle only", partial, full, 3.9e9);
    CHECK(std::isnan(unmeasured.lock_code));
    CHECK_THROWS_AS(drift_case("hold middle only", full, partial, 3.9e9), Error);

    // A band with two of the three codes is still an error
    CHECK_THROWS_AS(BandTable(points_of({{0, 128, 3.8e9}, {0, 255, 4.0e9}}), 0, 128, 255), Error);
}

TEST_CASE("vco inputs that are missing or garbled fail", "[vco]")
{
    test::ScratchFolder folder;

    SECTION("missing files")
    {
        CHECK_THROWS_AS(read_steps(folder.path("absent.txt")), Error);
        CHECK_THROWS_AS(BandTable::load(folder.path("absent.txt")), Error);
    }
    SECTION("garbled steps")
    {
        CHECK_THROWS_AS(parse_steps("", "s"), Error);
        CHECK_THROWS_AS(parse_steps("0 1e-9 3\n", "s"), Error);
        CHECK_THROWS_AS(parse_steps("0 1e-9 x 0\n", "s"), Error);
        CHECK_THROWS_AS(parse_steps("0 1e-9 2.5 0\n", "s"), Error);
        CHECK_THROWS_AS(parse_steps("1e-9 0 2 0\n", "s"), Error);
        CHECK_THROWS_AS(parse_steps("0 2e-9 2 0\n1e-9 3e-9 3 0\n", "s"), Error);
    }
    SECTION("garbled tables")
    {
        CHECK_THROWS_AS(BandTable::parse("", "t"), Error);
        CHECK_THROWS_AS(BandTable::parse("0 0 3e9\n", "t"), Error);
        CHECK_THROWS_AS(BandTable::parse("fine_codes 0 128 255\n0 0 3e9\n0 128 3.1e9\n", "t"), Error);
        CHECK_THROWS_AS(BandTable::parse("fine_codes 0 128 255\n0 0 3e9\n0 128 3.1e9\n0 255 abc\n", "t"),
                        Error);
        CHECK_THROWS_AS(BandTable::parse("fine_codes 0 128 255\n0 0 3e9\n0 0 3e9\n0 128 3.1e9\n0 255 3.2e9\n",
                                         "t"),
                        Error);
        CHECK_THROWS_AS(BandTable::parse("fine_codes 0 128 255\n0 0 3e9\n0 64 3.1e9\n0 255 3.2e9\n", "t"),
                        Error);
        CHECK_THROWS_AS(BandTable::parse("fine_codes 0 128 255\n0 0 3e9\n0 128 -3.1e9\n0 255 3.2e9\n", "t"),
                        Error);
    }
    SECTION("table that misses the target or has a hole")
    {
        BandTable table = BandTable::load(case_file("vco_table.txt"));
        CHECK_THROWS_AS(band_figures(table, 3e9), Error);
        CHECK_THROWS_AS(band_figures(table, 5e9), Error);
        std::vector<std::vector<double>> hole = {
            {0, 0, 3.0e9}, {0, 1, 3.1e9}, {0, 2, 3.2e9},
            {2, 0, 3.1e9}, {2, 1, 3.2e9}, {2, 2, 3.3e9}};
        CHECK_THROWS_AS(band_figures(BandTable(points_of(hole), 0, 1, 2), 3.15e9), Error);
    }
    SECTION("band held is missing")
    {
        BandTable lock = BandTable::load(case_file("vco_table.txt"));
        BandTable hold(points_of({{2, 0, 4.2e9}, {2, 128, 4.3e9}, {2, 255, 4.4e9},
                                  {3, 0, 4.4e9}, {3, 128, 4.5e9}, {3, 255, 4.6e9}}),
                       0, 128, 255);
        CHECK_THROWS_AS(drift_case("x", lock, hold, 4.0e9), Error);
    }
}
