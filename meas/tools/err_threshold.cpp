// Error slicer threshold range, step, non-linearity and settling
#include "../lib/error.hpp"
#include "../lib/nodeset.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/spice_pipe.hpp"
#include "../lib/threshold.hpp"
#include "../lib/trip.hpp"
#include "../lib/wave.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

using namespace meas;
using namespace meas::threshold;

namespace {

const char* const tool = "err_threshold";
const int max_code = 63;
const int middle_code = 32;

// The deck holds the circuit only. Two sources drive the inputs, seven carry
// the code bits (magnitude h0 to h5, sign h6), and q is the held decision.
class Bench {
public:
    Bench(SpicePipe& spice, const Options& options)
        : spice_(spice),
          vdd_(options.number("vdd")),
          cm_(options.number("cm")),
          tran_(options.text("tran", "1p 200p 0 2p")),
          prefix_(options.text("code-prefix", "vh")),
          supply_(options.text("supply", ""))
    {
        std::vector<std::string> inputs = split_list(options.text("inputs", "vip,vin"));
        if (inputs.size() != 2)
            throw Error("--inputs takes the two input sources, positive first");
        plus_ = inputs[0];
        minus_ = inputs[1];
        instance_ = lower(options.text("instance", "xdut"));
        gates_ = "1000*(v(" + instance_ + ".gtp)-v(" + instance_ + ".gtn))";
        deck_ = options.text("deck");
        std::ifstream in(deck_);
        std::ostringstream text;
        text << in.rdbuf();
        if (!in || text.str().empty())
            throw Error("cannot read the deck " + deck_);
        deck_text_ = text.str();
        spice_.run("source " + deck_);
    }

    // gate difference of a code at its operating point, and the supply current
    double gate_mv(int code, double* supply_ua)
    {
        use(code);
        std::string commands = bits(code) + "op\nlet gate_mv = " + gates_;
        if (!supply_.empty() && supply_ua) {
            commands += "\nlet supply_ua = -1e6*i(" + supply_ + ")";
            *supply_ua = read(commands, "supply_ua");
            return spice_.value("", "gate_mv");
        }
        return read(commands, "gate_mv");
    }

    bool decide(int code, double input_mv)
    {
        use(code);
        std::ostringstream commands;
        commands << bits(code);
        commands << "alter " << plus_ << " dc=" << number_text(cm_ + 0.5e-3 * input_mv) << '\n';
        commands << "alter " << minus_ << " dc=" << number_text(cm_ - 0.5e-3 * input_mv) << '\n';
        commands << "tran " << tran_ << "\nlet qend = v(q)[length(v(q))-1]";
        double q = read(commands.str(), "qend");
        ++decisions;
        if (q > 0.1 * vdd_ && q < 0.9 * vdd_)
            ++unsettled;
        return q > 0.5 * vdd_;
    }

    int decisions = 0;
    int unsettled = 0;
    int stepped = 0;

private:
    void use(int code);

    // Run a batch, count an operating point that needed stepping, and read one value
    double read(const std::string& commands, const std::string& name)
    {
        std::vector<std::string> lines = spice_.run(commands + "\nprint " + name);
        std::string prefix = name + " = ";
        for (const std::string& line : lines)
            if (line.find("stepping completed") != std::string::npos)
                ++stepped;
        for (const std::string& line : lines)
            if (line.compare(0, prefix.size(), prefix) == 0)
                return parse_number(line.substr(prefix.size()), "ngspice " + name);
        throw Error("ngspice printed no value of " + name);
    }

    static std::string lower(std::string text)
    {
        for (char& c : text)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        return text;
    }

    std::string bits(int code) const
    {
        std::ostringstream commands;
        int magnitude = std::abs(code);
        for (int bit = 0; bit < 6; ++bit)
            commands << "alter " << prefix_ << bit << " dc=" << (((magnitude >> bit) & 1) ? vdd_ : 0.0) << '\n';
        commands << "alter " << prefix_ << 6 << " dc=" << (code < 0 ? vdd_ : 0.0) << '\n';
        return commands.str();
    }

