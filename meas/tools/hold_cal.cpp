// Slicer calibration with the IIR tap held
#include "../lib/error.hpp"
#include "../lib/mismatch.hpp"
#include "../lib/nodeset.hpp"
#include "../lib/offset_cal.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/spice_pipe.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

using namespace meas;

namespace {

const char* const tool = "hold_cal";

// IIR tap state of one calibration pass
struct Condition {
    std::string name;
    int weight;
    bool negative;
};

// The deck holds the circuit only. Its sources vhold, viw (every IIR weight bit), visgn and vdl
// (the level of d) set the tap, whose steering pair xiir.nfstp and xiir.nfstn takes its offset
// through delvtrand, vt_NAME_0 to vt_NAME_5 carry the trim bits of slicer NAME,
// whose held decision is q_NAME, and each slicer's pair takes its offset through delvtrand.
// The clock rises once a period from 5 ps on, and every decision is held on q at the read time
// of its period.
class Bench {
public:
    Bench(SpicePipe& spice, std::string deck, double vdd, double period, double read, std::vector<std::string> slicers,
          std::vector<double> offsets_mv, bool hold, double steering_mv)
        : spice_(spice), deck_(std::move(deck)), vdd_(vdd), period_(period), read_(read), slicers_(std::move(slicers)),
          offsets_mv_(std::move(offsets_mv)), hold_(hold), steering_mv_(steering_mv)
    {
        std::ifstream in(deck_);
        std::ostringstream text;
        text << in.rdbuf();
        if (!in || text.str().empty())
            throw Error("cannot read the deck " + deck_);
        deck_text_ = text.str();
        spice_.run("source " + deck_);
    }

    // One decision of every slicer at zero input, a transient from its own operating point,
    // because the trim ladders settle over nanoseconds
    std::vector<bool> decide(const Condition& condition, const std::vector<int>& trims);

    // Summer output at the operating point alone
    void operating_point(const Condition& condition, const std::vector<int>& trims);

    // One decision of every slicer a clock period in one running transient, the extra input of
    // each applied as the opposite offset of its own pair, which moves its trip point one for
    // one (slicer bench, trip_per_dvt). A new condition or trim starts a new transient.
    std::vector<bool> decide_inputs(const Condition& condition, const std::vector<int>& trims,
                                    const std::vector<double>& inputs_mv);

    double summer_mv() const { return summer_mv_; }
    void set_steering_mv(double steering_mv) { steering_mv_ = steering_mv; }
    int decisions = 0;
    int unsettled = 0;
    int operating_points = 0;
    int stepped = 0;
    int retries = 0;

private:
    void guess(const Condition& condition, const std::vector<int>& trims);
    std::vector<std::string> counted(const std::string& commands);
    std::string levels(const Condition& condition, const std::vector<int>& trims) const;
    std::string offsets(const std::vector<double>& inputs_mv) const;
    std::vector<bool> read(const std::string& commands, bool first_of_transient);

