// Error-slicer hits from the demux output
#pragma once

#include "bitcheck.hpp"
#include "stream_check.hpp"

#include <cstddef>
#include <vector>

namespace meas {

// Error samples split by the data bit they pair with, and the hits of each level: a +1 bit whose
// error bit is low lies below the threshold, a -1 bit whose error bit is high lies above it
struct ErrorHits {
    std::size_t samples = 0;
    std::size_t ones = 0;
    std::size_t zeros = 0;
    std::size_t upper_hits = 0;
    std::size_t lower_hits = 0;
};

ErrorHits count_error_hits(const std::vector<Word>& words, const std::vector<int>& errors, std::size_t slot);

}  // namespace meas
