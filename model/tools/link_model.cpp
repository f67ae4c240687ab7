// Open-loop link run
#include "../lib/codes.hpp"
#include "../lib/error.hpp"
#include "../lib/link.hpp"
#include "../lib/margin.hpp"
#include "../lib/params.hpp"

#include "../../meas/lib/options.hpp"
#include "../../meas/lib/report.hpp"

#include <cmath>
#include <fstream>
#include <string>

using namespace model;

namespace {

void print_parameters(const LinkParameters& parameters, const Codes& codes, const LinkSettings& settings)
{
    const Femtoseconds ui = to_femtoseconds(settings.ui_seconds);

    // Print front-end cursors from the pulse peak
    for (const auto& [loss, pulse] : parameters.front_end) {
        Femtoseconds peak = 0;
        for (Femtoseconds time = 0; time < pulse.length_femtoseconds(); time += pulse.step_femtoseconds)
            if (pulse.at(time) > pulse.at(peak))
                peak = time;
        auto values = cursors(pulse, peak, ui, 3);
        auto taps = normalised_taps(values);
        std::string prefix = "frontend_" + std::to_string(loss) + "db_";
        meas::print_figure(prefix + "main_cursor_mv", values[0] * 1e3);
        meas::print_figure(prefix + "post_cursor_1_mv", values[1] * 1e3);
        meas::print_figure(prefix + "post_cursor_1_of_main", taps[0]);
        meas::print_figure(prefix + "pulse_sum_mv", dc_gain(pulse, peak % ui, ui) * 1e3);
        meas::print_figure(prefix + "fit_residual_mv_rms", parameters.front_end_fit_residual_volts.at(loss) * 1e3);
    }

    // Print IIR cursors to 1% of the sum, at data and edge instants
    const auto& taps = parameters.taps;
    for (std::size_t code = 0; code < taps.iir_full.size(); ++code) {
        Response part = weighted_sum(taps.iir_full[code], 1.0, taps.zero_weight, -1.0);
        Response from_clock = delayed(part, taps.clock_to_d_rise);
        int count = cursors_to_settle(from_clock, ui, ui, 0.01);
        Response pulse = pulse_from_step(from_clock, ui);
        std::string prefix = "iir_t" + std::to_string(code) + "_";
        meas::print_figure(prefix + "cursors_to_1pct", count);
        meas::print_figure(prefix + "cursor_1_mv", pulse.at(ui) * 1e3);
        meas::print_figure(prefix + "edge_1_mv", pulse.at(ui / 2) * 1e3);
        meas::print_figure(prefix + "edge_2_mv", pulse.at(ui + ui / 2) * 1e3);
        meas::print_figure(prefix + "sum_mv", from_clock.final_volts() * 1e3);
    }

    // Print the clock path at the codes
    VcoTable table(parameters.vco_points);
    double hertz = table.hertz(codes.band, codes.fine);
    meas::print_figure("vco_ghz_at_codes", hertz * 1e-9);
    // A vote lasts one VCO period, which is two UI
    meas::print_figure("cp_step_acquisition_ui", 2 * parameters.pump.acquisition_up_hertz / hertz);
    meas::print_figure("cp_step_tracking_ui", 2 * parameters.pump.tracking_up_hertz / hertz);
    meas::print_figure("clock_to_d_rise_ps", to_seconds(taps.clock_to_d_rise) * 1e12);
    meas::print_figure("clock_to_d_fall_ps", to_seconds(taps.clock_to_d_fall) * 1e12);
    meas::print_figure("ck_err_skew_ps", to_seconds(parameters.error_clock_skew) * 1e12);
}

}  // namespace

