// Phase settling tests
#include "../lib/error.hpp"
#include "../lib/phase_settle.hpp"
#include "../lib/prbs.hpp"
#include "../lib/wave.hpp"
#include "support.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sys/wait.h>

using namespace meas;
using Catch::Approx;

namespace {

const double ui = 125e-12;
const double start = 0.5e-9;
const double latency = 5.3;
const std::size_t count = 184;

std::vector<int> sent_bits(std::uint64_t seed = 1)
{
    return prbs_bits(pattern_by_name("prbs7"), seed, count);
}

// Linear edge of the given width centred on a time
double ramp(double t, double centre, double width)
{
    double x = (t - centre) / width + 0.5;
    return x < 0 ? 0 : x > 1 ? 1 : x;
}

// Summer output whose transition into sent bit k comes phase(k) UI after the edge clocks
Wave lane(const std::vector<int>& sent, const std::function<double(std::size_t)>& phase)
{
    std::vector<double> time, pos, neg, ck90, ck270;
    std::vector<std::pair<double, int>> edges;
    for (std::size_t k = 1; k < sent.size(); ++k)
        if (sent[k] != sent[k - 1])
            edges.push_back({start + (static_cast<double>(k) + latency + phase(k)) * ui, sent[k] ? 1 : -1});
    double stop = start + (static_cast<double>(sent.size()) + latency + 2) * ui;
    std::size_t next = 0;
    for (double t = 0; t <= stop; t += 1e-12) {
        while (next < edges.size() && edges[next].first + 20e-12 < t)
            ++next;
        double level = sent[0] ? 0.1 : -0.1;
        if (next > 0)
            level = 0.1 * edges[next - 1].second;
        if (next < edges.size())
            level += 0.2 * edges[next].second * ramp(t, edges[next].first, 20e-12);
        if (next < edges.size() && next > 0 && edges[next].second == edges[next - 1].second)
            throw std::logic_error("two edges of one sign");
        time.push_back(t);
        pos.push_back(0.5 + level / 2);
        neg.push_back(0.5 - level / 2);

        // Edge clocks rise on the UI grid of the summer output, ck90 and ck270 in turn
        double cycles = (t - start) / ui - latency;
        double within = cycles - 2 * std::floor(cycles / 2);
        auto clock = [&](double rise) {
            double x = within - rise;
            if (x < -0.5)
                x += 2;
            if (x >= 1.5)
                x -= 2;
            return 0.7 * (x < 0.5 ? ramp(x * ui, 0, 10e-12) : 1 - ramp(x * ui, ui, 10e-12));
        };
        ck90.push_back(clock(0));
        ck270.push_back(clock(1));
    }
    return Wave::from_columns({"time", "v(sum_p)", "v(sum_n)", "v(ck90)", "v(ck270)"}, {time, pos, neg, ck90, ck270});
}

PhaseSettings settings(std::size_t gear_bit = 40)
{
    PhaseSettings result;
    result.start = start;
    result.ui = ui;
    result.from = start;
    result.to = start + (static_cast<double>(count) + latency) * ui;
    result.gear_time = start + static_cast<double>(gear_bit) * ui;
    result.average = 4;
    result.tolerance = 0.05;
    result.threshold = 0.35;
    return result;
}

const std::vector<std::string> clocks{"v(ck90)", "v(ck270)"};

// Write a wave as wrdata does, one row a time point
void write_wave(const std::string& path, const Wave& wave)
{
    std::ofstream out(path);
    for (const auto& name : wave.names())
        out << name << ' ';
    out << '\n';
    std::vector<Trace> traces;
    for (std::size_t i = 1; i < wave.names().size(); ++i)
        traces.push_back(wave.trace(wave.names()[i]));
    char number[32];
    for (std::size_t row = 0; row < wave.time().size(); ++row) {
        std::snprintf(number, sizeof number, "%.9e", wave.time()[row]);
        out << number;
        for (const auto& trace : traces) {
            std::snprintf(number, sizeof number, " %.9e", trace.value[row]);
            out << number;
        }
        out << '\n';
    }
}

// Run the built tool on a wave file and return its exit status
int run_tool(const std::string& wave, const std::string& bits, const std::string& output)
{
    auto tool = (std::filesystem::read_symlink("/proc/self/exe").parent_path() / "phase_settle").string();
    std::string command = tool + " --wave " + wave + " --pos 'v(sum_p)' --neg 'v(sum_n)' --edge-clocks " +
                          "'v(ck90),v(ck270)' --bits " + bits + " --start 0.5e-9 --from 0.5e-9 --to 23.6e-9" +
                          " --gear 5.5e-9 --average 4 2>/dev/null > " + output;
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// Bit of the fourth transition from a bit on, where a 4-transition mean first holds only later ones
std::size_t fourth_transition_from(const std::vector<int>& sent, std::size_t bit)
{
    std::size_t seen = 0;
    for (std::size_t k = bit; k < sent.size(); ++k)
        if (sent[k] != sent[k - 1] && ++seen == 4)
            return k;
    return 0;
}

}  // namespace

TEST_CASE("phase settles at the known bit with the known sign", "[phase_settle]")
{
    auto sent = sent_bits();
    Wave wave = lane(sent, [](std::size_t k) { return k < 20 ? 0.3 : 0.02; });
    PhaseSettle result = phase_settle(wave, "v(sum_p)", "v(sum_n)", clocks, sent, settings());
    CHECK(result.latency_ui == Approx(latency).margin(0.1));
    CHECK(result.gear_bit == Approx(40 - latency).margin(0.1));
    CHECK(result.settled == Approx(0.02).margin(0.002));
    REQUIRE(result.transitions.size() > 40);
    CHECK(result.transitions[3].mean == Approx(0.3).margin(0.002));
    CHECK(result.settles);
    CHECK(result.settles_in_gear);
    CHECK(result.settle_bit == fourth_transition_from(sent, 20));
    const Transition* end = last_before(result, settings().gear_time);
    REQUIRE(end != nullptr);
    CHECK(end->mean == Approx(0.02).margin(0.002));
}

TEST_CASE("phase settles through pattern jitter", "[phase_settle]")
{
    // Transitions after a single bit come 0.096 UI earlier than the others, as on the lane
    auto sent = sent_bits();
    auto jitter = [&](std::size_t k) { return k < 2 || sent[k - 1] != sent[k - 2] ? -0.066 : 0.03; };
    Wave wave = lane(sent, [&](std::size_t k) { return (k < 20 ? 0.3 : 0.02) + jitter(k); });
    PhaseSettle result = phase_settle(wave, "v(sum_p)", "v(sum_n)", clocks, sent, settings());
    REQUIRE(result.pattern_offset.size() == pattern_classes + 1);
    CHECK(result.pattern_offset[1] - result.pattern_offset[2] == Approx(-0.096).margin(0.002));
    CHECK(result.pattern_offset[2] == Approx(result.pattern_offset[4]).margin(0.002));
    CHECK(result.settles_in_gear);
    CHECK(result.settle_bit == fourth_transition_from(sent, 20));
    CHECK(result.transitions[3].mean - result.settled == Approx(0.28).margin(0.002));
}

TEST_CASE("phase of a late clock is negative", "[phase_settle]")
{
    auto sent = sent_bits();
    PhaseSettle result = phase_settle(lane(sent, [](std::size_t) { return -0.12; }), "v(sum_p)", "v(sum_n)", clocks,
                                      sent, settings());
    CHECK(result.settled == Approx(-0.12).margin(0.002));
    CHECK(result.settles_in_gear);
    CHECK(result.settle_bit == fourth_transition_from(sent, 1));
}

TEST_CASE("phase that drifts never settles", "[phase_settle]")
{
    auto sent = sent_bits();
    Wave wave = lane(sent, [](std::size_t k) { return -0.35 + 0.004 * static_cast<double>(k); });
    PhaseSettle result = phase_settle(wave, "v(sum_p)", "v(sum_n)", clocks, sent, settings());
    CHECK_FALSE(result.settles);
    CHECK_FALSE(result.settles_in_gear);
}

TEST_CASE("tool reports a settled phase and fails on one that never settles", "[phase_settle]")
{
    meas::test::ScratchFolder folder;
    auto sent = sent_bits();
    write_bits(folder.path("sent.txt"), sent);
    write_wave(folder.path("settled.txt"), lane(sent, [](std::size_t k) { return k < 20 ? 0.3 : 0.02; }));
    REQUIRE(run_tool(folder.path("settled.txt"), folder.path("sent.txt"), folder.path("settled.out")) == 0);
    std::ifstream settled(folder.path("settled.out"));
    std::string text((std::istreambuf_iterator<char>(settled)), std::istreambuf_iterator<char>());
    CHECK(text.find("phase_settle_bit = " + std::to_string(fourth_transition_from(sent, 20)) + "\n") !=
          std::string::npos);

    write_wave(folder.path("drift.txt"), lane(sent, [](std::size_t k) { return -0.35 + 0.004 * static_cast<double>(k); }));
    CHECK(run_tool(folder.path("drift.txt"), folder.path("sent.txt"), folder.path("drift.out")) == 1);
    std::ifstream drift(folder.path("drift.out"));
    std::string drift_text((std::istreambuf_iterator<char>(drift)), std::istreambuf_iterator<char>());
    CHECK(drift_text.find("phase_settle_bit") == std::string::npos);
}

TEST_CASE("phase that settles after the gear change fails", "[phase_settle]")
{
    auto sent = sent_bits();
    Wave wave = lane(sent, [](std::size_t k) { return k < 60 ? -0.25 : 0.0; });
    PhaseSettle result = phase_settle(wave, "v(sum_p)", "v(sum_n)", clocks, sent, settings(40));
    CHECK_FALSE(result.settles_in_gear);
    if (result.settles)
        CHECK(result.settle_bit > 40);
}

TEST_CASE("phase rejects missing or garbled input", "[phase_settle]")
{
    auto sent = sent_bits();
    Wave wave = lane(sent, [](std::size_t) { return 0.0; });
    CHECK_THROWS_AS(phase_settle(wave, "v(sum_p)", "v(sum_missing)", clocks, sent, settings()), Error);
    CHECK_THROWS_AS(phase_settle(wave, "v(sum_p)", "v(sum_n)", {"v(ck90)"}, sent, settings()), Error);
    CHECK_THROWS_AS(phase_settle(wave, "v(sum_p)", "v(sum_n)", clocks, sent_bits(77), settings()), Error);
    PhaseSettings reversed = settings();
    std::swap(reversed.from, reversed.to);
    CHECK_THROWS_AS(phase_settle(wave, "v(sum_p)", "v(sum_n)", clocks, sent, reversed), Error);

    // The tool exits 1 on a missing wave and on a garbled one
    meas::test::ScratchFolder folder;
    write_bits(folder.path("sent.txt"), sent);
    std::string garbled = folder.file("garbled.txt", "time v(sum_p) v(sum_n) v(ck90) v(ck270)\n0 0.5 0.5 0 x\n");
    for (const std::string& path : {folder.path("missing.txt"), garbled})
        CHECK(run_tool(path, folder.path("sent.txt"), folder.path("out.txt")) == 1);
}
