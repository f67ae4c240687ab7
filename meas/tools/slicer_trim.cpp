// Slicer trim range and residual offset
#include "../lib/error.hpp"
#include "../lib/mismatch.hpp"
#include "../lib/nodeset.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/spice_pipe.hpp"
#include "../lib/trip.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

using namespace meas;

namespace {

const char* const tool = "slicer_trim";

// The deck holds the circuit only. Its sources vip and vin drive the inputs,
// vt0 to vt5 carry the trim bits, the parameter dvt sets the slicer's offset,
// and q is the held decision.
class Bench {
public:
    Bench(SpicePipe& spice, std::string deck, double vdd, std::string tran)
        : spice_(spice), deck_(std::move(deck)), vdd_(vdd), tran_(std::move(tran))
    {
        std::ifstream in(deck_);
        std::ostringstream text;
        text << in.rdbuf();
        if (!in || text.str().empty())
            throw Error("cannot read the deck " + deck_);
        deck_text_ = text.str();
        spice_.run("source " + deck_);
    }

    void offset(double dvt_mv)
    {
        dvt_mv_ = dvt_mv;
        spice_.run("alterparam dvt=" + number_text(dvt_mv * 1e-3) + "\nreset");
    }

    bool decide(double cm, double input_mv, int code)
    {
        use(code);
        std::string commands = levels(cm, input_mv, code) + "tran " + tran_ + "\nlet qend = v(q)[length(v(q))-1]";
        double q = spice_.value(commands, "qend");
        ++decisions;
        if (q > 0.1 * vdd_ && q < 0.9 * vdd_)
            ++unsettled;
        return q > 0.5 * vdd_;
    }

    void settle(double cm);

    int decisions = 0;
    int unsettled = 0;

private:
    void use(int code);

    std::string levels(double cm, double input_mv, int code) const
    {
        std::ostringstream commands;
        commands << "alter vip dc=" << number_text(cm + 0.5e-3 * input_mv) << '\n';
        commands << "alter vin dc=" << number_text(cm - 0.5e-3 * input_mv) << '\n';
        int magnitude = std::abs(code);
        for (int bit = 0; bit < 5; ++bit)
            commands << "alter vt" << bit << " dc=" << (((magnitude >> bit) & 1) ? vdd_ : 0.0) << '\n';
        commands << "alter vt5 dc=" << (code < 0 ? vdd_ : 0.0) << '\n';
        return commands.str();
    }

    SpicePipe& spice_;
    std::string deck_;
    std::string deck_text_;
    double vdd_;
    std::string tran_;
    double dvt_mv_ = 0;
    NodeVoltages settled_;
    std::map<int, std::string> guesses_;
    int loaded_ = 0;
    bool guessing_ = false;
};

// Solve the end of one settled cycle at trim code 0, clock low and both latches holding
// a 1, as the operating-point guess of every decision. With its trim network moved to a
// decision's code, an operating point converges in about 10 Newton steps instead of a gmin
// ramp of about 500, and the latches start every decision from a defined state instead of
// their metastable balance.
void Bench::settle(double cm)
{
    // names of every node
    std::vector<std::string> nodes;
    for (const std::string& line : spice_.run(levels(cm, 100, 0) + "op\nprint all")) {
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos || line.find(' ') < equals)
            continue;
        std::string name = line.substr(0, equals);
        if (name.find('#') == std::string::npos && name != "time")
            nodes.push_back(name);
    }
    if (nodes.empty())
        throw Error("the operating point of " + deck_ + " printed no node");

    // settle one cycle and read the end, before the clock rises again at 255 ps
    std::ostringstream commands;
    commands << "tran 2p 245p 0 2p";
    for (const std::string& node : nodes)
        commands << "\nprint v(" << node << ")[length(time)-1]";
    settled_.clear();
    for (const std::string& line : spice_.run(commands.str())) {
        std::size_t equals = line.find(")[length(time)-1] = ");
        if (line.compare(0, 2, "v(") == 0 && equals != std::string::npos)
            settled_[line.substr(2, equals - 2)] = parse_number(line.substr(equals + 20), "settled " + line);
    }
    if (settled_.size() != nodes.size())
        throw Error("the settled cycle gave " + std::to_string(settled_.size()) + " of " + std::to_string(nodes.size())
                    + " nodes");