    SpicePipe& spice_;
    std::string deck_;
    std::string deck_text_;
    std::string instance_;
    NodeVoltages solved_;
    std::map<int, std::string> guesses_;
    int loaded_ = 0;
    double vdd_;
    double cm_;
    std::string tran_;
    std::string prefix_;
    std::string supply_;
    std::string plus_;
    std::string minus_;
    std::string gates_;
};

// Load the deck with a .nodeset of the operating point at code 0, its threshold network moved
// to this code by the ladder model. Direct Newton then converges in a few steps where source
// stepping takes about 90, since the threshold network holds the only nodes that a code moves.
void Bench::use(int code)
{
    if (solved_.empty()) {
        std::vector<std::string> lines = spice_.run(bits(0) + "op\nprint all");
        for (const std::string& line : lines)
            if (line.find("stepping completed") != std::string::npos)
                ++stepped;
        solved_ = parse_node_voltages(lines);
        loaded_ = -1000;
    }
    if (code == loaded_)
        return;
    auto found = guesses_.find(code);
    if (found == guesses_.end()) {
        NodeVoltages nodes = moved_nodes(solved_, err_threshold_nodes(instance_, 0, vdd_, cm_, cm_),
                                         err_threshold_nodes(instance_, code, vdd_, cm_, cm_));
        std::string path = deck_ + ".code" + std::to_string(code);
        std::ofstream file(path);
        file << deck_with_nodeset(deck_text_, nodes, "operating-point guess at code " + std::to_string(code));
        file.close();
        if (!file)
            throw Error("cannot write " + path);
        found = guesses_.emplace(code, path).first;
    }
    for (const std::string& line : spice_.run("remcirc\nsource " + found->second))
        if (line.find("stepping completed") != std::string::npos)
            ++stepped;
    loaded_ = code;
}

// code steps of the settling waveform, written time:code
struct CodeStep {
    double time_s;
    int code;
};

std::vector<CodeStep> parse_steps(const std::string& text)
{
    std::vector<CodeStep> steps;
    for (const std::string& item : split_list(text)) {
        std::size_t colon = item.find(':');
        if (colon == std::string::npos)
            throw Error("settling step '" + item + "' is not time:code");
        double time = parse_number(item.substr(0, colon), "settling step time");
        double code = parse_number(item.substr(colon + 1), "settling step code");
        if (code != std::floor(code) || std::fabs(code) > max_code)
            throw Error("settling step code '" + item.substr(colon + 1) + "' is not a code");
        if (!steps.empty() && !(time > steps.back().time_s))
            throw Error("settling steps must be in time order");
        steps.push_back({time, static_cast<int>(code)});
    }
    if (steps.empty())
        throw Error("no settling steps given");
    return steps;
}

}  // namespace

