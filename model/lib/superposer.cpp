// Superposition of responses at one node
#include "superposer.hpp"

#include "error.hpp"

namespace model {

Superposer::Superposer(Femtoseconds step_femtoseconds, Femtoseconds span_femtoseconds)
    : step_(step_femtoseconds), span_(span_femtoseconds)
{
    if (step_ <= 0 || span_femtoseconds <= 0)
        throw Error("a superposed node needs a positive grid step and span");
}

void Superposer::add(std::shared_ptr<const Response> response, double scale, Femtoseconds start)
{
    if (!response || response->step_femtoseconds != step_)
        throw Error("response grid differs from the node grid");
    if (scale == 0.0 || response->volts.empty())
        return;
    if (start < read_time_)
        throw Error("a response was added behind the node's read time");
    if (response->length_femtoseconds() > span_)
        throw Error("a response is longer than the node's span");
    Femtoseconds end = start + response->length_femtoseconds();
    live_.push_back({std::move(response), scale, start, end});
}

void Superposer::add(const Response& response, double scale, Femtoseconds start)
{
    add(std::make_shared<const Response>(response), scale, start);
}

double Superposer::value(Femtoseconds time)
{
    if (time < 0)
        throw Error("a node cannot be read before time zero");
    if (time < read_time_)
        throw Error("a node was read out of time order");
    read_time_ = time;

    // Fold ended responses into the held sum, and read the live ones
    double live_volts = 0.0;
    for (std::size_t index = 0; index < live_.size();) {
        Live& entry = live_[index];
        if (time >= entry.end) {
            settled_ += entry.scale * entry.response->final_volts();
            entry = std::move(live_.back());
            live_.pop_back();
            continue;
        }
        if (time >= entry.start)
            live_volts += entry.scale * entry.response->at(time - entry.start);
        ++index;
    }
    return settled_ + live_volts;
}

}  // namespace model
