// Waveform reader tests
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/wave.hpp"
#include "support.hpp"

#include <catch2/catch_all.hpp>

using namespace meas;
using Catch::Approx;

namespace {

const char* good_table =
    " time            v(a)            v(b)            i(v1)\n"
    " 0.00000000e+00  0.00000000e+00  1.00000000e-01 -1.00000000e-03\n"
    " 1.00000000e-09  2.00000000e-01  1.00000000e-01 -2.00000000e-03\n"
    " 3.00000000e-09  6.00000000e-01  3.00000000e-01 -2.00000000e-03\n";

}  // namespace

TEST_CASE("wave reads named columns and interpolates", "[wave]")
{
    test::ScratchFolder folder;
    Wave wave = Wave::load(folder.file("good.txt", good_table));

    REQUIRE(wave.names().size() == 4);
    CHECK(wave.has("V(A)"));
    Trace a = wave.trace("v(a)");
    CHECK(a.at(0.5e-9) == Approx(0.1));
    CHECK(a.at(2e-9) == Approx(0.4));
    CHECK(a.at(3e-9) == Approx(0.6));
    CHECK_THROWS_AS(a.at(3.1e-9), Error);
}

TEST_CASE("wave difference keeps its sign", "[wave]")
{
    Wave wave = Wave::parse(good_table, "table");
    Trace difference = wave.difference("v(a)", "v(b)");
    CHECK(difference.at(0) == Approx(-0.1));
    CHECK(difference.at(3e-9) == Approx(0.3));
}

TEST_CASE("wave rejects missing and garbled input", "[wave]")
{
    test::ScratchFolder folder;

    SECTION("missing file")
    {
        CHECK_THROWS_AS(Wave::load(folder.path("absent.txt")), Error);
    }
    SECTION("empty file")
    {
        CHECK_THROWS_AS(Wave::load(folder.file("empty.txt", "")), Error);
        CHECK_THROWS_AS(Wave::load(folder.file("blank.txt", "\n  \n")), Error);
    }
    SECTION("header without rows")
    {
        CHECK_THROWS_AS(Wave::parse(" time v(a)\n", "t"), Error);
    }
    SECTION("header without time")
    {
        CHECK_THROWS_AS(Wave::parse(" v(a) v(b)\n 0 1\n 1 2\n", "t"), Error);
    }
    SECTION("header of numbers")
    {
        CHECK_THROWS_AS(Wave::parse(" time 1.0\n 0 1\n 1 2\n", "t"), Error);
    }
    SECTION("missing column")
    {
        Wave wave = Wave::parse(good_table, "t");
        CHECK_THROWS_WITH(wave.trace("v(c)"), Catch::Matchers::ContainsSubstring("no column named 'v(c)'"));
        CHECK_THROWS_AS(wave.difference("v(a)", "v(c)"), Error);
    }
    SECTION("non-numeric cell")
    {
        CHECK_THROWS_WITH(Wave::parse(" time v(a)\n 0 0\n 1e-9 0.1x\n", "t"),
                          Catch::Matchers::ContainsSubstring("line 3"));
        CHECK_THROWS_AS(Wave::parse(" time v(a)\n 0 0\n 1e-9 nan\n", "t"), Error);
    }
    SECTION("short row")
    {
        CHECK_THROWS_WITH(Wave::parse(" time v(a) v(b)\n 0 0 0\n 1e-9 0.1\n", "t"),
                          Catch::Matchers::ContainsSubstring("short row"));
    }
    SECTION("long row")
    {
        CHECK_THROWS_AS(Wave::parse(" time v(a)\n 0 0\n 1e-9 0.1 0.2\n", "t"), Error);
    }
    SECTION("time going backwards")
    {
        CHECK_THROWS_AS(Wave::parse(" time v(a)\n 0 0\n 2e-9 0.1\n 1e-9 0.2\n", "t"), Error);
    }
}

TEST_CASE("rising crossings skip falling edges and keep to the window", "[wave]")
{
    Trace clock{"clk", {0, 10e-12, 30e-12, 100e-12, 107e-12, 200e-12, 210e-12},
                {0, 0, 0.7, 0.7, 0, 0, 0.7}};

    auto edges = rising_crossings(clock, 0.35, 0, 1);
    REQUIRE(edges.size() == 2);
    CHECK(edges[0] == Approx(20e-12));
    CHECK(edges[1] == Approx(205e-12));

    auto late = rising_crossings(clock, 0.35, 21e-12, 1);
    REQUIRE(late.size() == 1);
    CHECK(late[0] == Approx(205e-12));
}

TEST_CASE("window statistics weight non-uniform steps", "[wave]")
{
    Trace trace{"x", {0, 1, 3}, {0, 2, 2}};

    WindowStats whole = window_stats(trace, 0, 3);
    CHECK(whole.mean == Approx(5.0 / 3.0));
    CHECK(whole.min == Approx(0));
    CHECK(whole.max == Approx(2));

    WindowStats part = window_stats(trace, 0.5, 2);
    CHECK(part.mean == Approx(2.75 / 1.5));
    CHECK(part.min == Approx(1));

    CHECK_THROWS_AS(window_stats(trace, 2, 1), Error);
    CHECK_THROWS_AS(window_stats(trace, 0, 4), Error);
}

TEST_CASE("options reject unknown, repeated and malformed values", "[options]")
{
    const char* good[] = {"tool", "--wave", "a.txt", "--from", "1e-9"};
    Options options(5, good, {"wave", "from", "to"});
    CHECK(options.text("wave") == "a.txt");
    CHECK(options.number("from") == Approx(1e-9));
    CHECK(options.number("to", 2.0) == Approx(2.0));
    CHECK_THROWS_AS(options.number("to"), Error);

    const char* unknown[] = {"tool", "--color", "red"};
    CHECK_THROWS_AS(Options(3, unknown, {"wave"}), Error);
    const char* dangling[] = {"tool", "--wave"};
    CHECK_THROWS_AS(Options(2, dangling, {"wave"}), Error);
    const char* twice[] = {"tool", "--wave", "a", "--wave", "b"};
    CHECK_THROWS_AS(Options(5, twice, {"wave"}), Error);

    const char* garbled[] = {"tool", "--from", "1e-9s"};
    Options bad(3, garbled, {"from"});
    CHECK_THROWS_AS(bad.number("from"), Error);
}
