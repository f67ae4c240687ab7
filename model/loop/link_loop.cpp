// Closed-loop link runs for the model bench
#include "../lib/codes.hpp"
#include "../lib/error.hpp"
#include "../lib/link.hpp"
#include "../lib/netlist.hpp"
#include "../lib/params.hpp"
#include "rx_ctrl_logic.hpp"
#include "watch.hpp"

#include "../../meas/lib/options.hpp"
#include "../../meas/lib/report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

using namespace model;

namespace {

// Frequency acquisition's schedule, as rx_ctrl's parameters set it
// These copy rx_ctrl's defaults. A change there shows as a forced case whose moves differ, which stops the bench.
constexpr int freq_start_cycles = 64;
constexpr int band_window_cycles = 256;
constexpr int freq_settle_cycles = 16;
constexpr int fine_guard_codes = 8;

// A ring step lands in the settling time before the first fine window: seven band windows
// after the first rising reference edge with en_o high, and half a settling time into the next.
constexpr double ring_step_cycles =
    freq_start_cycles + 7.0 * (band_window_cycles + freq_settle_cycles + 1) + freq_settle_cycles / 2 + 0.5;

// Band moves that a case forces after the band search, up (+1) or down (-1)
struct ForcedMoves {
    int direction = 0;
    int moves = 0;
    double from_seconds = -1;
    double fraction = 0;
};

struct Bringup {
    double lock_seconds = -1;
    double enable_seconds = -1;
    int band_after_search = -1;
    int moves_up = 0;
    int moves_down = 0;
    std::vector<double> trace_times;
    std::vector<Codes> trace_codes;
    std::vector<int> trace_states;
    int restarts = 0;
    bool held = false;
    int error_zero = 0;
    Codes codes;
    CompareResult compared;
    double jitter_uipp = 0;
};

// One bring-up from supply-good, then lock held over a window, then a stepped jitter sweep
Bringup bring_up(const LinkParameters& parameters, const SlicerOffsets& offsets, LinkSettings settings,
                 double hold_seconds, const std::vector<double>& jitter_steps, double compare_offset_seconds,
                 const ForcedMoves& forced = {}, bool trace = false)
{
    if (forced.moves > 0) {
        settings.drift_from_seconds = forced.from_seconds;
        settings.drift_fraction = forced.fraction;
        settings.drift_ramp_seconds = 0;
    }
    const double reference_seconds = 1.0 / settings.reference_hertz;
    RxCtrlLogic logic;
    Watch watch(logic);
    Codes start;
    start.band = settings.start_band;
    Link link(parameters, start, offsets, settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });

