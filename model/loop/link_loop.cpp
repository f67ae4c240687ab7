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
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

using namespace model;

namespace {

struct Bringup {
    double lock_seconds = -1;
    int restarts = 0;
    bool held = false;
    int error_zero = 0;
    Codes codes;
    CompareResult compared;
    double jitter_uipp = 0;
};

// One bring-up from supply-good, then lock held over a window, then a stepped jitter sweep
Bringup bring_up(const LinkParameters& parameters, const SlicerOffsets& offsets, LinkSettings settings,
                 double hold_seconds, const std::vector<double>& jitter_steps, double compare_offset_seconds)
{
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
    link.run_loop(
        200e-6 + hold_seconds + dwell * static_cast<double>(jitter_steps.size()) + 20e-6,
        [&](Link& running, const RxCtrlPorts& ports, double seconds) {
            State before = watch.state();
            watch.step(ports, seconds);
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

}  // namespace

int main(int argc, char** argv)
{
    return meas::run_tool("link_loop", [&] {
        meas::Options options(argc, argv, {"params", "offsets", "corner", "codes-out", "noise-mv", "rj-ui", "ppm-list", "runs",
                                             "codes-channel", "netlist"});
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

        // Lock time on both channels from either end of the band range
        Codes long_codes;
        const std::vector<int> losses = codes_only ? std::vector<int>{codes_loss} : std::vector<int>{18, 6};
        const std::vector<int> bands = codes_only ? std::vector<int>{0} : std::vector<int>{0, 31};
        for (int loss : losses) {
            double worst = 0;
            for (int band : bands) {
                LinkSettings settings = base;
                settings.channel_loss_db = loss;
                settings.start_band = band;
                std::vector<double> jitter;
                if (loss == 18 && band == 0 && !codes_only)
                    jitter = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8};
                const double offset = loss == 18 && band == 0 ? 7.03 * random_jitter_ui * settings.ui_seconds : 0;
                meas::progress("link_loop", "bring-up on the " + std::to_string(loss) + " dB channel from band " +
                                                std::to_string(band));
                Bringup run = bring_up(parameters, offsets, settings, 10e-6, jitter, offset);
                std::string prefix = "lock_" + std::to_string(loss) + "db_band" + std::to_string(band) + "_";
                meas::print_figure(prefix + "us", run.lock_seconds > 0 ? run.lock_seconds * 1e6 : -1);
                meas::print_figure(prefix + "restarts", run.restarts);
                meas::print_figure(prefix + "error_zero", run.error_zero);
                meas::print_figure(prefix + "errors", static_cast<double>(run.compared.errors));
                meas::print_figure(prefix + "bits", static_cast<double>(run.compared.bits));
                if (run.lock_seconds < 0)
                    throw Error("no lock within 200 us on the " + std::to_string(loss) + " dB channel from band " +
                                std::to_string(band));
                worst = std::max(worst, run.lock_seconds);
                if (loss == codes_loss && band == 0)
                    long_codes = run.codes;
                if (loss == 18 && band == 0 && !codes_only) {
                    meas::print_figure("jtol_4mhz_uipp", run.jitter_uipp);
                    double half = 0.5 * std::min(run.compared.early_opening_volts, run.compared.late_opening_volts);
                    meas::print_figure("margin_bits", static_cast<double>(run.compared.bits));
                    meas::print_figure("margin_1e12_mv", (half - 7.03 * noise_volts) * 1e3);
                }
            }
            if (!codes_only)
                meas::print_figure(loss == 18 ? "lock_time_long_us" : "lock_time_short_us", worst * 1e6);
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
