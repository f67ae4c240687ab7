// Quadrature error and error-clock skew
#include "../lib/clock_skew.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("clock_skew", [&] {
        Options options(argc, argv, {"wave", "clocks", "err", "threshold", "from", "to"});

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
    });
}
