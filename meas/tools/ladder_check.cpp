// Ladder against a distributed line
#include "../lib/error.hpp"
#include "../lib/ladder.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

#include <cmath>
#include <cstdio>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("ladder_check", [&] {
        Options options(argc, argv, {"deck", "section", "sections", "impedance", "up-to", "max-db", "max-deg"});
        const std::string name = options.text("section");
        long count = options.integer("sections");
        if (count < 1 || count > 100000)
            throw Error("--sections must be from 1 to 100000");
        double impedance = options.number("impedance", 50);
        double up_to = options.number("up-to");
        double max_db = options.number("max-db");
        double max_deg = options.number("max-deg");
        if (!(up_to > 0) || !(max_db > 0) || !(max_deg > 0))
            throw Error("--up-to, --max-db and --max-deg must be positive");

        ladder::Section section = ladder::load_section(options.text("deck"), name);
        progress("ladder_check", name + ": " + std::to_string(section.elements.size()) + " elements, " +
                                     std::to_string(count) + " sections between " + number_text(impedance) +
                                     " ohm");

        // Scan in 0.1 GHz steps to 64 GHz for the first step out of bounds
        double holds = 0;
        bool broken = false;
        for (int step = 1; step <= 640; ++step) {
            double frequency = step * 0.1e9;
            ladder::Deviation d = ladder::deviation(section, static_cast<int>(count), impedance, frequency);
            bool inside = std::fabs(d.error_db) <= max_db && std::fabs(d.error_deg) <= max_deg;
            if (!broken && inside)
                holds = frequency;
            broken = broken || !inside;
            if (step % 40 == 0 || step == 1 || step == 10 || step == 20 || step == 120) {
                char line[112];
                std::snprintf(line, sizeof line, "%5.1f GHz: ladder loss %6.2f dB, %+7.3f dB %+7.2f deg from the line",
                              frequency * 1e-9, d.ladder_loss_db, d.error_db, d.error_deg);
                progress("ladder_check", line);
            }
        }

        ladder::Deviation at = ladder::deviation(section, static_cast<int>(count), impedance, up_to);
        print_figure("ladder_error_db", at.error_db);
        print_figure("ladder_error_deg", at.error_deg);
        print_figure("ladder_holds_ghz", holds * 1e-9);
        if (holds < up_to)
            throw Error("the ladder leaves " + number_text(max_db) + " dB and " + number_text(max_deg) +
                        " degrees of the line at " + number_text(holds * 1e-9 + 0.1) + " GHz, below " +
                        number_text(up_to * 1e-9) + " GHz");
    });
}