    Bringup result;
    const double dwell = 10e-6;
    double compare_from = -1;
    std::size_t jitter_index = 0;
    double jitter_from = -1;
    bool lost = false;
    int last_band = -1;
    double search_end = -1;
    link.run_loop(
        200e-6 + hold_seconds + dwell * static_cast<double>(jitter_steps.size()) + 20e-6,
        [&](Link& running, const RxCtrlPorts& ports, double seconds) {
            State before = watch.state();
            watch.step(ports, seconds);

            // Note the band search's end and count the band moves after it
            if (result.enable_seconds < 0 && ports.en_o) {
                result.enable_seconds = seconds;
                search_end = seconds + ring_step_cycles * reference_seconds;
            }
            if (search_end > 0 && seconds >= search_end && watch.state() == State::bias) {
                if (result.band_after_search < 0)
                    result.band_after_search = ports.band_o;
                else if (ports.band_o > last_band)
                    ++result.moves_up;
                else if (ports.band_o < last_band)
                    ++result.moves_down;
            }
            last_band = ports.band_o;

            // Record the codes for the training trace
            if (trace && (result.trace_times.empty() || seconds - result.trace_times.back() >= 0.1e-6)) {
                result.trace_times.push_back(seconds);
                result.trace_codes.push_back(codes_from_ports(ports));
                result.trace_states.push_back(static_cast<int>(watch.state()));
            }
            if (watch.state() != before) {
                char line[160];
                std::snprintf(line, sizeof line, "%.2f us: state %d, band %d, fine %d, failure code %d", seconds * 1e6,
                              static_cast<int>(watch.state()), ports.band_o, ports.fine_o,
                              watch.state() == State::fail ? watch.failures().back().code : 0);
                meas::progress("link_loop", line);
            }
            if (result.lock_seconds < 0) {
                if (!ports.lock_o)
                    return seconds < 200e-6;
                result.lock_seconds = seconds;
                result.codes = codes_from_ports(ports);
                const unsigned zero_field = logic.read(Register::error_zero);
                result.error_zero = (zero_field & 0x40u) ? -static_cast<int>(zero_field & 0x3fu)
                                                         : static_cast<int>(zero_field & 0x3fu);
                char line[200];
                const Codes& found = result.codes;
                std::snprintf(line, sizeof line,
                              "codes at lock: dt %d, iir %d tau %d, trims %d %d %d %d, threshold %d with error zero %d%s, "
                              "band %d, fine %d",
                              found.dt_weight, found.iir_weight, found.iir_tau, found.trim_even, found.trim_odd,
                              found.trim_edge90, found.trim_edge270, found.err_threshold, result.error_zero,
                              (zero_field & 0x100u) ? " (saturated)" : "", found.band, found.fine);
                meas::progress("link_loop", line);
                compare_from = seconds + 1e-6;
                return true;
            }
            if (!ports.lock_o)
                lost = true;
            if (lost)
                return false;

            // Compare over the hold window, then step the sinusoidal jitter
            if (compare_from > 0 && seconds >= compare_from) {
                running.start_compare(compare_offset_seconds);
                compare_from = -1;
                jitter_from = seconds + hold_seconds;
                return true;
            }
            if (jitter_from > 0 && seconds >= jitter_from) {
                if (jitter_index == 0) {
                    result.compared = running.compare_result();
                    result.held = true;
                } else {
                    CompareResult step = running.compare_result();
                    if (step.errors > 0)
                        return false;
                    result.jitter_uipp = jitter_steps[jitter_index - 1];
                }
                if (jitter_index >= jitter_steps.size())
                    return false;
                running.set_sinusoidal_jitter(jitter_steps[jitter_index], 4e6);
                running.start_compare();
                ++jitter_index;
                jitter_from = seconds + dwell;
            }
            return true;
        });
    result.restarts = logic.restarts();
    if (lost)
        result.held = false;
    if (result.held && result.compared.errors > 0)
        result.held = false;
    return result;
}

void write_codes(const std::string& path, const Codes& codes, const std::string& corner, int loss)
{
    std::ofstream out(path);
    if (!out)
        throw Error("cannot write " + path);
    out << "# Lane codes at " << corner << "\n";
    out << "# Found by the logic on the link model, " << loss << " dB channel (bench/model/model.sh).\n";
    out << "# Trims and the error threshold are signed, in steps of the block's LSB.\n";
    auto row = [&](const char* name, int value) {
        char line[64];
        std::snprintf(line, sizeof line, "%-14s %d\n", name, value);
        out << line;
    };
    row("dt_weight", std::abs(codes.dt_weight));
    row("dt_sign", codes.dt_weight < 0 ? 1 : 0);
    row("iir_weight", std::abs(codes.iir_weight));
    row("iir_sign", codes.iir_weight < 0 ? 1 : 0);
    row("iir_tau", codes.iir_tau);
    row("trim_even", codes.trim_even);
    row("trim_odd", codes.trim_odd);
    row("trim_edge90", codes.trim_edge90);
    row("trim_edge270", codes.trim_edge270);
    row("err_threshold", codes.err_threshold);
    row("band", codes.band);
    row("fine", codes.fine);
}

// Codes against time, one row a sample, for tools/training_trace.py
void write_trace(const std::string& path, const Bringup& run, const std::string& corner)
{
    std::ofstream out(path);
    if (!out)
        throw Error("cannot write " + path);
    out << "# Training trace at " << corner << ", 18 dB channel, two band moves down forced after the band search\n";
    out << "# lock_us " << run.lock_seconds * 1e6 << "\n";
    out << "time_us state band fine dt_weight iir_weight iir_tau err_threshold\n";
    for (std::size_t i = 0; i < run.trace_times.size(); ++i) {
        const Codes& codes = run.trace_codes[i];
        char line[160];
        std::snprintf(line, sizeof line, "%.3f %d %d %d %d %d %d %d\n", run.trace_times[i] * 1e6, run.trace_states[i],
                      codes.band, codes.fine, codes.dt_weight, codes.iir_weight, codes.iir_tau, codes.err_threshold);
        out << line;
    }
}

}  // namespace

