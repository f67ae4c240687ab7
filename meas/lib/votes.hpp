// Phase detector votes
#pragma once

#include "wave.hpp"

#include <string>
#include <vector>

namespace meas {

struct VoteCount {
    std::size_t up = 0;
    std::size_t down = 0;
    std::vector<std::size_t> per_column;

    double balance() const;
};

// Columns come in up, down pairs (up0, dn0, up1, dn1). With a pulse length
// given, a high interval counts as its length in pulses, because votes on
// consecutive cycles merge into one longer pulse.
VoteCount count_votes(const Wave& wave, const std::vector<std::string>& columns, double threshold,
                      double from, double to, double pulse = 0);

}  // namespace meas
