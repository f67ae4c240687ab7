// Verilated rx_ctrl on the model's ports
#include "rx_ctrl_logic.hpp"

#include "Vrx_ctrl.h"
#include "verilated.h"

namespace model {

RxCtrlLogic::RxCtrlLogic() : context_(std::make_unique<VerilatedContext>())
{
    context_->randReset(0);
    top_ = std::make_unique<Vrx_ctrl>(context_.get(), "rx_ctrl");
}

RxCtrlLogic::~RxCtrlLogic()
{
    top_->final();
}

void RxCtrlLogic::evaluate(RxCtrlPorts& ports)
{
    // Copy the inputs
    top_->clk_ref_i = ports.clk_ref_i;
    top_->rst_ref_ni = ports.rst_ref_ni;
    top_->clk_1g_i = ports.clk_1g_i;
    top_->dmx_i = ports.dmx_i;
    top_->err_i = ports.err_i;
    top_->clk_rec_i = ports.clk_rec_i;
    top_->reg_addr_i = ports.reg_addr_i & 0x3f;
    top_->reg_wdata_i = ports.reg_wdata_i;
    top_->reg_we_i = ports.reg_we_i;

    // Drive a queued write over one rising edge of the reference clock
    if (last_reference_ && !ports.clk_ref_i) {
        write_active_ = false;
        if (!writes_.empty()) {
            current_ = writes_.front();
            writes_.pop_front();
            write_active_ = true;
        }
    }
    last_reference_ = ports.clk_ref_i;
    if (write_active_) {
        top_->reg_addr_i = static_cast<std::uint8_t>(current_.first);
        top_->reg_wdata_i = current_.second;
        top_->reg_we_i = 1;
    }
    top_->eval();

    // Copy the outputs
    ports.word_o = top_->word_o;
    ports.lock_o = top_->lock_o;
    ports.reg_rdata_o = top_->reg_rdata_o;
    ports.en_o = top_->en_o;
    ports.chg_o = top_->chg_o;
    ports.cal_o = top_->cal_o;
    ports.gear_o = top_->gear_o;
    ports.band_o = top_->band_o;
    ports.fine_o = top_->fine_o;
    ports.dt_weight_o = top_->dt_weight_o;
    ports.dt_sign_o = top_->dt_sign_o;
    ports.iir_weight_o = top_->iir_weight_o;
    ports.iir_sign_o = top_->iir_sign_o;
    ports.iir_tau_o = top_->iir_tau_o;
    ports.trim_even_o = top_->trim_even_o;
    ports.trim_odd_o = top_->trim_odd_o;
    ports.trim_edge90_o = top_->trim_edge90_o;
    ports.trim_edge270_o = top_->trim_edge270_o;
    ports.err_thr_o = top_->err_thr_o;
    ports.iir_hold_o = top_->iir_hold_o;
}

std::uint16_t RxCtrlLogic::read(Register address)
{
    // The read port is combinational, so a read needs no clock edge
    std::uint8_t kept = top_->reg_addr_i;
    top_->reg_addr_i = static_cast<std::uint8_t>(address);
    top_->eval();
    std::uint16_t value = top_->reg_rdata_o;
    top_->reg_addr_i = kept;
    top_->eval();
    return value;
}

}  // namespace model
