// VCO drift after lock
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/vco.hpp"

#include <cmath>
#include <cstdio>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("vco_drift", [&] {
        Options options(argc, argv, {"cases", "target"});
        double target = options.number("target", 4e9);

        // Every case is NAME=LOCK_TABLE:HOLD_TABLE
        auto cases = split_list(options.text("cases"));
        if (cases.empty())
            throw Error("--cases lists no case");
        DriftCase worst;
        bool first = true;
        for (const std::string& item : cases) {
            auto equals = item.find('=');
            auto colon = item.find(':', equals == std::string::npos ? 0 : equals);
            if (equals == std::string::npos || colon == std::string::npos || equals == 0 ||
                colon == equals + 1 || colon + 1 == item.size())
                throw Error("case '" + item + "' is not NAME=LOCK_TABLE:HOLD_TABLE");
            std::string name = item.substr(0, equals);
            BandTable lock = BandTable::load(item.substr(equals + 1, colon - equals - 1));
            BandTable hold = BandTable::load(item.substr(colon + 1));
            DriftCase result = drift_case(name, lock, hold, target);

            char lock_code[32] = "not measured";
            if (!std::isnan(result.lock_code))
                std::snprintf(lock_code, sizeof lock_code, "%.1f", result.lock_code);
            char line[192];
            std::snprintf(line, sizeof line, "%s: band %d, fine %s at lock, %.1f held, room %.1f codes (%.2f%%)",
                          name.c_str(), result.band, lock_code, result.hold_code, result.room_codes,
                          result.room_pct);
            progress("vco_drift", line);
            if (first || result.room_codes < worst.room_codes)
                worst = result;
            first = false;
        }
        progress("vco_drift", "least room in case " + worst.name);
        print_figure("drift_room_codes", worst.room_codes);
        print_figure("drift_room_pct", worst.room_pct);
        print_figure("drift_band", worst.band);
        print_figure("drift_hold_code", worst.hold_code);
    });
}
