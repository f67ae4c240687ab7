// Ladder tests
#include "../lib/error.hpp"
#include "../lib/ladder.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>
#include <sstream>

using namespace meas::ladder;
using Catch::Approx;

namespace {

Section parse(const std::string& text, const std::string& name = "cell")
{
    std::istringstream in(text);
    return read_section(in, "test deck", name);
}

// 50 ohm, 5 ps lossless section
const std::string lossless = ".subckt cell a b\nL1 a b 250p\nC1 b 0 100f\n.ends\n";

}  // namespace

TEST_CASE("spice values with suffixes", "[ladder]")
{
    CHECK(spice_value("209.4p") == Approx(209.4e-12));
    CHECK(spice_value("23.65k") == Approx(23.65e3));
    CHECK(spice_value("1MEG") == Approx(1e6));
    CHECK(spice_value("2m") == Approx(2e-3));
    CHECK(spice_value("0.05") == Approx(0.05));
    CHECK_THROWS_AS(spice_value("12x"), meas::Error);
    CHECK_THROWS_AS(spice_value("p"), meas::Error);
    CHECK_THROWS_AS(spice_value(""), meas::Error);
}

TEST_CASE("section ABCD of a series R and a shunt C", "[ladder]")
{
    // Series 10 ohm, then 1 pF to ground at the output
    Section section = parse("* title\n.subckt other x y\nR9 x y 1\n.ends\n"
                            ".subckt cell a b\nR1 a m 4\nR2 m b 6\nC1 b 0 1p\n.ends\n");
    const double f = 1e9;
    Complex z(10, 0);
    Complex y(0, 2 * M_PI * f * 1e-12);
    Abcd m = section_abcd(section, f);
    CHECK(std::abs(m.a - (1.0 + z * y)) < 1e-12);
    CHECK(std::abs(m.b - z) < 1e-9);
    CHECK(std::abs(m.c - y) < 1e-15);
    CHECK(std::abs(m.d - 1.0) < 1e-12);

    // Turned round, the shunt C sits at the input
    Section reversed = parse(".subckt cell b a\nR1 a m 4\nR2 m b 6\nC1 b 0 1p\n.ends\n");
    Abcd r = section_abcd(reversed, f);
    CHECK(std::abs(r.a - 1.0) < 1e-12);
    CHECK(std::abs(r.d - (1.0 + z * y)) < 1e-12);
}

TEST_CASE("matched lossless line and ladder", "[ladder]")
{
    Section section = parse(lossless);
    const double f = 4e9;
    const double omega = 2 * M_PI * f;
    Abcd one = section_abcd(section, f);

    // The line is matched, so only its 5 ps a section of delay remains
    Complex line = s21(distributed_line(one, 10), 50);
    CHECK(std::abs(line) == Approx(1).epsilon(1e-9));
    CHECK(std::arg(line) == Approx(std::remainder(-10 * omega * 5e-12, 2 * M_PI)).margin(1e-9));

    // One L-section between 50 ohm ends, by hand
    Complex a = 1.0 - omega * omega * 250e-12 * 100e-15;
    Complex hand = 2.0 / (a + Complex(0, omega * 250e-12) / 50.0 + Complex(0, omega * 100e-15) * 50.0 + 1.0);
    CHECK(std::abs(s21(power(one, 1), 50) - hand) < 1e-12);

    // Cascading matches repeated products
    Abcd two = power(one, 2);
    Abcd three = power(one, 3);
    Complex a3 = two.a * one.a + two.b * one.c;
    CHECK(std::abs(three.a - a3) < 1e-12);
    CHECK_THROWS_AS(power(one, 0), meas::Error);
}

TEST_CASE("ladder departs from the line as frequency rises", "[ladder]")
{
    Section section = parse(lossless);
    Deviation low = deviation(section, 40, 50, 1e9);
    Deviation high = deviation(section, 40, 50, 20e9);
    CHECK(std::fabs(low.error_db) < 0.01);
    CHECK(std::fabs(low.error_deg) < 0.5);
    CHECK(std::fabs(high.error_deg) > 5 * std::fabs(low.error_deg));
    CHECK(low.ladder_loss_db == Approx(-low.error_db).margin(1e-9));
}

TEST_CASE("section reader rejects what it cannot use", "[ladder]")
{
    CHECK_THROWS_AS(parse(lossless, "missing"), meas::Error);
    CHECK_THROWS_AS(parse(".subckt cell a b\nL1 a b 250p\n"), meas::Error);
    CHECK_THROWS_AS(parse(".subckt cell a b\nX1 a b other\n.ends\n"), meas::Error);
    CHECK_THROWS_AS(parse(".subckt cell a b\nL1 a b 250q\n.ends\n"), meas::Error);
    CHECK_THROWS_AS(parse(".subckt cell a b\nL1 a b -250p\n.ends\n"), meas::Error);
    CHECK_THROWS_AS(parse(".subckt cell a b c\nL1 a b 250p\n.ends\n"), meas::Error);
    CHECK_THROWS_AS(parse(".subckt cell a b\n.ends\n"), meas::Error);
    CHECK_THROWS_AS(load_section("no_such_deck.sp", "cell"), meas::Error);

    // A node tied to nothing else cannot be solved
    CHECK_THROWS_AS(section_abcd(parse(".subckt cell a b\nL1 a b 250p\nC1 m m 1f\n.ends\n"), 1e9), meas::Error);
}