    SpicePipe& spice_;
    std::string deck_;
    std::string deck_text_;
    std::map<std::string, NodeVoltages> solved_;
    double vdd_;
    double period_;
    double read_;
    std::vector<std::string> slicers_;
    std::vector<double> offsets_mv_;
    bool hold_;
    double steering_mv_;
    bool d_ = true;
    double summer_mv_ = 0;
    std::string running_;
    int cycle_ = 0;
};

// Run a batch and count an operating point that needed source or gmin stepping
std::vector<std::string> Bench::counted(const std::string& commands)
{
    std::vector<std::string> lines = spice_.run(commands);
    for (const std::string& line : lines)
        if (line.find("stepping completed") != std::string::npos) {
            ++stepped;
            break;
        }
    return lines;
}

// Load the deck with a .nodeset of the operating point that this condition and level of d
// first solved, its trim networks moved to these trims. Direct Newton then converges in a few
// steps where source stepping takes some 200 on this deck, since the slicers' trim networks
// are the only nodes that a new trim moves.
void Bench::guess(const Condition& condition, const std::vector<int>& trims)
{
    const std::string key = condition.name + (d_ ? " d1" : " d0");
    auto found = solved_.find(key);
    if (found == solved_.end()) {
        std::vector<std::string> lines =
            counted("remcirc\nsource " + deck_ + "\n" + levels(condition, trims) +
                    offsets(std::vector<double>(slicers_.size(), 0.0)) + "op\nprint all");
        ++operating_points;
        NodeVoltages nodes = parse_node_voltages(lines);
        for (std::size_t s = 0; s < slicers_.size(); ++s) {
            double difference = largest_difference(
                slicer_trim_nodes(slicers_[s], trims[s], vdd_, nodes.at("sum_p"), nodes.at("sum_n")), nodes);
            if (difference > 0.05)
                throw Error("the trim network of " + slicers_[s] + " is " + number_text(difference * 1e3) +
                            " mV from its ladder model, so the model in meas/lib/nodeset.cpp no longer "
                            "follows the slicer");
        }
        found = solved_.emplace(key, nodes).first;
    }

    NodeVoltages nodes = found->second;
    for (std::size_t s = 0; s < slicers_.size(); ++s)
        for (const auto& [node, value] :
             slicer_trim_nodes(slicers_[s], trims[s], vdd_, nodes.at("sum_p"), nodes.at("sum_n")))
            nodes[node] = value;
    std::string path = deck_ + ".guess";
    std::ofstream file(path);
    file << deck_with_nodeset(deck_text_, nodes, "operating-point guess at IIR weight " + key);
    file.close();
    if (!file)
        throw Error("cannot write " + path);
    spice_.run("remcirc\nsource " + path);
}

void Bench::operating_point(const Condition& condition, const std::vector<int>& trims)
{
    running_.clear();
    guess(condition, trims);
    std::vector<std::string> lines = counted(levels(condition, trims) +
                                             offsets(std::vector<double>(slicers_.size(), 0.0)) +
                                             "op\nprint v(sum_p)-v(sum_n)");
    ++operating_points;
    const std::string prefix = "v(sum_p)-v(sum_n) = ";
    for (const std::string& line : lines)
        if (line.compare(0, prefix.size(), prefix) == 0) {
            summer_mv_ = parse_number(line.substr(prefix.size()), "summer output") * 1e3;
            return;
        }
    throw Error("ngspice printed no summer output at the operating point");
}

std::string Bench::levels(const Condition& condition, const std::vector<int>& trims) const
{
    std::ostringstream commands;
    commands << "alter vhold dc=" << (hold_ ? vdd_ : 0.0) << '\n';
    commands << "alter viw dc=" << (condition.weight == 63 ? vdd_ : 0.0) << '\n';
    commands << "alter visgn dc=" << (condition.negative ? vdd_ : 0.0) << '\n';
    commands << "alter @n.xiir.nfstp[delvtrand]=" << number_text(-steering_mv_ * 1e-3 / 2) << '\n';
    commands << "alter @n.xiir.nfstn[delvtrand]=" << number_text(steering_mv_ * 1e-3 / 2) << '\n';
    for (std::size_t s = 0; s < slicers_.size(); ++s) {
        int magnitude = std::abs(trims[s]);
        for (int bit = 0; bit < 5; ++bit)
            commands << "alter vt_" << slicers_[s] << '_' << bit << " dc=" << (((magnitude >> bit) & 1) ? vdd_ : 0.0)
                     << '\n';
        commands << "alter vt_" << slicers_[s] << "_5 dc=" << (trims[s] < 0 ? vdd_ : 0.0) << '\n';
    }
    return commands.str();
}

std::string Bench::offsets(const std::vector<double>& inputs_mv) const
{
    std::ostringstream commands;
    commands << "alter vdl dc=" << (d_ ? vdd_ : 0.0) << '\n';
    for (std::size_t s = 0; s < slicers_.size(); ++s) {
        double dvt = (offsets_mv_[s] - inputs_mv[s]) * 1e-3;
        commands << "alter @n." << slicers_[s] << ".nin_p[delvtrand]=" << number_text(-dvt / 2) << '\n';
        commands << "alter @n." << slicers_[s] << ".nin_n[delvtrand]=" << number_text(dvt / 2) << '\n';
    }
    return commands.str();
}

// Run a batch that ends at a stop after a decision and read every slicer's q. An operating
// point that source stepping cannot reach from the last transient's end is solved once more
// from a reset circuit, with every source and offset set again.
std::vector<bool> Bench::read(const std::string& commands, bool first_of_transient)
{
    std::ostringstream batch;
    batch << commands;
    for (const std::string& slicer : slicers_)
        batch << "\nprint v(q_" << slicer << ")[length(time)-1]";
    if (first_of_transient)
        batch << "\nprint v(sum_p)[0]-v(sum_n)[0]";

    std::vector<std::string> lines;
    try {
        lines = counted(batch.str());
    } catch (const Error& error) {
        if (!first_of_transient)
            throw;
        ++retries;
        progress(tool, std::string("operating point solved again from reset after: ") + error.what());
        lines = counted("reset\n" + batch.str());
    }
    std::map<std::string, double> values;
    for (const std::string& line : lines) {
        std::size_t equals = line.find(" = ");
        if (line.compare(0, 2, "v(") == 0 && equals != std::string::npos)
            values[line.substr(0, equals)] = parse_number(line.substr(equals + 3), "decision " + line);
    }
    std::vector<bool> ones;
    for (const std::string& slicer : slicers_) {
        auto found = values.find("v(q_" + slicer + ")[length(time)-1]");
        if (found == values.end())
            throw Error("ngspice printed no decision of " + slicer);
        double q = found->second;
        if (q > 0.1 * vdd_ && q < 0.9 * vdd_)
            ++unsettled;
        ones.push_back(q > 0.5 * vdd_);
    }
    if (first_of_transient) {
        auto summer = values.find("v(sum_p)[0]-v(sum_n)[0]");
        if (summer == values.end())
            throw Error("ngspice printed no summer output");
        summer_mv_ = summer->second * 1e3;
        ++operating_points;
    }
    ++decisions;

    // d follows the even data slicer, the first in the list, as dfe_sel makes it
    d_ = ones.front();
    return ones;
}

std::vector<bool> Bench::decide(const Condition& condition, const std::vector<int>& trims)
{
    running_.clear();
    guess(condition, trims);
    std::string commands = levels(condition, trims) + offsets(std::vector<double>(slicers_.size(), 0.0)) +
                           "delete all\ntran 2p " + number_text(read_) + " 0 2p";
    return read(commands, true);
}

std::vector<bool> Bench::decide_inputs(const Condition& condition, const std::vector<int>& trims,
                                       const std::vector<double>& inputs_mv)
{
    std::string key = levels(condition, trims);
    bool first = key != running_;
    if (first) {
        guess(condition, trims);
        running_ = key;
        cycle_ = 0;
    } else {
        ++cycle_;
    }
    double stop = cycle_ * period_ + read_;
    std::string commands = (first ? key : std::string()) + offsets(inputs_mv) + "delete all\nstop when time > " +
                           number_text(stop) + "\n" + (first ? "tran 2p 20n 0 2p" : "resume");
    return read(commands, first);
}

std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> parts;
    std::istringstream in(text);
    for (std::string part; std::getline(in, part, ',');)
        if (!part.empty())
            parts.push_back(part);
    if (parts.empty())
        throw Error("empty list '" + text + "'");
    return parts;
}

