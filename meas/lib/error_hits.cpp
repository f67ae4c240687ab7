// Error-slicer hits from the demux output
#include "error_hits.hpp"

#include "error.hpp"

namespace meas {

ErrorHits count_error_hits(const std::vector<Word>& words, const std::vector<int>& errors, std::size_t slot)
{
    if (slot > 3)
        throw Error("the error slot must be 0 to 3, not " + std::to_string(slot));
    if (words.empty())
        throw Error("no demux words to pair the error bits with");
    if (errors.size() != words.size())
        throw Error("error bits and demux words differ in number");

    // The error bit pairs with the even data bit on dout(slot) of the same word
    ErrorHits hits;
    for (std::size_t index = 0; index < words.size(); ++index) {
        const int data = words[index].bits[slot];
        const int error = errors[index];
        ++hits.samples;
        if (data) {
            ++hits.ones;
            hits.upper_hits += error == 0;
        } else {
            ++hits.zeros;
            hits.lower_hits += error != 0;
        }
    }
    return hits;
}

}  // namespace meas
