// Demux stream check tests
#include "../lib/error.hpp"
#include "../lib/stream_check.hpp"
#include "support.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>

using namespace meas;

namespace {

constexpr double word_period = 1e-9;
constexpr double high = 0.7;
const Pattern prbs7{"prbs7", 7, 6};

// Five PRBS7 streams from different seeds, four bits a word and one on the error line
struct StreamBench {
    std::size_t words = 24;
    std::vector<std::vector<int>> streams;
    bool reversed_even = false;
    bool no_error_line = false;

    // The error stream opens 1001100 1010101, as the bench's generators do
    StreamBench()
    {
        const std::uint64_t seeds[] = {0x7f, 0x4c, 0x01, 0x55};
        for (std::size_t s = 0; s < 4; ++s)
            streams.push_back(prbs_bits(prbs7, seeds[s], 4 * words));
        std::vector<int> error{1, 0, 0, 1, 1, 0, 0};
        while (error.size() < words)
            error.push_back(error[error.size() - 6] ^ error[error.size() - 7]);
        streams.push_back(error);
    }

    int line(std::size_t word, std::size_t column) const
    {
        if (column == 16)
            return streams[4][word];
        std::size_t stream = column / 4;
        std::size_t position = column % 4;
        if (reversed_even && stream == 0)
            position = 3 - position;
        return streams[stream][4 * word + position];
    }

    // The outputs change 20 ps after each clk1g edge at 0.1 ns into the word
    Wave wave() const
    {
        std::vector<std::string> names{"time", "v(clk1g)"};
        for (const auto& name : bus_columns("v(dout"))
            names.push_back(name);
        if (!no_error_line)
            names.push_back("v(errq)");
        std::vector<std::vector<double>> columns(names.size());
        for (double t = 0; t < (words + 0.5) * word_period; t += 5e-12) {
            double phase = std::fmod(t, word_period);
            columns[0].push_back(t);
            columns[1].push_back(phase < 0.1e-9 || phase > 0.6e-9 ? 0 : high);
            std::size_t word = static_cast<std::size_t>(std::floor((t - 0.12e-9) / word_period));
            bool valid = t >= 0.12e-9 && word < words;
            for (std::size_t c = 2; c < names.size(); ++c)
                columns[c].push_back(valid && line(word, c - 2) ? high : 0);
        }
        return Wave::from_columns(names, columns);
    }
};

std::vector<StreamCheck> check_wave(const Wave& wave, std::size_t skip)
{
    WordSampling sampling;
    auto words = sample_words(wave, "v(clk1g)", bus_columns("v(dout"), sampling);
    auto error_bits = sample_line(wave, "v(errq)", words, sampling.threshold);
    return check_streams(demux_streams(words, error_bits, skip), prbs7);
}

std::size_t total_errors(const std::vector<StreamCheck>& checks)
{
    std::size_t errors = 0;
    for (const auto& check : checks)
        errors += check.errors;
    return errors;
}

// PRBS7 from the all-ones state: isolated zero at bit 26, isolated ones at 13, 25, 27 and 37
const std::vector<int> known{1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1,
                             1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 0, 0};

}  // namespace

TEST_CASE("stream check gives the known answer of a PRBS7 stream", "[stream_check]")
{
    StreamCheck check = check_stream(known, prbs7, "known");
    CHECK(check.bits == 33);
    CHECK(check.errors == 0);
    CHECK(check.isolated_zeros == 1);
    CHECK(check.isolated_ones == 4);

    // Feedback taps of x^7 + x + 1 disagree with the stream
    StreamCheck wrong_tap = check_stream(known, Pattern{"other", 7, 1}, "known");
    CHECK(wrong_tap.errors > 0);
}

