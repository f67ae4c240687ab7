// VCO band table
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/vco.hpp"

#include <cstdio>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("vco_bands", [&] {
        Options options(argc, argv, {"wave", "clocks", "threshold", "steps", "settle", "target", "fine-codes",
                                     "table-out", "figures"});

        // Pair the waves with their steps
        auto waves = split_list(options.text("wave"));
        auto step_files = split_list(options.text("steps"));
        if (waves.size() != step_files.size())
            throw Error("--wave names " + std::to_string(waves.size()) + " files and --steps " +
                        std::to_string(step_files.size()) + ", one steps file a wave is needed");
        auto clock_names = split_list(options.text("clocks"));
        double target = options.number("target", 4e9);
        auto codes = split_list(options.text("fine-codes", "0,128,255"));
        if (codes.size() != 3)
            throw Error("--fine-codes takes three codes, low, middle and high");

        // Measure every step of every wave
        std::vector<TablePoint> points;
        for (std::size_t i = 0; i < waves.size(); ++i) {
            auto steps = read_steps(step_files[i]);
            Wave wave = Wave::load(waves[i]);
            std::vector<Trace> clocks;
            for (const std::string& name : clock_names)
                clocks.push_back(wave.trace(name));
            auto measured = measure_steps(clocks, options.number("threshold"), steps, options.number("settle"));
            points.insert(points.end(), measured.begin(), measured.end());
        }
        for (const TablePoint& point : points) {
            char line[80];
            std::snprintf(line, sizeof line, "band %2d fine %3d  %.4f GHz", point.band, point.fine,
                          point.frequency / 1e9);
            progress("vco_bands", line);
        }
        BandTable table(points, static_cast<int>(parse_number(codes[0], "--fine-codes")),
                        static_cast<int>(parse_number(codes[1], "--fine-codes")),
                        static_cast<int>(parse_number(codes[2], "--fine-codes")));
        if (options.has("table-out"))
            table.save(options.text("table-out"));

        // Figures over the whole table, or the nearest band alone
        std::string wanted = options.text("figures", "yes");
        if (wanted != "yes" && wanted != "no" && wanted != "nearest")
            throw Error("--figures takes yes, no or nearest");
        if (wanted == "no")
            return;
        if (wanted == "nearest") {
            int nearest = table.nearest_band(target);
            print_figure("nearest_band", nearest);
            print_figure("nearest_band_ghz", table.frequency(nearest, table.fine_mid()) / 1e9);
            return;
        }
        BandFigures figures = band_figures(table, target);
        progress("vco_bands", "least overlap between bands " + std::to_string(figures.overlap_band) + " and " +
                                  std::to_string(figures.overlap_band + 1));
        progress("vco_bands", "largest step between bands " + std::to_string(figures.step_band) + " and " +
                                  std::to_string(figures.step_band + 1));
        char place[120];
        std::snprintf(place, sizeof place, "middle code at %.4f to %.4f of the fine range in the complete bands",
                      figures.middle_fraction_min, figures.middle_fraction_max);
        progress("vco_bands", place);
        print_figure("band_error_pct", figures.band_error_pct);
        print_figure("nearest_band", figures.nearest_band);
        print_figure("nearest_band_ghz", figures.nearest_frequency / 1e9);
        print_figure("nearest_band_fine_code", table.fine_code_at(figures.nearest_band, target));
        print_figure("overlap_pct", figures.overlap_pct);
        print_figure("fine_range_min_pct", figures.fine_range_min_pct);
        print_figure("band_step_max_pct", figures.band_step_max_pct);
        print_figure("fine_over_step", figures.fine_over_step);
    });
}
