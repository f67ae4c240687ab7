// Bit-by-bit link
#pragma once

#include "blocks.hpp"
#include "codes.hpp"
#include "logic_port.hpp"
#include "margin.hpp"
#include "params.hpp"

#include <cstdint>
#include <functional>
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

    // closed loop
    int error_slot = 2;
    double data_ppm = 0;
    int start_band = 16;
    double quiet_from_seconds = -1;
    double drift_from_seconds = -1;
    double drift_fraction = 0;
    double drift_ramp_seconds = 50e-6;
    bool common_mode_start = true;
    double common_mode_volts = 0.5;
    double common_mode_slow_tau_seconds = 210e-6;
    double common_mode_fast_tau_seconds = 4e-6;
    double common_mode_full_gain_volts = 0.02;
    double common_mode_no_gain_volts = 0.06;

    // Honour the logic's IIR hold only when the netlist's iir_tap and rx_lane carry it
    bool iir_hold_port = false;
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
    std::vector<int> decisions;  // data decisions in the compared window, from align_offset on
    ErrorSamples error_samples;  // summer at the error-slicer instants in the eye window, noise-free
};

// Data decisions and their summer voltages over a compared stretch of a closed-loop run
struct CompareResult {
    std::size_t bits = 0;
    std::size_t errors = 0;
    double opening_volts = 0;
    double early_opening_volts = 0;
    double late_opening_volts = 0;
};

struct LoopResult {
    double simulated_seconds = 0;
    double cpu_seconds = 0;
    std::size_t bits_sent = 0;
    std::size_t logic_evaluations = 0;
};

class Link;

// Called after every reference-clock evaluation; returning false ends the run
using LoopProbe = std::function<bool(Link& link, const RxCtrlPorts& ports, double time_seconds)>;

class Link {
public:
    Link(const LinkParameters& parameters, const Codes& codes, const SlicerOffsets& offsets,
         const LinkSettings& settings);

    // Hands the clocks, demux words and error bits to the Verilated top
    void connect_logic(LogicEvaluate evaluate) { evaluate_ = std::move(evaluate); }

    LinkResult run();

    // Runs the lane with the logic from supply-good until the stop time or the probe ends it
    LoopResult run_loop(double stop_seconds, const LoopProbe& probe);

    // Compare data decisions from now on, and read the summer at offset instants too
    void start_compare(double instant_offset_seconds = 0);
    CompareResult compare_result() const;
    void set_sinusoidal_jitter(double uipp, double hertz);

    // Record the summer at the error-slicer instants from now on, noise-free
    void start_error_record() { recording_errors_ = true; error_samples_ = {}; }
    void stop_error_record() { recording_errors_ = false; }
    const ErrorSamples& error_samples() const { return error_samples_; }

private:
    void apply(const Codes& codes, Femtoseconds time = -1);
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
    bool calibrating_ = false;
    bool fast_charge_ = false;
    bool iir_hold_ = false;
    Femtoseconds logic_time_ = 0;

    // closed loop
    Summer pads_;
    double common_mode_volts_ = 0;
    double front_end_gain_ = 1;
    bool comparing_ = false;
    Femtoseconds compare_offset_ = 0;
    std::vector<int> compared_decisions_;
    std::vector<double> compared_volts_;
    std::vector<double> compared_early_volts_;
    std::vector<double> compared_late_volts_;
    bool recording_errors_ = false;
    ErrorSamples error_samples_;
};

}  // namespace model
