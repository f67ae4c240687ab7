// Verilated rx_ctrl on the model's ports
#pragma once

#include "../lib/logic_port.hpp"

#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

class Vrx_ctrl;
class VerilatedContext;

namespace model {

// Register addresses of the logic
enum class Register : std::uint8_t {
    control = 0x00,
    command = 0x01,
    status = 0x02,
    failure = 0x03,
    restarts = 0x04,
    band_fine = 0x05,
    dt = 0x06,
    iir = 0x07,
    threshold = 0x08,
    calibration_saturated = 0x0b,
    prbs_errors = 0x0c,
    eye_margin = 0x0d,
    error_zero = 0x0e,
    override_enable = 0x10,
    override_dt = 0x12,
    override_iir = 0x13,
    override_threshold = 0x16,
    margin_command = 0x18,
    margin_status = 0x19,
    margin_upper = 0x1a,
    margin_lower = 0x1b,
};

// Sequencer states as STATUS reports them
enum class State { off = 0, bias = 1, calibration = 2, lock = 3, adapt = 4, run = 5, fail = 6 };

class RxCtrlLogic {
public:
    RxCtrlLogic();
    ~RxCtrlLogic();

    // Copies the inputs in, evaluates, and copies the outputs back
    void evaluate(RxCtrlPorts& ports);
    std::uint16_t read(Register address);

    // Queues a register write, driven from one falling edge of the reference clock to the next
    void write(Register address, std::uint16_t value) { writes_.emplace_back(address, value); }
    bool writing() const { return !writes_.empty() || write_active_; }

    int failure_code() { return read(Register::failure) & 0xf; }
    int failure_state() { return (read(Register::failure) >> 4) & 0x7; }
    int restarts() { return read(Register::restarts); }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_ctrl> top_;
    std::deque<std::pair<Register, std::uint16_t>> writes_;
    bool write_active_ = false;
    bool last_reference_ = false;
    std::pair<Register, std::uint16_t> current_{Register::control, 0};
};

}  // namespace model
