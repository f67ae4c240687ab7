// Self-synchronising PRBS check of the demux streams
#include "stream_check.hpp"

#include "error.hpp"

#include <algorithm>

namespace meas {

std::vector<int> sample_line(const Wave& wave, const std::string& column, const std::vector<Word>& words,
                             double threshold)
{
    Trace line = wave.trace(column);
    std::vector<int> bits;
    for (const auto& word : words)
        bits.push_back(line.at(word.time) > threshold);
    return bits;
}

DemuxStreams demux_streams(const std::vector<Word>& words, const std::vector<int>& error_bits, std::size_t skip)
{
    if (error_bits.size() != words.size())
        throw Error("the error line has " + std::to_string(error_bits.size()) + " samples for " +
                    std::to_string(words.size()) + " words");
    if (words.size() <= skip)
        throw Error("found " + std::to_string(words.size()) + " demux words, all within the " +
                    std::to_string(skip) + " start-up words");

    // Four bits a word on each of the data and edge streams, one on the error stream
    DemuxStreams streams;
    for (std::size_t w = skip; w < words.size(); ++w) {
        for (std::size_t stream = 0; stream < 4; ++stream)
            for (std::size_t i = 0; i < 4; ++i)
                streams.bits[stream].push_back(words[w].bits[4 * stream + i]);
        streams.bits[4].push_back(error_bits[w]);
    }
    return streams;
}

StreamCheck check_stream(const std::vector<int>& bits, const Pattern& pattern, const std::string& name)
{
    const std::size_t history = static_cast<std::size_t>(pattern.length);
    const std::size_t tap = static_cast<std::size_t>(pattern.tap);
    if (bits.size() < history + 2)
        throw Error(name + " stream has " + std::to_string(bits.size()) + " bits, the " + pattern.name +
                    " check needs at least " + std::to_string(history + 2));

    // Each bit against the two earlier bits of its own stream that the LFSR feeds back
    StreamCheck result;
    result.name = name;
    for (std::size_t n = history; n < bits.size(); ++n) {
        if (bits[n] != 0 && bits[n] != 1)
            throw Error(name + " stream bit " + std::to_string(n) + " is not 0 or 1");
        ++result.bits;
        if (bits[n] != (bits[n - tap] ^ bits[n - history]))
            ++result.errors;
        if (n + 1 < bits.size() && bits[n - 1] != bits[n] && bits[n + 1] != bits[n]) {
            if (bits[n] == 0)
                ++result.isolated_zeros;
            else
                ++result.isolated_ones;
        }
    }
    return result;
}

std::vector<int> parse_seed(const std::string& text, const Pattern& pattern)
{
    if (text.size() != static_cast<std::size_t>(pattern.length))
        throw Error("seed '" + text + "' must hold " + std::to_string(pattern.length) + " bits for " + pattern.name);
    std::vector<int> seed;
    for (char bit : text) {
        if (bit != '0' && bit != '1')
            throw Error("seed '" + text + "' holds a character other than 0 and 1");
        seed.push_back(bit - '0');
    }
    if (std::find(seed.begin(), seed.end(), 1) == seed.end())
        throw Error("seed '" + text + "' is all zeros, which the LFSR never leaves");
    return seed;
}

StreamCheck check_seeded_stream(const std::vector<int>& bits, const Pattern& pattern, const std::vector<int>& seed,
                                const std::string& name)
{
    const std::size_t history = static_cast<std::size_t>(pattern.length);
    const std::size_t tap = static_cast<std::size_t>(pattern.tap);
    if (seed.size() != history)
        throw Error(name + " stream has a seed of " + std::to_string(seed.size()) + " bits, " + pattern.name +
                    " needs " + std::to_string(history));
    if (bits.size() < 3)
        throw Error(name + " stream has " + std::to_string(bits.size()) + " bits, the seeded check needs at least 3");

    // Extend the seed into the expected sequence, oldest bit first
    std::vector<int> expected(seed);
    while (expected.size() < bits.size())
        expected.push_back(expected[expected.size() - tap] ^ expected[expected.size() - history]);

    // Check every bit against the sequence
    StreamCheck result;
    result.name = name;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        if (bits[n] != 0 && bits[n] != 1)
            throw Error(name + " stream bit " + std::to_string(n) + " is not 0 or 1");
        ++result.bits;
        if (bits[n] != expected[n])
            ++result.errors;
        if (n >= 1 && n + 1 < bits.size() && bits[n - 1] != bits[n] && bits[n + 1] != bits[n]) {
            if (bits[n] == 0)
                ++result.isolated_zeros;
            else
                ++result.isolated_ones;
        }
    }
    return result;
}

std::vector<StreamCheck> check_streams(const DemuxStreams& streams, const Pattern& pattern,
                                       const std::vector<int>& error_seed)
{
    std::vector<StreamCheck> checks;
    for (std::size_t s = 0; s < streams.bits.size(); ++s) {
        bool seeded = !error_seed.empty() && s + 1 == streams.bits.size();
        checks.push_back(seeded ? check_seeded_stream(streams.bits[s], pattern, error_seed, streams.names[s])
                                : check_stream(streams.bits[s], pattern, streams.names[s]));
    }
    return checks;
}

std::vector<std::string> short_streams(const std::vector<StreamCheck>& checks, std::size_t minimum)
{
    std::vector<std::string> names;
    for (const auto& check : checks)
        if (check.isolated_zeros < minimum || check.isolated_ones < minimum)
            names.push_back(check.name);
    return names;
}

}  // namespace meas