    // The trim network must still follow the ladder model that moves it to other codes
    double difference =
        largest_difference(slicer_trim_nodes("xdut", 0, vdd_, settled_.at("in_p"), settled_.at("in_n")), settled_);
    if (difference > 0.05)
        throw Error("the trim network is " + number_text(difference * 1e3) +
                    " mV from its ladder model, so the model in meas/lib/nodeset.cpp no longer follows the slicer");
    guesses_.clear();
    guessing_ = true;
    loaded_ = 1;  // any code other than 0 loads the guess
    use(0);
}

// Load the deck with the settled guess at this trim code, and set the offset again
void Bench::use(int code)
{
    if (!guessing_ || code == loaded_)
        return;
    auto found = guesses_.find(code);
    if (found == guesses_.end()) {
        NodeVoltages nodes = settled_;
        for (const auto& [node, value] :
             slicer_trim_nodes("xdut", code, vdd_, settled_.at("in_p"), settled_.at("in_n")))
            nodes[node] = value;
        std::string path = deck_ + ".code" + std::to_string(code);
        std::ofstream file(path);
        file << deck_with_nodeset(deck_text_, nodes, "operating-point guess at trim code " + std::to_string(code));
        file.close();
        if (!file)
            throw Error("cannot write " + path);
        found = guesses_.emplace(code, path).first;
    }
    spice_.run("remcirc\nsource " + found->second);
    loaded_ = code;
    offset(dvt_mv_);
}

struct TrimEnds {
    double zero_mv, positive_mv, negative_mv, lsb_mv;
};

// trip points at codes 0 and both ends
TrimEnds trim_ends(Bench& bench, double cm, int max_code, double resolution)
{
    auto at_code = [&](int code) { return [&bench, cm, code](double mv) { return bench.decide(cm, mv, code); }; };
    double zero = find_trip(at_code(0), -4, 4, resolution).trip_mv;
    double top = find_trip(at_code(max_code), 40, 88, resolution).trip_mv;
    double bottom = find_trip(at_code(-max_code), -88, -40, resolution).trip_mv;
    return {zero, top - zero, zero - bottom, (top - bottom) / (2 * max_code)};
}

}  // namespace

