// PRBS and source tests
#include "../lib/error.hpp"
#include "../lib/prbs.hpp"
#include "../lib/wave.hpp"
#include "support.hpp"

#include <catch2/catch_all.hpp>

#include <sstream>

using namespace meas;
using Catch::Approx;

TEST_CASE("prbs7 starts with the hand-computed bits for seed 1", "[prbs]")
{
    // Feedback is state bit 6 xor bit 5 (x^7 + x^6 + 1), shifted in and sent.
    // From 0000001 the one reaches bit 5 after five zeros, then
    //   0100000 -> 1, 1000001 -> 1, 0000011 -> 0, 0000110 -> 0, 0001100 -> 0,
    //   0011000 -> 0, 0110000 -> 1, 1100001 -> 0, 1000010 -> 1, 0000101 -> 0,
    //   0001010 -> 0
    const std::vector<int> expected{0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0};
    CHECK(prbs_bits(pattern_by_name("prbs7"), 1, 16) == expected);
}

TEST_CASE("prbs7 has period 127 with 64 ones", "[prbs]")
{
    Pattern pattern = pattern_by_name("prbs7");
    REQUIRE(pattern.period() == 127);
    auto bits = prbs_bits(pattern, 1, 254);

    for (std::size_t i = 0; i < 127; ++i)
        REQUIRE(bits[i] == bits[i + 127]);
    for (std::size_t shift = 1; shift < 127; ++shift) {
        bool differs = false;
        for (std::size_t i = 0; i < 127 && !differs; ++i)
            differs = bits[i] != bits[i + shift];
        REQUIRE(differs);
    }
    int ones = 0;
    for (std::size_t i = 0; i < 127; ++i)
        ones += bits[i];
    CHECK(ones == 64);
}

TEST_CASE("prbs taps follow their polynomials", "[prbs]")
{
    auto short_bits = prbs_bits(pattern_by_name("prbs7"), 0x35, 300);
    for (std::size_t n = 7; n < short_bits.size(); ++n)
        REQUIRE(short_bits[n] == (short_bits[n - 7] ^ short_bits[n - 6]));

    auto long_bits = prbs_bits(pattern_by_name("prbs31"), 1, 400);
    for (std::size_t n = 0; n < 27; ++n)
        REQUIRE(long_bits[n] == 0);
    CHECK(long_bits[27] == 1);
    for (std::size_t n = 31; n < long_bits.size(); ++n)
        REQUIRE(long_bits[n] == (long_bits[n - 31] ^ long_bits[n - 28]));
}

TEST_CASE("prbs rejects bad names and seeds", "[prbs]")
{
    CHECK_THROWS_AS(pattern_by_name("prbs15"), Error);
    CHECK_THROWS_AS(prbs_bits(pattern_by_name("prbs7"), 0, 8), Error);
    CHECK_THROWS_AS(prbs_bits(pattern_by_name("prbs7"), 128, 8), Error);
}

TEST_CASE("pwl source has the requested edge, swing and polarity", "[prbs]")
{
    PwlSettings settings;
    const std::vector<int> bits{0, 1, 1, 0, 1};
    Trace positive{"p", {}, {}};
    Trace negative{"n", {}, {}};
    for (const auto& point : pwl_points(bits, settings, 0)) {
        positive.time.push_back(point.time);
        positive.value.push_back(point.value);
    }
    for (const auto& point : pwl_points(bits, settings, 1)) {
        negative.time.push_back(point.time);
        negative.value.push_back(point.value);
    }
    auto center = [&](int bit) { return settings.delay + (bit + 0.5) / settings.rate; };

    // Check levels
    CHECK(positive.at(0.5e-9) == Approx(0).margin(1e-12));
    CHECK(negative.at(0.5e-9) == Approx(0).margin(1e-12));
    CHECK(positive.at(center(1)) == Approx(0.4));
    CHECK(negative.at(center(1)) == Approx(-0.4));
    CHECK(positive.at(center(3)) - negative.at(center(3)) == Approx(-0.8));

    // Check the 20 to 80 percent time of the rising edge into bit 1
    Trace differential{"d", positive.time, {}};
    for (std::size_t i = 0; i < positive.time.size(); ++i)
        differential.value.push_back(positive.value[i] - negative.at(positive.time[i]));
    double low = rising_crossings(differential, -0.8 + 0.2 * 1.6, 1.1e-9, 1.2e-9).at(0);
    double high = rising_crossings(differential, -0.8 + 0.8 * 1.6, 1.1e-9, 1.2e-9).at(0);
    CHECK(high - low == Approx(25e-12).epsilon(1e-6));

    // Check the source holds still before the delay
    CHECK(positive.at(settings.delay) == Approx(0).margin(1e-12));
}

TEST_CASE("pwl deck keeps its lines short and continued", "[prbs]")
{
    PwlSettings settings;
    auto bits = prbs_bits(pattern_by_name("prbs7"), 1, 127);
    std::ostringstream deck;
    write_pwl(deck, bits, settings);

    std::istringstream lines(deck.str());
    std::string line;
    int sources = 0;
    while (std::getline(lines, line)) {
        REQUIRE(line.size() < 200);
        if (line.rfind("vtx_", 0) == 0)
            ++sources;
        else
            REQUIRE(line.rfind("+", 0) == 0);
    }
    CHECK(sources == 2);
    CHECK(deck.str().find("vtx_p tx_p 0 PWL(") != std::string::npos);
    CHECK(deck.str().find("vtx_n tx_n 0 PWL(") != std::string::npos);
}

TEST_CASE("pwl rejects an edge longer than a bit", "[prbs]")
{
    PwlSettings settings;
    settings.edge = 80e-12;
    CHECK_THROWS_AS(pwl_points({0, 1}, settings, 0), Error);
}

TEST_CASE("bits file round trip and bad files", "[prbs]")
{
    test::ScratchFolder folder;
    const std::vector<int> bits{1, 0, 0, 1, 1};
    write_bits(folder.path("sent.txt"), bits);
    CHECK(read_bits(folder.path("sent.txt")) == bits);

    CHECK_THROWS_AS(read_bits(folder.path("absent.txt")), Error);
    CHECK_THROWS_AS(read_bits(folder.file("empty.txt", "")), Error);
    CHECK_THROWS_WITH(read_bits(folder.file("garbled.txt", "1\n0\n2\n")),
                      Catch::Matchers::ContainsSubstring("line 3"));
    CHECK_THROWS_AS(read_bits(folder.file("pair.txt", "1 0\n")), Error);
}