int main(int argc, char** argv)
{
    return meas::run_tool("link_model", [&] {
        meas::Options options(argc, argv,
                              {"params", "codes", "offsets", "channel", "preamble", "compared", "tail", "eye-bits",
                               "noise-mv", "rj-ui", "sj-uipp", "sj-mhz", "seed", "reference-eye-mv", "decisions-out"});

        // Read inputs
        LinkParameters parameters = load_parameters(options.text("params"), 1000);
        Codes codes = read_codes(options.text("codes"));
        SlicerOffsets offsets;
        if (options.has("offsets"))
            offsets = read_offsets(options.text("offsets"));
        LinkSettings settings;
        settings.channel_loss_db = static_cast<int>(options.integer("channel", 18));
        settings.preamble_bits = static_cast<std::size_t>(options.integer("preamble", 128));
        settings.compared_bits = static_cast<std::size_t>(options.integer("compared", 136));
        settings.tail_bits = static_cast<std::size_t>(options.integer("tail", 16));
        settings.eye_bits = static_cast<std::size_t>(options.integer("eye-bits", 136));
        settings.slicer_noise_volts_rms = options.number("noise-mv", 0) * 1e-3;
        settings.random_jitter_ui_rms = options.number("rj-ui", 0);
        settings.sinusoidal_jitter_uipp = options.number("sj-uipp", 0);
        settings.sinusoidal_jitter_hertz = options.number("sj-mhz", 0) * 1e6;
        settings.seed = static_cast<std::uint64_t>(options.integer("seed", 1));

        print_parameters(parameters, codes, settings);

        // State what the run assumes
        meas::print_figure("slicer_noise_mv_rms", settings.slicer_noise_volts_rms * 1e3);
        meas::print_figure("random_jitter_ui_rms", settings.random_jitter_ui_rms);
        meas::print_figure("sinusoidal_jitter_uipp", settings.sinusoidal_jitter_uipp);
        meas::print_figure("sinusoidal_jitter_mhz", settings.sinusoidal_jitter_hertz * 1e-6);
        if (!offsets.given)
            meas::progress("link_model", "no slicer offsets given, so every trip point is zero before trim");

        // Run open loop
        meas::progress("link_model", "running " + std::to_string(settings.preamble_bits + settings.compared_bits +
                                                                 settings.tail_bits) +
                                         " bits through the " + std::to_string(settings.channel_loss_db) +
                                         " dB channel");
        Link link(parameters, codes, offsets, settings);
        LinkResult result = link.run();

        // Write each decision against the index of the sent bit it aligns with
        if (options.has("decisions-out")) {
            std::ofstream out(options.text("decisions-out"));
            if (!out)
                throw Error("cannot write " + options.text("decisions-out"));
            out << "# sent_bit decision\n";
            for (std::size_t i = 0; i < result.decisions.size(); ++i)
                out << result.align_offset + i << ' ' << result.decisions[i] << '\n';
            if (!out)
                throw Error("cannot write " + options.text("decisions-out"));
        }

        meas::print_figure("model_bits_simulated", static_cast<double>(result.bits_simulated));
        meas::print_figure("errors", static_cast<double>(result.errors));
        meas::print_figure("bits", static_cast<double>(result.bits_compared));
        meas::print_figure("align_offset", static_cast<double>(result.align_offset));
        meas::print_figure("eye_height_mv", result.eye_height_volts * 1e3);
        meas::print_figure("eye_width_ui", result.eye_width_ui);
        meas::print_figure("eye_samples", static_cast<double>(result.eye_samples));
        meas::print_figure("eye_center_offset_ui", result.eye_center_ui);
        meas::print_figure("eye_height_all_bits_mv", result.eye_height_all_volts * 1e3);
        meas::print_figure("votes_up", static_cast<double>(result.votes_up));
        meas::print_figure("votes_down", static_cast<double>(result.votes_down));
        // Error-slicer eye on the same bits, in port codes, and the hits at the threshold in use
        if (!result.error_samples.volts.empty()) {
            MarginEdges edges = margin_edges(result.error_samples, offsets.error_volts, offsets.threshold_step_volts, 0);
            HitRatio at_code = hit_ratios(result.error_samples, offsets.error_volts,
                                          offsets.threshold_step_volts)[static_cast<std::size_t>(codes.err_threshold + 63)];
            meas::print_figure("err_samples", static_cast<double>(result.error_samples.volts.size()));
            meas::print_figure("err_ones", static_cast<double>(edges.ones));
            meas::print_figure("err_zeros", static_cast<double>(edges.zeros));
            meas::print_figure("err_lowest_one_mv", edges.lowest_one_volts * 1e3);
            meas::print_figure("err_highest_zero_mv", edges.highest_zero_volts * 1e3);
            meas::print_figure("err_upper_edge_port_code", edges.upper);
            meas::print_figure("err_lower_edge_port_code", edges.lower);
            meas::print_figure("err_upper_hits", static_cast<double>(at_code.upper_hits));
            meas::print_figure("err_lower_hits", static_cast<double>(at_code.lower_hits));
        }
        meas::print_figure("model_cpu_s", result.cpu_seconds);
        if (result.cpu_seconds > 0)
            meas::print_figure("bits_per_cpu_s", result.bits_simulated / result.cpu_seconds);
        if (options.has("reference-eye-mv")) {
            double reference = options.number("reference-eye-mv");
            if (!(reference > 0))
                throw Error("the reference eye height must be positive");
            meas::print_figure("eye_model_error_pct",
                               100.0 * std::abs(result.eye_height_volts * 1e3 - reference) / reference);
        }
    });
}