int main(int argc, char** argv)
{
    return run_tool(tool, [&] {
        Options options(argc, argv, {"deck", "vdd", "cm", "instance", "inputs", "code-prefix", "supply", "tran",
                                     "resolution", "log", "ngspice", "settle-wave", "settle-column", "settle-steps",
                                     "settle-end", "table-out", "step-out"});
        const double resolution = options.number("resolution", 0.1);
        const bool settling = options.has("settle-wave");
        std::vector<CodeStep> steps;
        Wave settle_wave;
        if (settling) {
            steps = parse_steps(options.text("settle-steps"));
            settle_wave = Wave::load(options.text("settle-wave"));
        }

        SpicePipe spice(options.text("ngspice", "ngspice"), options.text("log"));
        Bench bench(spice, options);

        // gate difference of every code
        progress(tool, "operating point of every code");
        std::vector<int> codes;
        std::vector<double> gates;
        double supply_max = 0;
        for (int code = -max_code; code <= max_code; ++code) {
            double supply = 0;
            codes.push_back(code);
            gates.push_back(bench.gate_mv(code, &supply));
            supply_max = std::max(supply_max, supply);
        }
        auto gate_of = [&](int code) { return gates[static_cast<std::size_t>(code + max_code)]; };
        Line gate_line = fit_line(codes, gates);

        // trip points at the ends, the middle and zero
        // Each window starts from the gate difference and the ratio found so far.
        std::map<int, double> trips;
        auto measure = [&](int code, double low, double high) {
            TripResult result = find_trip([&](double mv) { return bench.decide(code, mv); }, low, high, resolution);
            trips[code] = result.trip_mv;
            progress(tool, "code " + std::to_string(code) + " trips at " + number_text(result.trip_mv) + " mV after "
                               + std::to_string(result.decisions) + " decisions");
        };
        // A positive code must raise the threshold. A swapped sign moves the first
        // window of code 63 until the search gives up.
        progress(tool, "trip points");
        measure(0, -2, 2);
        double top_gate = std::fabs(gate_of(max_code) - gate_of(0));
        measure(max_code, trips[0] + 0.7 * top_gate, trips[0] + 1.3 * top_gate);
        double ratio = (trips[max_code] - trips[0]) / (gate_of(max_code) - gate_of(0));
        for (int code : {-max_code, middle_code, -middle_code}) {
            double guess = trips[0] + ratio * (gate_of(code) - gate_of(0));
            measure(code, guess - 2, guess + 2);
        }

        std::vector<Tie> ties;
        for (const auto& [code, trip] : trips)
            ties.push_back({gate_of(code), trip});
        std::vector<double> thresholds = trips_from_gates(gates, ties);
        Line line = fit_line(codes, thresholds);
        Linearity shape = linearity(codes, thresholds, line);

        double positive = trips[max_code];
        double negative = -trips[-max_code];
        print_figure("threshold_code0_mv", trips[0]);
        print_figure("full_scale_positive_mv", positive);
        print_figure("full_scale_negative_mv", negative);
        print_figure("full_scale_mv", std::min(positive, negative));
        print_figure("threshold_step_mv", line.slope);
        print_figure("threshold_dnl_lsb", std::fabs(shape.worst_dnl_lsb));
        print_figure("threshold_dnl_code", shape.worst_dnl_code);
        print_figure("threshold_inl_lsb", std::fabs(shape.worst_inl_lsb));
        print_figure("threshold_inl_code", shape.worst_inl_code);
        print_figure("gate_step_mv", gate_line.slope);
        print_figure("trip_per_gate", ratio);
        for (int code : {middle_code, -middle_code})
            print_figure("trip_code" + std::string(code < 0 ? "_m" : "") + std::to_string(std::abs(code)) + "_mv",
                         trips[code]);
        if (options.has("supply"))
            print_figure("static_current_ua", supply_max);

        // settling at the decision band of half an LSB of the gate difference
        if (settling) {
            Trace trace = settle_wave.trace(options.text("settle-column", "gate_mv"));
            double band = 0.5 * std::fabs(gate_line.slope);
            double end = options.number("settle-end", trace.end());
            double worst = 0;
            bool all_settled = true;
            for (std::size_t i = 0; i < steps.size(); ++i) {
                double stop = i + 1 < steps.size() ? steps[i + 1].time_s : end;
                double final = gate_of(steps[i].code);
                Settle settle = settle_time(trace, steps[i].time_s, stop, final, band);
                std::string name = "settle_to_code" + std::string(steps[i].code < 0 ? "_m" : "")
                                   + std::to_string(std::abs(steps[i].code));
                print_figure(name + "_ns", settle.time_s * 1e9);
                print_figure(name + "_residual_mv", trace.at(stop) - final);
                progress(tool, "step to code " + std::to_string(steps[i].code)
                                   + (settle.settled ? " settled" : " did not settle") + " within "
                                   + number_text(band) + " mV of its operating point");
                worst = std::max(worst, settle.time_s);
                all_settled = all_settled && settle.settled;
            }
            print_figure("threshold_settle_ns", worst * 1e9);
            print_figure("threshold_settled", all_settled ? 1 : 0);
        }

        // per-code table and the step file
        if (options.has("table-out")) {
            std::ofstream out(options.text("table-out"));
            out << "code gate_mv threshold_mv\n";
            char row[96];
            for (std::size_t i = 0; i < codes.size(); ++i) {
                std::snprintf(row, sizeof row, "%d %.4f %.4f\n", codes[i], gates[i], thresholds[i]);
                out << row;
            }
            if (!out)
                throw Error("cannot write " + options.text("table-out"));
        }
        if (options.has("step-out")) {
            std::ofstream out(options.text("step-out"));
            out << "threshold_step_mv = " << number_text(line.slope) << '\n';
            out << "threshold_code0_mv = " << number_text(trips[0]) << '\n';
            out << "full_scale_positive_mv = " << number_text(positive) << '\n';
            out << "full_scale_negative_mv = " << number_text(negative) << '\n';
            if (!out)
                throw Error("cannot write " + options.text("step-out"));
        }

        print_figure("decisions", bench.decisions);
        print_figure("unsettled_decisions", bench.unsettled);
        print_figure("operating_points_stepped", bench.stepped);
        print_figure("ngspice_cpu_s", spice.close());
    });
}
