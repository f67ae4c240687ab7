// Demux word check
#include "bitcheck.hpp"

#include "error.hpp"

namespace meas {

std::vector<std::string> bus_columns(const std::string& prefix)
{
    std::vector<std::string> columns;
    for (std::size_t i = 0; i < word_width; ++i)
        columns.push_back(prefix + std::to_string(i) + (prefix.find('(') != std::string::npos ? ")" : ""));
    return columns;
}

std::vector<Word> sample_words(const Wave& wave, const std::string& clock,
                               const std::vector<std::string>& bus, const WordSampling& sampling)
{
    if (bus.size() != word_width)
        throw Error("the demux bus needs " + std::to_string(word_width) + " columns, got " +
                    std::to_string(bus.size()));

    std::vector<Trace> lines;
    for (const auto& name : bus)
        lines.push_back(wave.trace(name));
    Trace clock_trace = wave.trace(clock);

    // Read every output a fixed delay after each rising clock edge
    std::vector<Word> words;
    double last = clock_trace.end() - sampling.sample_delay;
    for (double edge : rising_crossings(clock_trace, sampling.threshold, clock_trace.start(), last)) {
        double t = edge + sampling.sample_delay;
        if (t < sampling.from)
            continue;
        Word word{t, {}};
        for (std::size_t i = 0; i < word_width; ++i)
            word.bits[i] = lines[i].at(t) > sampling.threshold;
        words.push_back(word);
    }
    return words;
}

std::vector<int> data_stream(const std::vector<Word>& words)
{
    // Interleave even and odd data
    std::vector<int> stream;
    for (const auto& word : words)
        for (std::size_t i = 0; i < 4; ++i) {
            stream.push_back(word.bits[i]);
            stream.push_back(word.bits[4 + i]);
        }
    return stream;
}

std::vector<int> edge_stream(const std::vector<Word>& words)
{
    std::vector<int> stream;
    for (const auto& word : words)
        for (std::size_t i = 0; i < 4; ++i) {
            stream.push_back(word.bits[8 + i]);
            stream.push_back(word.bits[12 + i]);
        }
    return stream;
}

CheckResult check_words(const std::vector<Word>& words, const std::vector<int>& sent, const Pattern& pattern)
{
    if (words.size() < 8)
        throw Error("found " + std::to_string(words.size()) + " demux words, at least 8 are needed");

    const std::size_t period = static_cast<std::size_t>(pattern.period());
    for (std::size_t i = 0; i + period < sent.size(); ++i)
        if (sent[i] != sent[i + period])
            throw Error("sent bits do not repeat with the " + pattern.name + " period of " +
                        std::to_string(period) + " (first difference at bit " + std::to_string(i + period) + ")");

    std::vector<int> received = data_stream(words);
    std::vector<int> edges = edge_stream(words);

    // Search one pattern period, since later offsets repeat
    Alignment alignment = best_alignment(received, sent, period);

    CheckResult result;
    result.words = words.size();
    result.bits = received.size();
    result.errors = alignment.errors;
    result.offset = alignment.offset;
    std::size_t ones = 0;
    for (int bit : edges)
        ones += bit != 0;
    result.edge_ones_fraction = static_cast<double>(ones) / static_cast<double>(edges.size());
    return result;
}

}  // namespace meas
