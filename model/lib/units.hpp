// Time and units
#pragma once

#include <cstdint>

namespace model {

// Every time in the model is a whole number of femtoseconds.
using Femtoseconds = std::int64_t;

constexpr Femtoseconds femtoseconds_per_second = 1'000'000'000'000'000;

inline Femtoseconds to_femtoseconds(double seconds)
{
    double scaled = seconds * static_cast<double>(femtoseconds_per_second);
    return static_cast<Femtoseconds>(scaled < 0 ? scaled - 0.5 : scaled + 0.5);
}

inline double to_seconds(Femtoseconds time)
{
    return static_cast<double>(time) / static_cast<double>(femtoseconds_per_second);
}

}  // namespace model
