// Bit-by-bit link
#pragma once

#include "blocks.hpp"
#include "codes.hpp"
#include "logic_port.hpp"
#include "params.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace model {

// Bit plan, noise and jitter of one run
struct LinkSettings {
    int channel_loss_db = 18;
    std::string pattern = "prbs7";
    std::size_t preamble_bits = 128;
    std::size_t compared_bits = 136;
    std::size_t tail_bits = 16;
    std::size_t eye_bits = 136;
    double ui_seconds = 125e-12;
    double source_start_seconds = 0.5e-9;
    double vco_start_seconds = 0.32e-9;
    double reference_hertz = 250e6;
    double slicer_noise_volts_rms = 0;
    double random_jitter_ui_rms = 0;
    double sinusoidal_jitter_uipp = 0;
    double sinusoidal_jitter_hertz = 0;
    std::uint64_t seed = 1;
};

struct LinkResult {
    std::size_t bits_simulated = 0;
    std::size_t bits_compared = 0;
    std::size_t errors = 0;
    std::size_t align_offset = 0;
    double eye_height_volts = 0;
    double eye_width_ui = 0;
    double eye_center_ui = 0;
    std::size_t eye_samples = 0;
    double eye_height_all_volts = 0;
    std::size_t votes_up = 0;
    std::size_t votes_down = 0;
    double cpu_seconds = 0;
    double vco_hertz = 0;
};

class Link {
public:
    Link(const LinkParameters& parameters, const Codes& codes, const SlicerOffsets& offsets,
         const LinkSettings& settings);

    // Hands the clocks, demux words and error bits to the Verilated top
    void connect_logic(LogicEvaluate evaluate) { evaluate_ = std::move(evaluate); }

    LinkResult run();

private:
    void apply(const Codes& codes);
    void evaluate_logic();

    const LinkParameters& parameters_;
    SlicerOffsets offsets_;
    LinkSettings settings_;
    VcoTable vco_table_;

    Summer summer_;
    FrontEnd front_end_;
    DtTap dt_tap_;
    IirTap iir_tap_;
    Slicer even_slicer_;
    Slicer edge90_slicer_;
    Slicer odd_slicer_;
    Slicer edge270_slicer_;
    ErrorSlicer error_slicer_;
    Bbpd bbpd_;
    ChargePump pump_;
    Vco vco_;
    Divider divider_;
    Demux demux_;
    JitterSource jitter_;

    LogicEvaluate evaluate_;
    RxCtrlPorts ports_;
    bool acquisition_gear_ = true;
    bool vco_enabled_ = true;
};

}  // namespace model
