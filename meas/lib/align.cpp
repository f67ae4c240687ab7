// Bit-stream alignment
#include "align.hpp"

#include "error.hpp"

#include <string>

namespace meas {

std::size_t count_errors(const std::vector<int>& received, const std::vector<int>& sent, std::size_t offset)
{
    if (offset + received.size() > sent.size())
        throw Error("offset " + std::to_string(offset) + " runs past the " + std::to_string(sent.size()) +
                    " sent bits");
    std::size_t errors = 0;
    for (std::size_t i = 0; i < received.size(); ++i)
        errors += (received[i] != 0) != (sent[offset + i] != 0);
    return errors;
}

Alignment best_alignment(const std::vector<int>& received, const std::vector<int>& sent, std::size_t offsets)
{
    if (received.empty())
        throw Error("no received bits to align");
    if (received.size() > sent.size())
        throw Error(std::to_string(received.size()) + " received bits are more than the " +
                    std::to_string(sent.size()) + " sent bits");

    // Keep the earliest offset among equals
    std::size_t last = sent.size() - received.size();
    if (offsets > 0 && offsets - 1 < last)
        last = offsets - 1;
    Alignment best{0, count_errors(received, sent, 0)};
    for (std::size_t offset = 1; offset <= last && best.errors > 0; ++offset) {
        std::size_t errors = count_errors(received, sent, offset);
        if (errors < best.errors)
            best = {offset, errors};
    }
    return best;
}

}  // namespace meas