int main(int argc, char** argv)
{
    return run_tool(tool, [&] {
        Options options(argc, argv, {"deck", "table", "instance", "vdd", "cm-cal", "cm-run", "max-code",
                                     "resolution", "tran", "log", "seeds-out", "ngspice"});
        const double vdd = options.number("vdd");
        const double cm_cal = options.number("cm-cal");
        const double cm_run = options.number("cm-run");
        const int max_code = static_cast<int>(options.integer("max-code", 31));
        const double resolution = options.number("resolution", 0.25);
        const std::string instance = options.text("instance", "xse");
        MismatchTable table = load_mismatch(options.text("table"));

        // fail early on an unknown instance
        table.offset_mv(table.seeds.front().name, instance);

        // Measure at the run common mode too, unless it is within a millivolt of calibration
        const bool two_modes = std::fabs(cm_run - cm_cal) > 1e-3;
        SpicePipe spice(options.text("ngspice", "ngspice"), options.text("log"));
        Bench bench(spice, options.text("deck"), vdd, options.text("tran", "2p 125p 0 2p"));

        // trim range without mismatch
        progress(tool, "trim ends at the calibration common mode " + number_text(cm_cal) + " V");
        bench.offset(0);
        bench.settle(cm_cal);
        TrimEnds cal = trim_ends(bench, cm_cal, max_code, resolution);
        TrimEnds run = cal;
        if (two_modes) {
            progress(tool, "trim ends at the run common mode " + number_text(cm_run) + " V");
            run = trim_ends(bench, cm_run, max_code, resolution);
        }

        // sign and scale of dvt, +10 mV at code 0
        bench.offset(10);
        double shifted = find_trip([&](double mv) { return bench.decide(cm_cal, mv, 0); }, 6, 14, resolution).trip_mv;
        bench.offset(0);

        print_figure("trip_code0_mv", cal.zero_mv);
        print_figure("trip_per_dvt", (shifted - cal.zero_mv) / 10);
        print_figure("trim_positive_cal_mv", cal.positive_mv);
        print_figure("trim_negative_cal_mv", cal.negative_mv);
        print_figure("trim_lsb_mv", cal.lsb_mv);
        if (two_modes) {
            print_figure("trim_positive_run_mv", run.positive_mv);
            print_figure("trim_negative_run_mv", run.negative_mv);
            print_figure("trim_lsb_run_mv", run.lsb_mv);
        }
        print_figure("trim_positive_mv", std::min(cal.positive_mv, run.positive_mv));
        print_figure("trim_negative_mv", std::min(cal.negative_mv, run.negative_mv));

        // calibrate every seed, then find its trip point
        std::vector<SeedTrip> at_cal, at_run, worst_of_both;
        std::ostringstream rows;
        rows << "seed name dvt_mv code trip_cal_mv trip_run_mv\n";
        int saturated = 0;
        double square_sum = 0;
        for (const MismatchSeed& seed : table.seeds) {
            double dvt = table.offset_mv(seed.name, instance);
            square_sum += dvt * dvt;
            bench.offset(dvt);
            TrimResult trim = search_trim([&](int code) { return bench.decide(cm_cal, 0, code); }, max_code);
            if (trim.saturated)
                ++saturated;
            auto at = [&](double cm) { return [&bench, cm, &trim](double mv) { return bench.decide(cm, mv, trim.code); }; };
            // The search leaves the trip point within a step above zero, and the
            // run common mode moves it little, so both windows start narrow.
            double trip_cal = find_trip(at(cm_cal), -0.5, 3.5, resolution).trip_mv;
            double trip_run = two_modes ? find_trip(at(cm_run), trip_cal - 0.75, trip_cal + 0.75, resolution).trip_mv
                                        : trip_cal;
            at_cal.push_back({seed.name, trip_cal});
            at_run.push_back({seed.name, trip_run});
            worst_of_both.push_back({seed.name, std::fabs(trip_run) > std::fabs(trip_cal) ? trip_run : trip_cal});

            char row[160];
            std::snprintf(row, sizeof row, "%d %s %.3f %d %.3f %.3f", seed.number, seed.name.c_str(), dvt, trim.code,
                          trip_cal, trip_run);
            rows << row << '\n';
            progress(tool, std::string("seed ") + row + (trim.saturated ? " (trim saturated)" : ""));
        }
        if (options.has("seeds-out")) {
            std::ofstream out(options.text("seeds-out"));
            out << rows.str();
            if (!out)
                throw Error("cannot write " + options.text("seeds-out"));
        }

        const SeedTrip& worst = worst_seed(worst_of_both);
        int worst_number = table.seed(worst.seed).number;
        progress(tool, "worst seed " + worst.seed + " (" + std::to_string(worst_number) + ")");
        std::printf("worst seed: %s\n", worst.seed.c_str());
        print_figure("residual_offset_cal_mv", std::fabs(worst_seed(at_cal).trip_mv));
        if (two_modes)
            print_figure("residual_offset_run_mv", std::fabs(worst_seed(at_run).trip_mv));
        print_figure("residual_offset_mv", std::fabs(worst.trip_mv));
        print_figure("worst_seed", worst_number);
        print_figure("seeds", static_cast<double>(table.seeds.size()));
        print_figure("dvt_rms_mv", std::sqrt(square_sum / table.seeds.size()));
        print_figure("trim_saturated_seeds", saturated);
        print_figure("decisions", bench.decisions);
        print_figure("unsettled_decisions", bench.unsettled);
        print_figure("ngspice_cpu_s", spice.close());
    });
}
