// Self-synchronising PRBS check of the demux streams
#pragma once

#include "bitcheck.hpp"
#include "prbs.hpp"
#include "wave.hpp"

#include <string>
#include <vector>

namespace meas {

struct StreamCheck {
    std::string name;
    std::size_t bits = 0;
    std::size_t errors = 0;
    std::size_t isolated_zeros = 0;
    std::size_t isolated_ones = 0;
};

// Even data, odd data, first edge, second edge and error streams, oldest bit first
struct DemuxStreams {
    std::vector<std::string> names{"even", "odd", "edge_first", "edge_second", "error"};
    std::vector<std::vector<int>> bits{5};
};

std::vector<int> sample_line(const Wave& wave, const std::string& column, const std::vector<Word>& words,
                             double threshold);
DemuxStreams demux_streams(const std::vector<Word>& words, const std::vector<int>& error_bits, std::size_t skip);
StreamCheck check_stream(const std::vector<int>& bits, const Pattern& pattern, const std::string& name);

// A stream whose generator starts from a known state is checked from its first bit against the
// sequence of that state, which also catches a stream that arrives a word early or late.
std::vector<int> parse_seed(const std::string& text, const Pattern& pattern);
StreamCheck check_seeded_stream(const std::vector<int>& bits, const Pattern& pattern, const std::vector<int>& seed,
                                const std::string& name);
// With an error seed the error stream takes the seeded check, the others the self-synchronising one
std::vector<StreamCheck> check_streams(const DemuxStreams& streams, const Pattern& pattern,
                                       const std::vector<int>& error_seed = {});

// Streams with fewer isolated zeros or ones than the minimum, which a stuck stream always has
std::vector<std::string> short_streams(const std::vector<StreamCheck>& checks, std::size_t minimum);

}  // namespace meas