std::string joined(const std::vector<int>& values)
{
    std::string text;
    for (int value : values)
        text += (text.empty() ? "" : " ") + std::to_string(value);
    return text;
}

}  // namespace

int main(int argc, char** argv)
{
    return run_tool(tool, [&] {
        Options options(argc, argv, {"deck", "table", "seed", "slicers", "vdd", "resolution", "period", "read", "hold",
                                     "steering", "log", "ngspice"});
        const double vdd = options.number("vdd");
        const double resolution = options.number("resolution", 0.5);
        const bool hold = options.integer("hold", 1) != 0;
        const double steering_mv = options.number("steering", 0.0);
        const std::vector<std::string> slicers = split(options.text("slicers", "xse,xso,xsx,xsy"));
        if (std::set<std::string>(slicers.begin(), slicers.end()).size() != slicers.size())
            throw Error("a slicer is named twice in --slicers");
        MismatchTable table = load_mismatch(options.text("table"));
        const MismatchSeed& seed = table.seed(options.text("seed"));
        std::vector<double> offsets;
        for (const std::string& slicer : slicers)
            offsets.push_back(table.offset_mv(seed.name, slicer));
        const std::size_t count = slicers.size();

        SpicePipe spice(options.text("ngspice", "ngspice"), options.text("log"));
        Bench bench(spice, options.text("deck"), vdd, options.number("period", 175e-12), options.number("read", 130e-12),
                    slicers, offsets, hold, steering_mv);
        progress(tool, std::string("seed ") + seed.name + ", IIR hold " + (hold ? "high" : "low") +
                           ", steering offset " + number_text(steering_mv) + " mV");

        // Calibrate at weight 0, then at full weight of each sign, as the logic does
        const std::vector<Condition> conditions{{"0", 0, false}, {"+63", 63, false}, {"-63", 63, true}};
        std::vector<PassResult> passes;
        std::vector<double> summer_mv;
        int saturated = 0;
        for (const Condition& condition : conditions) {
            PassResult pass = calibration_pass(
                [&](const std::vector<int>& trims) { return bench.decide(condition, trims); }, count);
            summer_mv.push_back(bench.summer_mv());
            for (bool end : pass.saturated)
                saturated += end ? 1 : 0;
            progress(tool, "pass at IIR weight " + condition.name + ": trims " + joined(pass.trims) +
                               ", summer output " + number_text(bench.summer_mv()) + " mV");
            passes.push_back(pass);
        }

        print_figure("hold_seed", seed.number);
        print_figure("hold_iir_held", hold ? 1 : 0);
        print_figure("hold_trims_saturated", saturated);
        print_figure("hold_summer_zero_mv", summer_mv[0]);
        print_figure("hold_tap_offset_plus_mv", summer_mv[1] - summer_mv[0]);
        print_figure("hold_tap_offset_minus_mv", summer_mv[2] - summer_mv[0]);

        // Trip points at the weight-0 trims. A pass leaves each within a step below zero, and at
        // full weight the tap's own offset at the summer output (from each operating point) moves it.
        auto trips_at = [&](const Condition& condition, const std::vector<int>& trims, const std::vector<double>& centre,
                            double half_width) {
            std::vector<double> low, high;
            for (double middle : centre) {
                low.push_back(middle - half_width);
                high.push_back(middle + half_width);
            }
            return find_trips(
                       [&](const std::vector<double>& inputs) { return bench.decide_inputs(condition, trims, inputs); },
                       low, high, resolution)
                .trips_mv;
        };
        const std::vector<double> below(count, -1.0);
        std::vector<std::vector<double>> at_zero_trims{trips_at(conditions[0], passes[0].trims, below, 2)};
        progress(tool, "trip points at the weight-0 trims measured at weight 0");
        for (std::size_t c = 1; c < conditions.size(); ++c) {
            std::vector<double> expected;
            for (double trip : at_zero_trims[0])
                expected.push_back(trip - (summer_mv[c] - summer_mv[0]));
            at_zero_trims.push_back(trips_at(conditions[c], passes[0].trims, expected, 2));
            progress(tool, "trip points at the weight-0 trims measured at weight " + conditions[c].name);
        }

        // Trip points at the interpolated trims of full weight, where they differ from weight 0
        std::vector<std::vector<double>> at_full_trims;
        std::vector<std::vector<int>> full_trims;
        for (std::size_t c = 1; c < conditions.size(); ++c) {
            std::vector<int> trims;
            for (std::size_t s = 0; s < count; ++s)
                trims.push_back(interpolate_trim(passes[0].trims[s], passes[c].trims[s], 63));
            full_trims.push_back(trims);
            if (trims == passes[0].trims) {
                at_full_trims.push_back(at_zero_trims[c]);
                continue;
            }
            at_full_trims.push_back(trips_at(conditions[c], trims, below, 2));
            progress(tool, "trip points at the full-weight trims measured at weight " + conditions[c].name);
        }

        // Rows of every slicer
        std::printf("slicer dvt_mv trim_zero trim_plus trim_minus trip_zero_mv trip_plus_at_zero_trim_mv "
                    "trip_minus_at_zero_trim_mv trip_plus_mv trip_minus_mv\n");
        double shift_error = 0;
        for (std::size_t s = 0; s < count; ++s) {
            std::printf("%s %.3f %d %d %d %.3f %.3f %.3f %.3f %.3f\n", slicers[s].c_str(), offsets[s],
                        passes[0].trims[s], full_trims[0][s], full_trims[1][s], at_zero_trims[0][s],
                        at_zero_trims[1][s], at_zero_trims[2][s], at_full_trims[0][s], at_full_trims[1][s]);
            for (std::size_t c = 1; c < conditions.size(); ++c) {
                double shift = at_zero_trims[c][s] - at_zero_trims[0][s];
                shift_error = std::max(shift_error, std::fabs(shift + summer_mv[c] - summer_mv[0]));
            }
        }

        print_figure("hold_trip_shift_error_mv", shift_error);
        std::size_t zero_worst = worst_index(at_zero_trims[0]);
        std::size_t plus_worst = worst_index(at_full_trims[0]);
        std::size_t minus_worst = worst_index(at_full_trims[1]);
        print_figure("hold_residual_zero_mv", std::fabs(at_zero_trims[0][zero_worst]));
        print_figure("hold_residual_plus_mv", std::fabs(at_full_trims[0][plus_worst]));
        print_figure("hold_residual_minus_mv", std::fabs(at_full_trims[1][minus_worst]));
        print_figure("hold_residual_full_mv",
                     std::max(std::fabs(at_full_trims[0][plus_worst]), std::fabs(at_full_trims[1][minus_worst])));
        progress(tool, "worst residual at full weight: " + slicers[plus_worst] + " at +63, " + slicers[minus_worst] +
                           " at -63");
        // Tap's held offset at no and the opposite steering offset, from operating points only
        // The trims follow the held output, so its change from that with no steering offset is
        // the error that calibration would carry into operation.
        double steering_error = 0;
        if (steering_mv != 0) {
            std::vector<std::vector<double>> held{summer_mv};
            for (double other : {0.0, -steering_mv}) {
                bench.set_steering_mv(other);
                std::vector<double> outputs;
                for (const Condition& condition : conditions) {
                    bench.operating_point(condition, passes[0].trims);
                    outputs.push_back(bench.summer_mv());
                }
                progress(tool, "steering offset " + number_text(other) + " mV: tap offset " +
                                   number_text(outputs[1] - outputs[0]) + " and " + number_text(outputs[2] - outputs[0]) + " mV");
                held.push_back(outputs);
            }
            const std::vector<double>& none = held[1];
            for (std::size_t signed_offset : {0, 2})
                for (std::size_t c = 1; c < conditions.size(); ++c)
                    steering_error = std::max(steering_error, std::fabs((held[signed_offset][c] - held[signed_offset][0]) -
                                                                        (none[c] - none[0])));
            print_figure("hold_tap_offset_no_steering_mv", none[1] - none[0]);
            print_figure("hold_tap_offset_opposite_steering_plus_mv", held[2][1] - held[2][0]);
            print_figure("hold_tap_offset_opposite_steering_minus_mv", held[2][2] - held[2][0]);
        }
        print_figure("hold_steering_mv", steering_mv);
        print_figure("hold_steering_error_mv", steering_error);
        print_figure("hold_decisions", bench.decisions);
        print_figure("hold_operating_points", bench.operating_points);
        print_figure("hold_operating_points_stepped", bench.stepped);
        print_figure("hold_operating_points_from_reset", bench.retries);
        print_figure("hold_unsettled_decisions", bench.unsettled);
        print_figure("hold_ngspice_cpu_s", spice.close());
    });
}
