// Band table interpolation check
#include "../lib/error.hpp"
#include "../lib/params.hpp"

#include "../../meas/lib/options.hpp"
#include "../../meas/lib/report.hpp"
#include "../../meas/lib/wave.hpp"

#include <string>

using namespace model;

int main(int argc, char** argv)
{
    return meas::run_tool("band_check", [&] {
        meas::Options options(argc, argv, {"table", "kept"});

        // Read every band and keep the named ones
        std::vector<VcoPoint> measured = read_band_table(options.text("table"));
        std::vector<int> kept;
        for (const std::string& word : meas::split_list(options.text("kept", "0,31")))
            kept.push_back(static_cast<int>(meas::parse_number(word, "--kept")));
        meas::progress("band_check", std::to_string(measured.size()) + " points, interpolated from " +
                                         std::to_string(kept.size()) + " bands");

        // Compare the interpolated table with every point
        InterpolationError error = band_interpolation_error(measured, kept);
        meas::print_figure("band_interpolation_above_pct", error.above * 100);
        meas::print_figure("band_interpolation_below_pct", error.below * 100);
        meas::print_figure("band_interpolation_above_band", error.band_above);
        meas::print_figure("band_interpolation_below_band", error.band_below);
    });
}
