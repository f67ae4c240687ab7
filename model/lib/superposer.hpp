// Superposition of responses at one node
#pragma once

#include "response.hpp"

#include <map>
#include <vector>

namespace model {

// Each added response is split into its final value, applied from its start, and the
// decaying rest, kept in a ring of grid samples. Reads must come in time order.
class Superposer {
public:
    Superposer(Femtoseconds step_femtoseconds, Femtoseconds span_femtoseconds);

    void add(const Response& response, double scale, Femtoseconds start);
    double value(Femtoseconds time);

private:
    double grid_value(Femtoseconds index) const;
    void retire(Femtoseconds index);

    Femtoseconds step_;
    std::vector<double> ring_;
    Femtoseconds first_live_ = 0;
    double settled_ = 0.0;
    std::multimap<Femtoseconds, double> pending_;
};

}  // namespace model