TEST_CASE("stream check rebuilds five clean streams from the words", "[stream_check]")
{
    StreamBench bench;
    auto checks = check_wave(bench.wave(), 2);
    REQUIRE(checks.size() == 5);
    for (std::size_t s = 0; s < 4; ++s) {
        CHECK(checks[s].bits == 4 * (bench.words - 2) - 7);
        CHECK(checks[s].errors == 0);
    }
    CHECK(checks[4].bits == bench.words - 2 - 7);
    CHECK(checks[4].errors == 0);
    CHECK(checks[4].isolated_zeros >= 2);
    CHECK(checks[4].isolated_ones >= 2);
    CHECK(short_streams(checks, 2).empty());
}

TEST_CASE("stream check sees a reversed bit order in a word", "[stream_check]")
{
    StreamBench bench;
    bench.reversed_even = true;
    auto checks = check_wave(bench.wave(), 0);
    CHECK(checks[0].errors > 0);
    CHECK(total_errors(checks) == checks[0].errors);
}

TEST_CASE("stream check finds an error planted in each stream, either way", "[stream_check]")
{
    for (std::size_t stream = 0; stream < 5; ++stream)
        for (int lost : {0, 1}) {
            StreamBench bench;
            auto& bits = bench.streams[stream];

            // Overwrite the first isolated bit of the lost value after the history
            std::size_t first = stream < 4 ? 4 * 2 + 7 : 7;
            std::size_t at = first;
            while (!(bits[at] == lost && bits[at - 1] != lost && bits[at + 1] != lost))
                ++at;
            REQUIRE(at + 1 < bits.size());
            bits[at] = 1 - lost;

            auto checks = check_wave(bench.wave(), stream < 4 ? 2 : 0);
            INFO("stream " << stream << ", lost " << lost << " at bit " << at);
            CHECK(checks[stream].errors >= 1);
            CHECK(total_errors(checks) == checks[stream].errors);
        }
}

TEST_CASE("stream check fails a stuck stream on its isolated bits", "[stream_check]")
{
    StreamBench bench;
    std::fill(bench.streams[1].begin(), bench.streams[1].end(), 0);
    auto checks = check_wave(bench.wave(), 2);
    CHECK(checks[1].errors == 0);
    auto names = short_streams(checks, 1);
    REQUIRE(names.size() == 1);
    CHECK(names[0] == "odd");
}

TEST_CASE("stream check rejects missing or garbled input", "[stream_check]")
{
    StreamBench bench;
    bench.no_error_line = true;
    CHECK_THROWS_AS(check_wave(bench.wave(), 2), Error);

    StreamBench full;
    Wave wave = full.wave();
    CHECK_THROWS_AS(check_wave(wave, full.words), Error);
    CHECK_THROWS_AS(check_stream({1, 0, 1, 1, 0, 1, 0, 1}, prbs7, "short"), Error);
    CHECK_THROWS_AS(check_stream({1, 0, 1, 1, 0, 1, 0, 2, 1, 0}, prbs7, "garbled"), Error);
    WordSampling sampling;
    auto words = sample_words(wave, "v(clk1g)", bus_columns("v(dout"), sampling);
    CHECK_THROWS_AS(demux_streams(words, std::vector<int>(words.size() - 1, 1), 0), Error);
    CHECK_THROWS_AS(sample_words(wave, "v(clk1g)", bus_columns("v(q"), sampling), Error);

    meas::test::ScratchFolder folder;
    std::string garbled = folder.file("garbled.txt", "time v(clk1g) v(dout0)\n0 0 0\n1e-12 0.7\n");
    CHECK_THROWS_AS(Wave::load(garbled), Error);
}

TEST_CASE("seeded check gives the known answer from the first bit", "[stream_check]")
{
    // 1010101 opens with four isolated bits and goes on 1111111
    std::vector<int> bits{1, 0, 1, 0, 1, 0, 1, 1, 1, 1};
    StreamCheck check = check_seeded_stream(bits, prbs7, parse_seed("1010101", prbs7), "error");
    CHECK(check.bits == 10);
    CHECK(check.errors == 0);
    CHECK(check.isolated_zeros == 3);
    CHECK(check.isolated_ones == 2);

    // Six bits are enough for two of each
    std::vector<int> six(bits.begin(), bits.begin() + 6);
    StreamCheck short_check = check_seeded_stream(six, prbs7, parse_seed("1010101", prbs7), "error");
    CHECK(short_check.errors == 0);
    CHECK(short_check.isolated_zeros == 2);
    CHECK(short_check.isolated_ones == 2);

    // The stream of the known answer above, from its own first seven bits
    StreamCheck known_check = check_seeded_stream(known, prbs7, parse_seed("1111111", prbs7), "known");
    CHECK(known_check.bits == known.size());
    CHECK(known_check.errors == 0);
    CHECK(known_check.isolated_zeros == 1);
    CHECK(known_check.isolated_ones == 4);
}

