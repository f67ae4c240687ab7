// Bit-stream alignment
#pragma once

#include <cstddef>
#include <vector>

namespace meas {

struct Alignment {
    std::size_t offset = 0;
    std::size_t errors = 0;
};

// Received bit i is compared with sent bit offset + i. An offsets limit of 0
// tries every offset that keeps the received bits inside the sent ones.
std::size_t count_errors(const std::vector<int>& received, const std::vector<int>& sent, std::size_t offset);
Alignment best_alignment(const std::vector<int>& received, const std::vector<int>& sent, std::size_t offsets);

}  // namespace meas
