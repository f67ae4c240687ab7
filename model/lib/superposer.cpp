// Superposition of responses at one node
#include "superposer.hpp"

#include "error.hpp"

namespace model {

Superposer::Superposer(Femtoseconds step_femtoseconds, Femtoseconds span_femtoseconds) : step_(step_femtoseconds)
{
    if (step_ <= 0 || span_femtoseconds <= 0)
        throw Error("a superposed node needs a positive grid step and span");
    std::size_t size = 1;
    while (static_cast<Femtoseconds>(size) * step_ < span_femtoseconds)
        size *= 2;
    ring_.assign(size * 2, 0.0);
}

void Superposer::add(const Response& response, double scale, Femtoseconds start)
{
    if (response.step_femtoseconds != step_)
        throw Error("response grid differs from the node grid");
    if (scale == 0.0 || response.volts.empty())
        return;
    Femtoseconds first = start >= 0 ? (start + step_ - 1) / step_ : 0;
    if (first < first_live_)
        throw Error("a response was added behind the node's read time");
    Femtoseconds samples = static_cast<Femtoseconds>(response.volts.size()) + 1;
    if (first + samples - first_live_ > static_cast<Femtoseconds>(ring_.size()))
        throw Error("a response is longer than the node's span");

    // Split into the held final value and the decaying rest
    double final_volts = scale * response.final_volts();
    pending_.emplace(first, final_volts);
    const Femtoseconds mask = static_cast<Femtoseconds>(ring_.size()) - 1;
    for (Femtoseconds index = first; index < first + samples; ++index)
        ring_[static_cast<std::size_t>(index & mask)] += scale * response.at(index * step_ - start) - final_volts;
}

double Superposer::grid_value(Femtoseconds index) const
{
    double value = settled_;
    for (auto entry = pending_.begin(); entry != pending_.end() && entry->first <= index; ++entry)
        value += entry->second;
    const Femtoseconds mask = static_cast<Femtoseconds>(ring_.size()) - 1;
    return value + ring_[static_cast<std::size_t>(index & mask)];
}

void Superposer::retire(Femtoseconds index)
{
    const Femtoseconds mask = static_cast<Femtoseconds>(ring_.size()) - 1;
    for (; first_live_ < index; ++first_live_)
        ring_[static_cast<std::size_t>(first_live_ & mask)] = 0.0;
    while (!pending_.empty() && pending_.begin()->first <= index) {
        settled_ += pending_.begin()->second;
        pending_.erase(pending_.begin());
    }
}

double Superposer::value(Femtoseconds time)
{
    if (time < 0)
        throw Error("a node cannot be read before time zero");
    Femtoseconds index = time / step_;
    if (index < first_live_)
        throw Error("a node was read out of time order");
    retire(index);
    double low = grid_value(index);
    double high = grid_value(index + 1);
    double fraction = static_cast<double>(time - index * step_) / static_cast<double>(step_);
    return low + fraction * (high - low);
}

}  // namespace model
