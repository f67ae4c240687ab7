// Sequencer events seen by a closed-loop run
#pragma once

#include "rx_ctrl_logic.hpp"

#include <array>
#include <vector>

namespace model {

struct Failure {
    int code;
    int state;
    double seconds;
};

// Reads STATUS every reference cycle, and FAIL when the state changes
class Watch {
public:
    explicit Watch(RxCtrlLogic& logic) : logic_(logic) { entered_.fill(-1); left_.fill(-1); }

    void step(const RxCtrlPorts& ports, double seconds);

    State state() const { return state_; }
    double entered(State state) const { return entered_[static_cast<std::size_t>(state)]; }
    double left(State state) const { return left_[static_cast<std::size_t>(state)]; }
    double lock_rise() const { return lock_rise_; }
    double lock_fall() const { return lock_fall_; }
    bool locked() const { return locked_; }
    const std::vector<Failure>& failures() const { return failures_; }

private:
    RxCtrlLogic& logic_;
    State state_ = State::off;
    std::array<double, 7> entered_{};
    std::array<double, 7> left_{};
    double lock_rise_ = -1;
    double lock_fall_ = -1;
    bool locked_ = false;
    std::vector<Failure> failures_;
};

}  // namespace model
