// Superposition of responses at one node
#pragma once

#include "response.hpp"

#include <memory>
#include <vector>

namespace model {

// Each added response is read at its own delay until it has ended, and its final value is then
// held in one sum, so a read costs one lookup a live response. Reads must come in time order.
class Superposer {
public:
    Superposer(Femtoseconds step_femtoseconds, Femtoseconds span_femtoseconds);

    void add(std::shared_ptr<const Response> response, double scale, Femtoseconds start);
    void add(const Response& response, double scale, Femtoseconds start);
    double value(Femtoseconds time);
    Femtoseconds read_time() const { return read_time_; }

private:
    struct Live {
        std::shared_ptr<const Response> response;
        double scale;
        Femtoseconds start;
        Femtoseconds end;
    };

    Femtoseconds step_;
    Femtoseconds span_;
    Femtoseconds read_time_ = 0;
    double settled_ = 0.0;
    std::vector<Live> live_;
};

}  // namespace model
