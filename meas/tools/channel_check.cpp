// Channel S21 against its transient pulse
#include "../lib/channel_pulse.hpp"
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("channel_check", [&] {
        Options options(argc, argv, {"s21", "pulse", "max-error-pct", "ui", "step"});
        double max_error_pct = options.number("max-error-pct", 5.0);
        channel::CompareOptions compare_options;
        compare_options.unit_interval = options.number("ui", compare_options.unit_interval);
        compare_options.step = options.number("step", compare_options.step);

        // Read both records
        auto spectrum = channel::read_spectrum(options.text("s21"));
        progress("channel_check", std::to_string(spectrum.frequency.size()) +
                                      " S21 points up to " +
                                      number_text(spectrum.frequency.back() * 1e-9) + " GHz");
        auto waveform = channel::read_waveform(options.text("pulse"));
        progress("channel_check", std::to_string(waveform.time.size()) +
                                      " transient points up to " +
                                      number_text(waveform.time.back() * 1e9) + " ns");

        // Compare the two pulse responses
        auto result = channel::compare(spectrum, waveform, compare_options);
        print_figure("pulse_peak_ac", result.peak_ac);
        print_figure("pulse_peak_tran", result.peak_tran);
        print_figure("pulse_peak_time_ns", result.peak_time * 1e9);
        print_figure("pulse_rms_error_pct", result.rms_error_pct);

        if (result.rms_error_pct > max_error_pct)
            throw Error("rms error " + number_text(result.rms_error_pct) + " % is above " +
                        number_text(max_error_pct) + " %");
        progress("channel_check", "rms error within " + number_text(max_error_pct) + " %");
    });
}
