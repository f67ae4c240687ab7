// Demux bit check tests
#include "../lib/bitcheck.hpp"
#include "../lib/error.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace meas;
using Catch::Approx;

namespace {

constexpr double word_period = 1e-9;
constexpr double high = 0.7;

// Words carry received bits from a sent offset, edges high on dout8 and dout12
struct DemuxBench {
    std::vector<int> sent;
    std::size_t start;
    std::size_t words;

    int data(std::size_t word, std::size_t line) const
    {
        std::size_t position = line < 4 ? 2 * line : 2 * (line - 4) + 1;
        return sent[start + 8 * word + position];
    }

    Wave wave(std::size_t flip_word = 1000, std::size_t flip_line = 0) const
    {
        std::vector<std::string> names{"time", "v(clk1g)"};
        for (const auto& name : bus_columns("v(dout"))
            names.push_back(name);
        std::vector<std::vector<double>> columns(names.size());

        // Step alternately by 7 and 13 ps
        double t = 0;
        for (int row = 0; t < words * word_period; ++row) {
            double phase = std::fmod(t, word_period);
            double clock = phase < 0.1e-9   ? 0
                           : phase < 0.12e-9 ? high * (phase - 0.1e-9) / 20e-12
                           : phase < 0.6e-9  ? high
                           : phase < 0.62e-9 ? high * (0.62e-9 - phase) / 20e-12
                                             : 0;
            columns[0].push_back(t);
            columns[1].push_back(clock);
            long current = static_cast<long>(std::floor((t - 0.2e-9) / word_period));
            for (std::size_t line = 0; line < word_width; ++line) {
                int bit = 0;
                if (current >= 0) {
                    std::size_t word = static_cast<std::size_t>(current);
                    bit = line < 8 ? data(word, line) : (line == 8 || line == 12);
                    if (word == flip_word && line == flip_line)
                        bit = !bit;
                }
                columns[2 + line].push_back(high * bit);
            }
            t += row % 2 ? 13e-12 : 7e-12;
        }
        return Wave::from_columns(names, columns);
    }
};

}  // namespace

TEST_CASE("data stream interleaves even and odd bits in time order", "[bit_check]")
{
    Word word{0, {}};
    word.bits[4] = 1;
    CHECK(data_stream({word}) == std::vector<int>{0, 1, 0, 0, 0, 0, 0, 0});
    word.bits[4] = 0;
    word.bits[1] = 1;
    CHECK(data_stream({word}) == std::vector<int>{0, 0, 1, 0, 0, 0, 0, 0});
    word.bits[1] = 0;
    word.bits[7] = 1;
    word.bits[12] = 1;
    CHECK(data_stream({word}) == std::vector<int>{0, 0, 0, 0, 0, 0, 0, 1});
    CHECK(edge_stream({word}) == std::vector<int>{0, 1, 0, 0, 0, 0, 0, 0});
}

TEST_CASE("bus prefix expands to sixteen columns", "[bit_check]")
{
    auto columns = bus_columns("v(xdut.dout");
    REQUIRE(columns.size() == 16);
    CHECK(columns[0] == "v(xdut.dout0)");
    CHECK(columns[15] == "v(xdut.dout15)");
}

TEST_CASE("bit check finds a known offset with no errors", "[bit_check]")
{
    DemuxBench bench{prbs_bits(pattern_by_name("prbs7"), 1, 400), 40, 20};
    Wave wave = bench.wave();
    auto words = sample_words(wave, "v(clk1g)", bus_columns("v(dout"), WordSampling{});
    REQUIRE(words.size() == 20);

    CheckResult result = check_words(words, bench.sent, pattern_by_name("prbs7"));
    CHECK(result.errors == 0);
    CHECK(result.bits == 160);
    CHECK(result.offset == 40);
    CHECK(result.edge_ones_fraction == Approx(0.25));
}

TEST_CASE("bit check counts a single flipped bit once", "[bit_check]")
{
    DemuxBench bench{prbs_bits(pattern_by_name("prbs7"), 1, 400), 40, 20};
    Wave wave = bench.wave(3, 5);
    auto words = sample_words(wave, "v(clk1g)", bus_columns("v(dout"), WordSampling{});

    CheckResult result = check_words(words, bench.sent, pattern_by_name("prbs7"));
    CHECK(result.errors == 1);
    CHECK(result.offset == 40);
}

TEST_CASE("bit check compares only words sampled from the start time", "[bit_check]")
{
    DemuxBench bench{prbs_bits(pattern_by_name("prbs7"), 1, 400), 40, 20};
    Wave wave = bench.wave(2, 0);
    WordSampling sampling;
    sampling.from = 5e-9;
    auto words = sample_words(wave, "v(clk1g)", bus_columns("v(dout"), sampling);
    REQUIRE(words.size() == 15);

    CheckResult result = check_words(words, bench.sent, pattern_by_name("prbs7"));
    CHECK(result.errors == 0);
    CHECK(result.bits == 120);
    CHECK(result.offset == 80);
}

TEST_CASE("inverted data is reported as errors", "[bit_check]")
{
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 400);
    std::vector<Word> words;
    for (std::size_t w = 0; w < 16; ++w) {
        Word word{static_cast<double>(w), {}};
        for (std::size_t i = 0; i < 4; ++i) {
            word.bits[i] = !sent[10 + 8 * w + 2 * i];
            word.bits[4 + i] = !sent[10 + 8 * w + 2 * i + 1];
        }
        words.push_back(word);
    }
    CHECK(check_words(words, sent, pattern_by_name("prbs7")).errors > 20);
}

TEST_CASE("bit check rejects short runs and wrong patterns", "[bit_check]")
{
    DemuxBench bench{prbs_bits(pattern_by_name("prbs7"), 1, 400), 40, 7};
    Wave wave = bench.wave();
    auto words = sample_words(wave, "v(clk1g)", bus_columns("v(dout"), WordSampling{});
    CHECK_THROWS_AS(check_words(words, bench.sent, pattern_by_name("prbs7")), Error);

    CHECK_THROWS_AS(sample_words(wave, "v(clk500)", bus_columns("v(dout"), WordSampling{}), Error);
    CHECK_THROWS_AS(sample_words(wave, "v(clk1g)", {"v(dout0)"}, WordSampling{}), Error);

    DemuxBench longer{prbs_bits(pattern_by_name("prbs31"), 1, 400), 40, 20};
    auto long_words = sample_words(longer.wave(), "v(clk1g)", bus_columns("v(dout"), WordSampling{});
    CHECK_THROWS_AS(check_words(long_words, longer.sent, pattern_by_name("prbs7")), Error);
}
