// Port signals of rx_ctrl
#pragma once

#include "codes.hpp"

#include <cstdint>
#include <functional>

namespace model {

// One member a port of the Verilated top, with the same names
struct RxCtrlPorts {
    // inputs
    bool clk_ref_i = false;
    bool rst_ref_ni = false;
    bool clk_1g_i = false;
    std::uint16_t dmx_i = 0;
    bool err_i = false;
    bool clk_rec_i = false;
    std::uint8_t reg_addr_i = 0;
    std::uint16_t reg_wdata_i = 0;
    bool reg_we_i = false;

    // outputs
    std::uint16_t word_o = 0;
    bool lock_o = false;
    std::uint16_t reg_rdata_o = 0;
    bool en_o = false;
    bool chg_o = false;
    bool cal_o = false;
    bool gear_o = false;
    std::uint8_t band_o = 0;
    std::uint8_t fine_o = 0;
    std::uint8_t dt_weight_o = 0;
    bool dt_sign_o = false;
    std::uint8_t iir_weight_o = 0;
    bool iir_sign_o = false;
    std::uint8_t iir_tau_o = 0;
    std::uint8_t trim_even_o = 0;
    std::uint8_t trim_odd_o = 0;
    std::uint8_t trim_edge90_o = 0;
    std::uint8_t trim_edge270_o = 0;
    std::uint8_t err_thr_o = 0;
    bool iir_hold_o = false;
};

// Copies the inputs into the top, evaluates it and copies the outputs back
using LogicEvaluate = std::function<void(RxCtrlPorts&)>;

// Analog controls that the logic drives besides the codes
struct LaneControls {
    bool vco_enabled = true;
    bool calibrating = false;
    bool fast_charge = false;
    bool acquisition_gear = true;
    bool iir_hold = false;
};

int sign_magnitude(unsigned value, int magnitude_bits);
Codes codes_from_ports(const RxCtrlPorts& ports);
LaneControls controls_from_ports(const RxCtrlPorts& ports);

}  // namespace model
