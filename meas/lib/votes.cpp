// Phase detector votes
#include "votes.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

double VoteCount::balance() const
{
    if (up + down == 0)
        return 0;
    return (static_cast<double>(up) - static_cast<double>(down)) / static_cast<double>(up + down);
}

VoteCount count_votes(const Wave& wave, const std::vector<std::string>& columns, double threshold,
                      double from, double to, double pulse)
{
    if (columns.empty() || columns.size() % 2 != 0)
        throw Error("vote columns must come in up, down pairs, got " + std::to_string(columns.size()));
    if (!(to > from))
        throw Error("vote window end must be later than its start");

    VoteCount count;
    for (std::size_t i = 0; i < columns.size(); ++i) {
        Trace trace = wave.trace(columns[i]);
        auto rises = rising_crossings(trace, threshold, from, to);
        std::size_t pulses = rises.size();
        if (pulse > 0) {
            auto falls = falling_crossings(trace, threshold, from, trace.end());
            pulses = 0;
            for (double rise : rises) {
                auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
                double width = (fall == falls.end() ? trace.end() : *fall) - rise;
                pulses += std::max<std::size_t>(1, static_cast<std::size_t>(std::lround(width / pulse)));
            }
        }
        count.per_column.push_back(pulses);
        (i % 2 == 0 ? count.up : count.down) += pulses;
    }
    return count;
}

}  // namespace meas