TEST_CASE("seeded check counts a flipped bit once and a late stream often", "[stream_check]")
{
    std::vector<int> seed = parse_seed("1001100", prbs7);
    std::vector<int> bits(seed);
    while (bits.size() < 20)
        bits.push_back(bits[bits.size() - 6] ^ bits[bits.size() - 7]);

    // A bit of the seed and a bit after it, each way
    for (std::size_t at : {std::size_t{2}, std::size_t{11}}) {
        std::vector<int> flipped(bits);
        flipped[at] = 1 - flipped[at];
        INFO("flipped bit " << at);
        CHECK(check_seeded_stream(flipped, prbs7, seed, "error").errors == 1);
    }

    // One word late or early passes the self-synchronising check but not this one
    std::vector<int> late{bits[6] ^ bits[0]};
    late.insert(late.end(), bits.begin(), bits.end() - 1);
    std::vector<int> early(bits.begin() + 1, bits.end());
    CHECK(check_stream(late, prbs7, "late").errors == 0);
    CHECK(check_seeded_stream(late, prbs7, seed, "late").errors >= 4);
    CHECK(check_seeded_stream(early, prbs7, seed, "early").errors >= 4);
}

TEST_CASE("seeded check takes only the error stream in a demux check", "[stream_check]")
{
    StreamBench bench;
    WordSampling sampling;
    Wave wave = bench.wave();
    auto words = sample_words(wave, "v(clk1g)", bus_columns("v(dout"), sampling);
    auto error_bits = sample_line(wave, "v(errq)", words, sampling.threshold);
    auto checks = check_streams(demux_streams(words, error_bits, 0), prbs7, parse_seed("1001100", prbs7));
    REQUIRE(checks.size() == 5);
    CHECK(checks[0].bits == 4 * bench.words - 7);
    CHECK(checks[4].bits == bench.words);
    CHECK(total_errors(checks) == 0);

    // The self-synchronising error stream needs nine bits, the seeded one three
    auto few = demux_streams(std::vector<Word>(words.begin(), words.begin() + 6),
                             std::vector<int>(error_bits.begin(), error_bits.begin() + 6), 0);
    CHECK_THROWS_AS(check_streams(few, prbs7), Error);
    auto seeded = check_streams(few, prbs7, parse_seed("1001100", prbs7));
    CHECK(seeded[4].bits == 6);
    CHECK(seeded[4].errors == 0);
}

TEST_CASE("seeded check rejects a garbled seed or stream", "[stream_check]")
{
    CHECK_THROWS_AS(parse_seed("101010", prbs7), Error);
    CHECK_THROWS_AS(parse_seed("10101010", prbs7), Error);
    CHECK_THROWS_AS(parse_seed("1010x01", prbs7), Error);
    CHECK_THROWS_AS(parse_seed("0000000", prbs7), Error);
    CHECK_THROWS_AS(parse_seed("", prbs7), Error);
    std::vector<int> seed = parse_seed("1010101", prbs7);
    CHECK_THROWS_AS(check_seeded_stream({1, 0}, prbs7, seed, "short"), Error);
    CHECK_THROWS_AS(check_seeded_stream({1, 0, 2, 0}, prbs7, seed, "garbled"), Error);
    CHECK_THROWS_AS(check_seeded_stream({1, 0, 1, 0}, prbs7, {1, 0, 1}, "seed"), Error);
}