int main(int argc, char** argv)
{
    return meas::run_tool("link_loop", [&] {
        meas::Options options(argc, argv, {"params", "offsets", "corner", "codes-out", "noise-mv", "rj-ui", "ppm-list", "runs",
                                             "codes-channel", "netlist", "trace-out"});
        // The lane bench needs only the codes of one bring-up, on the channel that it runs
        const std::string runs = options.text("runs", "all");
        if (runs != "all" && runs != "codes")
            throw Error("--runs must be all or codes, not " + runs);
        const bool codes_only = runs == "codes";
        const int codes_loss = static_cast<int>(options.integer("codes-channel", 18));
        if (codes_loss != 18 && codes_loss != 6)
            throw Error("--codes-channel must be 18 or 6, not " + std::to_string(codes_loss));

        // Read inputs
        LinkParameters parameters = load_parameters(options.text("params"), 1000);
        SlicerOffsets offsets;
        if (options.has("offsets"))
            offsets = read_offsets(options.text("offsets"));
        const double noise_volts = options.number("noise-mv", 1.0) * 1e-3;
        const double random_jitter_ui = options.number("rj-ui", 0.01);
        meas::print_figure("slicer_noise_mv_rms", noise_volts * 1e3);
        meas::print_figure("random_jitter_ui_rms", random_jitter_ui);

        LinkSettings base;
        base.error_slot = MODEL_ERR_SLOT;
        base.iir_hold_port = iir_hold_in_netlist(split_paths(options.text("netlist")));
        meas::progress("link_loop", std::string("IIR hold ") + (base.iir_hold_port ? "in" : "not in") + " the netlist's port lists");
        meas::print_figure("iir_hold_port", base.iir_hold_port ? 1 : 0);
        base.slicer_noise_volts_rms = noise_volts;
        base.random_jitter_ui_rms = random_jitter_ui;

        // Lock time on both channels, free and with forced band moves
        // Each forced case steps the ring's frequency by one ratio at every band and fine code once
        // the band search has ended, so that the target lies past the guarded fine range of the band
        // found and of every band before the one it forces. The band code is a port, so a ring whose
        // band table is shifted so is one that the netlist allows.
        const VcoTable table(parameters.vco_points);
        const double target_hertz = 16 * base.reference_hertz;
        auto forced_case = [&](int direction, int moves, int found, double from_seconds) {
            const int reached = found + direction * moves;
            if (reached < 0 || reached > 31)
                throw Error("band " + std::to_string(found) + " leaves no room for " + std::to_string(moves) +
                            " band moves " + (direction > 0 ? "up" : "down"));
            const int code = direction > 0 ? 255 - fine_guard_codes : fine_guard_codes;
            const double shifted = std::sqrt(table.hertz(reached - direction, code) * table.hertz(reached, code));
            ForcedMoves forced;
            forced.direction = direction;
            forced.moves = moves;
            forced.from_seconds = from_seconds;
            forced.fraction = target_hertz / shifted - 1;
            return forced;
        };

        Codes long_codes;
        const std::vector<int> losses = codes_only ? std::vector<int>{codes_loss} : std::vector<int>{18, 6};
        const std::vector<std::pair<int, int>> cases =
            codes_only ? std::vector<std::pair<int, int>>{{0, 0}}
                       : std::vector<std::pair<int, int>>{{0, 0}, {1, 1}, {-1, 1}, {1, 2}, {-1, 2}};
        int found_band = -1;
        double search_end = -1;
        Bringup traced;
        for (int loss : losses) {
            double worst = 0;
            for (auto [direction, moves] : cases) {
                LinkSettings settings = base;
                settings.channel_loss_db = loss;
                settings.start_band = 0;
                const bool free = moves == 0;
                std::vector<double> jitter;
                if (loss == 18 && free && !codes_only)
                    jitter = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8};
                const double offset = loss == 18 && free ? 7.03 * random_jitter_ui * settings.ui_seconds : 0;
                ForcedMoves forced;
                std::string name = "free";
                if (!free) {
                    forced = forced_case(direction, moves, found_band, search_end);
                    name = std::string(direction > 0 ? "up" : "down") + std::to_string(moves);
                }
                const bool trace = options.has("trace-out") && loss == 18 && direction == -1 && moves == 2;
                meas::progress("link_loop", "bring-up on the " + std::to_string(loss) + " dB channel, " +
                                                (free ? std::string("free")
                                                      : std::to_string(moves) + " band move" + (moves > 1 ? "s " : " ") +
                                                            (direction > 0 ? "up" : "down") + ", ring stepped by " +
                                                            std::to_string(forced.fraction * 100) + "%"));
                Bringup run = bring_up(parameters, offsets, settings, 10e-6, jitter, offset, forced, trace);
                std::string prefix = "lock_" + std::to_string(loss) + "db_" + name + "_";
                meas::print_figure(prefix + "us", run.lock_seconds > 0 ? run.lock_seconds * 1e6 : -1);
                meas::print_figure(prefix + "restarts", run.restarts);
                meas::print_figure(prefix + "error_zero", run.error_zero);
                meas::print_figure(prefix + "errors", static_cast<double>(run.compared.errors));
                meas::print_figure(prefix + "bits", static_cast<double>(run.compared.bits));
                meas::print_figure(prefix + "band_found", run.band_after_search);
                meas::print_figure(prefix + "moves", run.moves_up + run.moves_down);
                if (!free)
                    meas::print_figure(prefix + "ring_step_pct", forced.fraction * 100);
                if (run.lock_seconds < 0)
                    throw Error("no lock within 200 us on the " + std::to_string(loss) + " dB channel, " + name);
                if (run.band_after_search < 0)
                    throw Error("the band search did not end inside the bias state, " + name);
                if (free) {
                    found_band = run.band_after_search;
                    search_end = run.enable_seconds + ring_step_cycles / base.reference_hertz;
                }
                const int wanted_up = direction > 0 ? moves : 0;
                const int wanted_down = direction < 0 ? moves : 0;
                if (run.band_after_search != found_band || run.moves_up != wanted_up || run.moves_down != wanted_down)
                    throw Error("the " + name + " case on the " + std::to_string(loss) + " dB channel found band " +
                                std::to_string(run.band_after_search) + " and moved " + std::to_string(run.moves_up) +
                                " up and " + std::to_string(run.moves_down) + " down, not " + std::to_string(wanted_up) +
                                " up and " + std::to_string(wanted_down) + " down from band " + std::to_string(found_band));
                worst = std::max(worst, run.lock_seconds);
                if (loss == codes_loss && free)
                    long_codes = run.codes;
                if (trace)
                    traced = run;
                if (loss == 18 && free && !codes_only) {
                    meas::print_figure("jtol_4mhz_uipp", run.jitter_uipp);
                    double half = 0.5 * std::min(run.compared.early_opening_volts, run.compared.late_opening_volts);
                    meas::print_figure("margin_bits", static_cast<double>(run.compared.bits));
                    meas::print_figure("margin_1e12_mv", (half - 7.03 * noise_volts) * 1e3);
                }
            }
            if (!codes_only)
                meas::print_figure(loss == 18 ? "lock_time_long_us" : "lock_time_short_us", worst * 1e6);
        }

        // Codes against time of the case with the most moves, for the training trace
        if (options.has("trace-out")) {
            if (traced.trace_times.empty())
                throw Error("--trace-out needs the runs of the model bench (--runs all)");
            write_trace(options.text("trace-out"), traced, options.text("corner", "tt"));
        }

        // Frequency offsets of both signs at which lock holds
        double held_positive = 0, held_negative = 0;
        for (int sign : {1, -1}) {
            if (codes_only)
                break;
            for (double ppm : {200.0, 400.0}) {
                LinkSettings settings = base;
                settings.data_ppm = sign * ppm;
                meas::progress("link_loop", "holding at " + std::to_string(static_cast<int>(sign * ppm)) + " ppm");
                Bringup run = bring_up(parameters, offsets, settings, 10e-6, {}, 0);
                bool held = run.lock_seconds > 0 && run.held;
                meas::print_figure("held_" + std::string(sign > 0 ? "plus_" : "minus_") +
                                       std::to_string(static_cast<int>(ppm)) + "ppm",
                                   held ? 1 : 0);
                if (!held)
                    break;
                (sign > 0 ? held_positive : held_negative) = ppm;
            }
        }
        if (!codes_only)
            meas::print_figure("ppm_held", std::min(held_positive, held_negative));

        // Codes the logic found, in the lane's format
        if (options.has("codes-out")) {
            write_codes(options.text("codes-out"), long_codes, options.text("corner", "tt"), codes_loss);
            std::ifstream in(options.text("codes-out"));
            std::string line;
            while (std::getline(in, line))
                if (!line.empty() && line[0] != '#')
                    std::fprintf(stderr, "link_loop: %s\n", line.c_str());
        }
    });
}
