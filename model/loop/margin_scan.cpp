// Eye-margin sweep of the logic on the model of a corner
#include "../lib/codes.hpp"
#include "../lib/error.hpp"
#include "../lib/link.hpp"
#include "../lib/margin.hpp"
#include "../lib/netlist.hpp"
#include "../lib/params.hpp"
#include "rx_ctrl_logic.hpp"
#include "watch.hpp"

#include "../../meas/lib/options.hpp"
#include "../../meas/lib/report.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>

using namespace model;

namespace {

// Signed code of a sign-magnitude threshold field
int threshold_code(unsigned field)
{
    return (field & 0x40u) ? -static_cast<int>(field & 0x3fu) : static_cast<int>(field & 0x3fu);
}

int edge_code(unsigned field)
{
    return static_cast<signed char>(static_cast<unsigned char>(field & 0xffu));
}

}  // namespace

int main(int argc, char** argv)
{
    return meas::run_tool("margin_scan", [&] {
        meas::Options options(argc, argv, {"params", "offsets", "netlist", "channel", "noise-mv", "rj-ui", "out"});
        const int loss = static_cast<int>(options.integer("channel", 18));
        if (loss != 18 && loss != 6)
            throw Error("--channel must be 18 or 6, not " + std::to_string(loss));

        // Read inputs
        LinkParameters parameters = load_parameters(options.text("params"), 1000);
        SlicerOffsets offsets = read_offsets(options.text("offsets"));
        LinkSettings settings;
        settings.error_slot = MODEL_ERR_SLOT;
        settings.channel_loss_db = loss;
        settings.start_band = 0;
        settings.slicer_noise_volts_rms = options.number("noise-mv", 1.0) * 1e-3;
        settings.random_jitter_ui_rms = options.number("rj-ui", 0.01);
        settings.iir_hold_port = iir_hold_in_netlist(split_paths(options.text("netlist")));
        meas::print_figure("slicer_noise_mv_rms", settings.slicer_noise_volts_rms * 1e3);
        meas::print_figure("random_jitter_ui_rms", settings.random_jitter_ui_rms);
        meas::print_figure("threshold_step_mv", offsets.threshold_step_volts * 1e3);
        meas::print_figure("error_slicer_offset_mv", offsets.error_volts * 1e3);

        RxCtrlLogic logic;
        Watch watch(logic);
        Codes start;
        start.band = settings.start_band;
        Link link(parameters, start, offsets, settings);
        link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });

        // Bring up, command a sweep 2 us after lock, and wait for its outcome
        double lock = -1, command = -1, finished = -1;
        int zero = 0, threshold = 0;
        unsigned status = 0;
        bool lock_lost = false;
        CompareResult compared;
        meas::progress("margin_scan", "bring-up on the " + std::to_string(loss) + " dB channel from band 0");
        link.run_loop(300e-6, [&](Link& running, const RxCtrlPorts& ports, double seconds) {
            State before = watch.state();
            watch.step(ports, seconds);
            if (watch.state() != before) {
                char line[120];
                std::snprintf(line, sizeof line, "%.2f us: state %d, band %d, fine %d", seconds * 1e6,
                              static_cast<int>(watch.state()), ports.band_o, ports.fine_o);
                meas::progress("margin_scan", line);
            }
            if (lock < 0) {
                if (ports.lock_o)
                    lock = seconds;
                return seconds < 200e-6;
            }
            if (!ports.lock_o) {
                lock_lost = true;
                return false;
            }
            if (command < 0) {
                if (seconds < lock + 2e-6)
                    return true;
                zero = threshold_code(logic.read(Register::error_zero));
                threshold = threshold_code(logic.read(Register::threshold));
                logic.write(Register::margin_command, 1);
                running.start_error_record();
                running.start_compare();
                command = seconds;
                return true;
            }
            status = logic.read(Register::margin_status);
            if (logic.writing() || (status & 0x1u))
                return true;
            finished = seconds;
            running.stop_error_record();
            compared = running.compare_result();
            return false;
        });
        if (lock < 0)
            throw Error("no lock within 200 us");
        if (lock_lost)
            throw Error("lock was lost during the sweep");
        if (finished < 0 || !(status & 0x2u))
            throw Error("the sweep did not end done, status " + std::to_string(status));

        // The monitor's edges against the model's own eye at the error-slicer instants
        const unsigned upper_field = logic.read(Register::margin_upper);
        const unsigned lower_field = logic.read(Register::margin_lower);
        const int upper = edge_code(upper_field), lower = edge_code(lower_field);
        const ErrorSamples& samples = link.error_samples();
        MarginEdges edges = margin_edges(samples, offsets.error_volts, offsets.threshold_step_volts, zero);
        std::vector<HitRatio> ratios = hit_ratios(samples, offsets.error_volts, offsets.threshold_step_volts);
        const double step_mv = offsets.threshold_step_volts * 1e3;
        meas::print_figure("lock_us", lock * 1e6);
        meas::print_figure("error_zero", zero);
        meas::print_figure("lms_threshold_port_code", threshold);
        meas::print_figure("sweep_us", (finished - command) * 1e6);
        meas::print_figure("sweep_bits", static_cast<double>(compared.bits));
        meas::print_figure("sweep_bit_errors", static_cast<double>(compared.errors));
        meas::print_figure("error_samples", static_cast<double>(samples.volts.size()));
        meas::print_figure("monitor_upper_code", upper);
        meas::print_figure("monitor_upper_found", (upper_field & 0x100u) ? 1 : 0);
        meas::print_figure("monitor_lower_code", lower);
        meas::print_figure("monitor_lower_found", (lower_field & 0x100u) ? 1 : 0);
        meas::print_figure("monitor_upper_mv", upper * step_mv);
        meas::print_figure("monitor_lower_mv", lower * step_mv);
        meas::print_figure("model_upper_code", edges.upper);
        meas::print_figure("model_lower_code", edges.lower);
        meas::print_figure("model_lowest_one_mv", edges.lowest_one_volts * 1e3);
        meas::print_figure("model_highest_zero_mv", edges.highest_zero_volts * 1e3);
        meas::print_figure("edge_difference_codes", std::max(std::abs(upper - edges.upper), std::abs(lower - edges.lower)));

        // Hit ratio at every port code, with the codes and volts from the slicer's zero
        std::ofstream out(options.text("out"));
        if (!out)
            throw Error("cannot write " + options.text("out"));
        out << "# Eye-margin sweep on the " << loss << " dB channel, model, error samples " << samples.volts.size() << "\n";
        out << "# monitor_upper " << upper << " monitor_lower " << lower << " model_upper " << edges.upper
            << " model_lower " << edges.lower << " zero " << zero << " step_mv " << step_mv << " offset_mv "
            << offsets.error_volts * 1e3 << "\n";
        out << "# port_code code_from_zero mv_from_zero upper_hit_ratio lower_hit_ratio\n";
        for (const HitRatio& ratio : ratios) {
            char line[120];
            std::snprintf(line, sizeof line, "%d %d %.3f %.6f %.6f\n", ratio.port_code, ratio.port_code - zero,
                          (ratio.port_code - zero) * step_mv, ratio.upper, ratio.lower);
            out << line;
        }
        if (!out)
            throw Error("cannot write " + options.text("out"));
    });
}
