// Sequencer events seen by a closed-loop run
#include "watch.hpp"

namespace model {

void Watch::step(const RxCtrlPorts& ports, double seconds)
{
    // Record lock edges
    if (ports.lock_o && !locked_ && lock_rise_ < 0)
        lock_rise_ = seconds;
    if (!ports.lock_o && locked_ && lock_fall_ < 0)
        lock_fall_ = seconds;
    locked_ = ports.lock_o;

    // Record state changes, and the failure code on entry to the fail state
    State now = static_cast<State>((logic_.read(Register::status) >> 1) & 0x7u);
    if (now == state_)
        return;
    left_[static_cast<std::size_t>(state_)] = seconds;
    if (entered_[static_cast<std::size_t>(now)] < 0 || now == State::fail)
        entered_[static_cast<std::size_t>(now)] = seconds;
    if (now == State::fail)
        failures_.push_back({logic_.failure_code(), logic_.failure_state(), seconds});
    state_ = now;
}

}  // namespace model
