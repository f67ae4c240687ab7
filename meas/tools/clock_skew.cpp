// Quadrature error and error-clock skew
#include "../lib/clock_skew.hpp"
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("clock_skew", [&] {
        Options options(argc, argv, {"wave", "clocks", "err", "threshold", "from", "to", "overlap", "stage-in", "stage-out",
                                     "stage-edge"});

        auto clocks = split_list(options.text("clocks"));
        Wave wave = Wave::load(options.text("wave"));
        ClockSkew skew = clock_skew(wave, clocks, options.text("err"), options.number("threshold", 0.35),
                                    options.number("from"), options.number("to"));
        progress("clock_skew", std::to_string(skew.edges) + " ck0 edges, " + std::to_string(skew.err_edges) +
                                   " ck_err edges, period " + number_text(skew.period * 1e12) + " ps");

        print_figure("quad_error_ps", skew.quad_error * 1e12);
        print_figure("ck90_error_ps", skew.phase_error[0] * 1e12);
        print_figure("ck180_error_ps", skew.phase_error[1] * 1e12);
        print_figure("ck270_error_ps", skew.phase_error[2] * 1e12);
        print_figure("err_skew_ps", skew.err_skew * 1e12);

        // Duty and overlap, on request
        double threshold = options.number("threshold", 0.35);
        if (options.has("overlap")) {
            ClockDuty duty = clock_duty(wave, clocks, split_list(options.text("overlap")), threshold,
                                        options.number("from"), options.number("to"));
            const char* names[] = {"ck0", "ck90", "ck180", "ck270"};
            print_figure("clock_ghz", 1e-9 / skew.period);
            for (std::size_t k = 0; k < duty.duty.size() && k < 4; ++k)
                print_figure(std::string("duty_") + names[k] + "_pct", duty.duty[k] * 100);
            print_figure("duty_min_pct", duty.duty_min * 100);
            print_figure("duty_max_pct", duty.duty_max * 100);
            print_figure("overlap_ps", duty.overlap * 1e12);
        }
        if (options.has("stage-in") != options.has("stage-out"))
            throw Error("give both --stage-in and --stage-out, or neither");
        if (options.has("stage-edge") && !options.has("stage-in"))
            throw Error("--stage-edge needs --stage-in and --stage-out");
        if (options.has("stage-in")) {
            std::string edge = options.text("stage-edge", "both");
            if (edge != "both" && edge != "fall")
                throw Error("--stage-edge must be both or fall, got '" + edge + "'");
            double headroom = stage_headroom(wave, split_list(options.text("stage-in")),
                                             split_list(options.text("stage-out")), threshold,
                                             options.number("from"), options.number("to"),
                                             edge == "fall" ? StageEdges::falling : StageEdges::both);
            print_figure("headroom_mv", headroom * 1e3);
        }
    });
}
