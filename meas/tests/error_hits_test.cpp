// Error-slicer hit tests
#include "../lib/error.hpp"
#include "../lib/error_hits.hpp"

#include <catch2/catch_all.hpp>

using namespace meas;

namespace {

Word word_with(int slot_bit, std::size_t slot, double time)
{
    Word word{time, {}};
    word.bits.fill(1 - slot_bit);
    word.bits[slot] = slot_bit;
    return word;
}

}  // namespace

TEST_CASE("hits of each level are counted against the paired data bit")
{
    // Data 1, 1, 1, 0, 0 on dout2 with error bits 0, 1, 0, 1, 0
    std::vector<Word> words{word_with(1, 2, 1e-9), word_with(1, 2, 2e-9), word_with(1, 2, 3e-9),
                            word_with(0, 2, 4e-9), word_with(0, 2, 5e-9)};
    ErrorHits hits = count_error_hits(words, {0, 1, 0, 1, 0}, 2);
    CHECK(hits.samples == 5);
    CHECK(hits.ones == 3);
    CHECK(hits.zeros == 2);
    CHECK(hits.upper_hits == 2);
    CHECK(hits.lower_hits == 1);

    // The other slot reads the complement on every line, so the levels swap
    ErrorHits other = count_error_hits(words, {0, 1, 0, 1, 0}, 0);
    CHECK(other.ones == 2);
    CHECK(other.upper_hits == 1);
    CHECK(other.lower_hits == 1);
}

TEST_CASE("missing or mismatched error input fails")
{
    std::vector<Word> words{word_with(1, 2, 1e-9)};
    CHECK_THROWS_AS(count_error_hits({}, {}, 2), Error);
    CHECK_THROWS_AS(count_error_hits(words, {0, 1}, 2), Error);
    CHECK_THROWS_AS(count_error_hits(words, {0}, 4), Error);
}
