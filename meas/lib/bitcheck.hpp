// Demux word check
#pragma once

#include "align.hpp"
#include "prbs.hpp"
#include "wave.hpp"

#include <array>
#include <string>
#include <vector>

namespace meas {

constexpr std::size_t word_width = 16;

struct Word {
    double time;
    std::array<int, word_width> bits;
};

struct WordSampling {
    double threshold = 0.35;
    double sample_delay = 0.5e-9;
    double from = 0;
};

struct CheckResult {
    std::size_t words = 0;
    std::size_t bits = 0;
    std::size_t errors = 0;
    std::size_t offset = 0;
    double edge_ones_fraction = 0;
};

std::vector<std::string> bus_columns(const std::string& prefix);
std::vector<Word> sample_words(const Wave& wave, const std::string& clock,
                               const std::vector<std::string>& bus, const WordSampling& sampling);
std::vector<int> data_stream(const std::vector<Word>& words);
std::vector<int> edge_stream(const std::vector<Word>& words);
CheckResult check_words(const std::vector<Word>& words, const std::vector<int>& sent, const Pattern& pattern);

}  // namespace meas
