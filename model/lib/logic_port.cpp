// Port signals of rx_ctrl
#include "logic_port.hpp"

#include "error.hpp"

namespace model {

int sign_magnitude(unsigned value, int magnitude_bits)
{
    if (magnitude_bits < 1 || magnitude_bits > 15 || value >= (2u << magnitude_bits))
        throw Error("a sign-magnitude code does not fit its width");
    int magnitude = static_cast<int>(value & ((1u << magnitude_bits) - 1));
    return (value >> magnitude_bits) & 1u ? -magnitude : magnitude;
}

Codes codes_from_ports(const RxCtrlPorts& ports)
{
    Codes codes;
    codes.dt_weight = (ports.dt_sign_o ? -1 : 1) * (ports.dt_weight_o & 0x3f);
    codes.iir_weight = (ports.iir_sign_o ? -1 : 1) * (ports.iir_weight_o & 0x3f);
    codes.iir_tau = ports.iir_tau_o & 0xf;
    codes.trim_even = sign_magnitude(ports.trim_even_o & 0x3fu, 5);
    codes.trim_odd = sign_magnitude(ports.trim_odd_o & 0x3fu, 5);
    codes.trim_edge90 = sign_magnitude(ports.trim_edge90_o & 0x3fu, 5);
    codes.trim_edge270 = sign_magnitude(ports.trim_edge270_o & 0x3fu, 5);
    codes.err_threshold = sign_magnitude(ports.err_thr_o & 0x7fu, 6);
    codes.band = ports.band_o & 0x1f;
    codes.fine = ports.fine_o;
    return codes;
}

LaneControls controls_from_ports(const RxCtrlPorts& ports)
{
    LaneControls controls;
    controls.vco_enabled = ports.en_o;
    controls.calibrating = ports.cal_o;
    controls.fast_charge = ports.chg_o;
    controls.acquisition_gear = ports.gear_o;
    controls.iir_hold = ports.iir_hold_o;
    return controls;
}

}  // namespace model
