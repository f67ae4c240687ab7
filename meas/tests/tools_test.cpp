// Built tools on known cases
#include "support.hpp"

#include "../lib/prbs.hpp"

#include <catch2/catch_all.hpp>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

using Catch::Approx;
using meas::test::ScratchFolder;

namespace {

// Find the tools beside the test binary, or in MEAS_TOOLS
std::string tool_path(const std::string& name)
{
    const char* folder = std::getenv("MEAS_TOOLS");
    std::filesystem::path base =
        folder ? std::filesystem::path(folder) : std::filesystem::read_symlink("/proc/self/exe").parent_path();
    return (base / name).string();
}

std::string case_path(const std::string& name)
{
    return std::string(MEAS_CASES) + "/" + name;
}

std::string quoted(const std::string& text)
{
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

struct Run {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<std::string> lines;
};

// Run one tool and read its name = number lines
Run run_tool(const std::string& name, const std::vector<std::string>& arguments)
{
    std::string command = quoted(tool_path(name));
    for (const auto& argument : arguments)
        command += " " + quoted(argument);
    command += " 2>/dev/null";

    Run run;
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe != nullptr);
    char buffer[512];
    std::string output;
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        run.lines.push_back(line);
        std::istringstream words(line);
        std::string key, equals;
        double value = 0;
        if (words >> key >> equals >> value && equals == "=")
            run.figures[key] = value;
    }
    return run;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> eye_arguments(const std::string& first_bit, const std::string& count)
{
    return {"--wave", case_path("eye_wave.txt"), "--pos", "v(sum_p)", "--neg", "v(sum_n)", "--clocks",
            "v(ck0),v(ck180)", "--from", "0.77e-9", "--to", "7.65e-9", "--bits", case_path("eye_sent.txt"),
            "--first-bit", first_bit, "--count", count};
}

}  // namespace

TEST_CASE("eye tool gives the known eye of the compared bits", "[tools][eye]")
{
    // Bits 8 to 47 hold a one at 70 mV and a zero at -60 mV, and the clocks
    // lag the bit centres by 10 ps, so the eye ends 0.42 UI after them.
    Run run = run_tool("eye", eye_arguments("8", "40"));
    REQUIRE(run.status == 0);
    CHECK(run.figures.at("eye_height_mv") == Approx(130).margin(0.01));
    CHECK(run.figures.at("eye_width_ui") == Approx(0.92).margin(1e-4));
    CHECK(run.figures.at("eye_center_offset_ui") == Approx(-0.04).margin(1e-4));
    CHECK(run.figures.at("eye_samples") == 40);

    // Widen to bits 4 to 59, which take in a zero at -10 mV
    Run wide = run_tool("eye", eye_arguments("4", "56"));
    REQUIRE(wide.status == 0);
    CHECK(wide.figures.at("eye_height_mv") == Approx(80).margin(0.01));
    CHECK(wide.figures.at("eye_samples") == 56);
}

TEST_CASE("eye tool writes plot data of the compared bits", "[tools][eye]")
{
    ScratchFolder scratch;
    auto arguments = eye_arguments("8", "40");
    arguments.insert(arguments.end(), {"--plot-data", scratch.path("eye.txt"), "--steps", "8"});
    REQUIRE(run_tool("eye", arguments).status == 0);

    std::istringstream lines(read_text(scratch.path("eye.txt")));
    std::string header, row;
    std::getline(lines, header);
    CHECK(header == "trace offset_ui diff_mv bit");
    std::size_t rows = 0;
    while (std::getline(lines, row))
        ++rows;
    CHECK(rows == 40 * 17);
}

TEST_CASE("eye tool fails on a window without the compared bits", "[tools][eye]")
{
    CHECK(run_tool("eye", eye_arguments("2", "40")).status != 0);
    CHECK(run_tool("eye", eye_arguments("8", "60")).status != 0);
    auto swapped = eye_arguments("8", "40");
    swapped[7] = "v(ck0),v(nothing)";
    CHECK(run_tool("eye", swapped).status != 0);
    auto missing = eye_arguments("8", "40");
    missing[1] = case_path("no_such_wave.txt");
    CHECK(run_tool("eye", missing).status != 0);
}

TEST_CASE("energy tool gives the known energy of a delivering supply", "[tools][energy]")
{
    // 2 mA for 1 ns and 4 mA for 2 ns, so 10/3 mA at 0.7 V and 8 Gb/s
    Run run = run_tool("energy", {"--wave", case_path("supply_delivering.txt"), "--current", "i(vdd_ip)",
                                  "--vdd", "0.7", "--rate", "8e9", "--from", "0", "--to", "3e-9"});
    REQUIRE(run.status == 0);
    CHECK(run.figures.at("supply_current_ma") == Approx(10.0 / 3).epsilon(1e-6));
    CHECK(run.figures.at("energy_pj_per_bit") == Approx(10.0 / 3 * 0.7 / 8).epsilon(1e-6));
}

TEST_CASE("energy tool fails on a supply current of the wrong sign", "[tools][energy]")
{
    Run run = run_tool("energy", {"--wave", case_path("supply_wrong_sign.txt"), "--current", "i(vdd_ip)",
                                  "--vdd", "0.7", "--from", "0", "--to", "3e-9"});
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

TEST_CASE("lane_codes writes the bit sources of a good code file", "[tools][codes]")
{
    ScratchFolder scratch;
    Run run = run_tool("lane_codes", {"--codes", case_path("codes_good.txt"), "--out", scratch.path("codes.spice")});
    REQUIRE(run.status == 0);
    CHECK(run.figures.at("code_dt_weight") == 37);
    CHECK(run.figures.at("code_err_threshold") == -63);

    std::string deck = read_text(scratch.path("codes.spice"));
    std::vector<std::string> expected = {
        // 37 is 100101, and the sign flag is set
        "Vc_dw0 dw0 0 {vdd}", "Vc_dw1 dw1 0 0", "Vc_dw2 dw2 0 {vdd}", "Vc_dw5 dw5 0 {vdd}", "Vc_dsgn dsgn 0 {vdd}",
        "Vc_iw0 iw0 0 0", "Vc_it3 it3 0 {vdd}",
        // -5 is magnitude 00101 with the sign bit above it
        "Vc_et0 et0 0 {vdd}", "Vc_et1 et1 0 0", "Vc_et2 et2 0 {vdd}", "Vc_et5 et5 0 {vdd}",
        "Vc_ot4 ot4 0 {vdd}", "Vc_ot5 ot5 0 0", "Vc_xt5 xt5 0 {vdd}", "Vc_yt5 yt5 0 0",
        "Vc_h5 h5 0 {vdd}", "Vc_h6 h6 0 {vdd}", "Vc_b4 b4 0 0", "Vc_f7 f7 0 {vdd}"};
    for (const auto& line : expected) {
        INFO(line);
        CHECK(deck.find(line + "\n") != std::string::npos);
    }

    // One source for every bit: 6+1+6+1+4, four trims of 6, 7 and 5+8
    std::size_t sources = 0;
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line))
        sources += line.rfind("Vc_", 0) == 0;
    CHECK(sources == 62);
}

TEST_CASE("lane_codes fails on a garbled code file and writes nothing", "[tools][codes]")
{
    auto name = GENERATE(as<std::string>{}, "missing_key", "repeated_key", "unknown_key", "not_integer",
                         "decimal", "extra_value", "no_value", "out_of_range", "negative_unsigned",
                         "signed_out_of_range", "flag_out_of_range", "empty", "no_such_file");
    INFO(name);
    ScratchFolder scratch;
    Run run = run_tool("lane_codes",
                       {"--codes", case_path("codes_" + name + ".txt"), "--out", scratch.path("codes.spice")});
    CHECK(run.status != 0);
    CHECK_FALSE(std::filesystem::exists(scratch.path("codes.spice")));
}

TEST_CASE("bit_check tool finds the known offset and error", "[tools][bit_check]")
{
    // Twelve words of sent bits 5 to 100, with bit 40 of them flipped and
    // dout8 to dout10 high among the edge samples
    std::vector<std::string> arguments = {"--wave", case_path("demux_wave.txt"), "--clock", "v(clk1g)", "--bus",
                                          "v(dout", "--bits", case_path("demux_sent.txt"), "--pattern", "prbs7"};
    Run run = run_tool("bit_check", arguments);
    REQUIRE(run.status == 0);
    CHECK(run.figures.at("errors") == 1);
    CHECK(run.figures.at("bits") == 96);
    CHECK(run.figures.at("align_offset") == 5);
    CHECK(run.figures.at("edge_ones_fraction") == Approx(0.375));

    // Start after the fourth word, so eight words remain
    arguments.insert(arguments.end(), {"--from", "4.6e-9"});
    Run late = run_tool("bit_check", arguments);
    REQUIRE(late.status == 0);
    CHECK(late.figures.at("bits") == 64);
    CHECK(late.figures.at("align_offset") == 37);
    CHECK(late.figures.at("errors") == 1);

    // Fail on fewer than eight words
    arguments.back() = "5.6e-9";
    CHECK(run_tool("bit_check", arguments).status != 0);
}

TEST_CASE("bit_check tool writes each decision against its sent bit", "[tools][bit_check]")
{
    ScratchFolder scratch;
    Run run = run_tool("bit_check", {"--wave", case_path("demux_wave.txt"), "--clock", "v(clk1g)", "--bus", "v(dout",
                                     "--bits", case_path("demux_sent.txt"), "--decisions-out",
                                     scratch.path("decisions.txt")});
    REQUIRE(run.status == 0);

    // Sent bits 5 to 100 in order, with sent bit 45 read wrong
    std::vector<int> sent = meas::read_bits(case_path("demux_sent.txt"));
    std::istringstream lines(read_text(scratch.path("decisions.txt")));
    std::string line;
    std::getline(lines, line);
    CHECK(line == "# sent_bit decision");
    std::size_t expected = 5, count = 0;
    std::vector<std::size_t> wrong;
    std::size_t bit = 0;
    int decision = 0;
    while (lines >> bit >> decision) {
        CHECK(bit == expected);
        if (decision != sent.at(bit))
            wrong.push_back(bit);
        ++expected;
        ++count;
    }
    CHECK(count == 96);
    REQUIRE(wrong.size() == 1);
    CHECK(wrong[0] == 45);
}

TEST_CASE("wave_stats tool gives the known window figures", "[tools][wave_stats]")
{
    Run run = run_tool("wave_stats", {"--wave", case_path("supply_delivering.txt"), "--col", "i(vdd_ip)", "--from",
                                      "0", "--to", "3e-9", "--scale", "1000", "--name", "supply_ma"});
    REQUIRE(run.status == 0);
    CHECK(run.figures.at("supply_ma_mean") == Approx(-10.0 / 3));
    CHECK(run.figures.at("supply_ma_min") == Approx(-4));
    CHECK(run.figures.at("supply_ma_max") == Approx(-2));
    CHECK(run_tool("wave_stats", {"--wave", case_path("supply_delivering.txt"), "--col", "i(vdd)", "--from", "0",
                                  "--to", "3e-9", "--name", "supply"})
              .status != 0);
}

TEST_CASE("demux_check tool fails on a missing line or file", "[tools][demux_check]")
{
    // The demux case has no errq column
    std::vector<std::string> arguments = {"--wave", case_path("demux_wave.txt"), "--clock", "v(clk1g)", "--bus",
                                          "v(dout", "--err", "v(errq)", "--skip", "2", "--min-isolated", "2"};
    Run run = run_tool("demux_check", arguments);
    CHECK(run.status != 0);
    CHECK(run.figures.count("demux_errors") == 0);

    arguments[1] = case_path("no_such_wave.txt");
    CHECK(run_tool("demux_check", arguments).status != 0);
}

namespace {

// Demux words of four PRBS7 streams and an error stream from 1010101, one word a nanosecond
std::string seeded_demux_wave(std::size_t words)
{
    meas::Pattern prbs7{"prbs7", 7, 6};
    std::vector<std::vector<int>> streams;
    for (std::uint64_t seed : {0x7f, 0x4c, 0x01, 0x55})
        streams.push_back(meas::prbs_bits(prbs7, seed, 4 * words));
    std::vector<int> error{1, 0, 1, 0, 1, 0, 1};
    while (error.size() < words)
        error.push_back(error[error.size() - 6] ^ error[error.size() - 7]);

    std::ostringstream text;
    text << "time v(clk1g)";
    for (int line = 0; line < 16; ++line)
        text << " v(dout" << line << ")";
    text << " v(errq)\n";
    for (std::size_t w = 0; w < words; ++w)
        for (auto [at, clock] : {std::pair{0.02, 0.0}, {0.1, 0.0}, {0.11, 0.7}, {0.9, 0.7}, {0.91, 0.0}, {0.98, 0.0}}) {
            text << (w + at) * 1e-9 << ' ' << clock;
            for (int line = 0; line < 16; ++line)
                text << ' ' << 0.7 * streams[line / 4][4 * w + line % 4];
            text << ' ' << 0.7 * error[w] << '\n';
        }
    return text.str();
}

}  // namespace

TEST_CASE("demux_check tool checks the error stream from its seed", "[tools][demux_check]")
{
    ScratchFolder folder;
    std::string wave = folder.file("seeded.txt", seeded_demux_wave(12));
    std::vector<std::string> arguments = {"--wave", wave, "--clock", "v(clk1g)", "--bus", "v(dout", "--err", "v(errq)",
                                          "--skip", "0", "--min-isolated", "1", "--error-seed", "1010101"};
    Run run = run_tool("demux_check", arguments);
    CHECK(run.status == 0);
    CHECK(run.figures.at("demux_errors") == 0);
    CHECK(run.figures.at("demux_error_isolated_zeros") == 3);
    CHECK(run.figures.at("demux_error_isolated_ones") == 2);
    CHECK(run.figures.at("demux_bits_checked") == 4 * (48 - 7) + 12);

    // Another seed of the same sequence fails, and so does a garbled one
    arguments.back() = "0101010";
    Run wrong = run_tool("demux_check", arguments);
    CHECK(wrong.figures.at("demux_error_errors") > 0);
    for (const char* garbled : {"101010", "10101010", "1010-01", "0000000"}) {
        arguments.back() = garbled;
        Run failed = run_tool("demux_check", arguments);
        INFO("seed " << garbled);
        CHECK(failed.status != 0);
        CHECK(failed.figures.count("demux_errors") == 0);
    }

    // Without a seed the error stream opens with seven bits of history
    arguments.resize(arguments.size() - 2);
    Run unseeded = run_tool("demux_check", arguments);
    CHECK(unseeded.figures.at("demux_bits_checked") == 4 * (48 - 7) + 12 - 7);
}

namespace {

// Clock of v(ck0) with 2 ps edges whose frequency follows the steps (start, frequency) from t = 0
std::string clock_wave(const std::vector<std::pair<double, double>>& pieces, double end)
{
    std::ostringstream text;
    text << "time v(ck0)\n";
    double t = 0;
    double level = 0;
    while (t < end) {
        double frequency = pieces.front().second;
        for (const auto& [from, f] : pieces)
            if (t >= from)
                frequency = f;
        text << t << ' ' << level << '\n';
        level = 0.7 - level;
        text << t + 2e-12 << ' ' << level << '\n';
        t += 0.5 / frequency;
    }
    return text.str();
}

}  // namespace

TEST_CASE("vco_bands joins one wave a fine code into one table", "[tools][vco]")
{
    // Bands 0 and 1 from 0 and 2 ns in every wave, each wave at its own fine code
    ScratchFolder folder;
    std::map<int, std::pair<double, double>> ghz = {{0, {3.8, 4.1}}, {128, {3.9, 4.2}}, {255, {4.0, 4.3}}};
    std::string waves, steps;
    for (const auto& [code, pair] : ghz) {
        std::string name = "f" + std::to_string(code);
        waves += (waves.empty() ? "" : ",") +
                 folder.file(name + ".txt", clock_wave({{0, pair.first * 1e9}, {2e-9, pair.second * 1e9}}, 4e-9));
        steps += (steps.empty() ? "" : ",") +
                 folder.file(name + ".steps", "0 2e-9 0 " + std::to_string(code) + "\n2e-9 4e-9 1 " +
                                                  std::to_string(code) + "\n");
    }
    std::vector<std::string> arguments = {"--wave", waves, "--clocks", "v(ck0)", "--threshold", "0.35", "--steps",
                                          steps, "--settle", "0.3e-9", "--table-out", folder.path("table.txt")};
    Run run = run_tool("vco_bands", arguments);
    REQUIRE(run.status == 0);
    CHECK(run.figures.at("nearest_band") == 0);
    CHECK(run.figures.at("nearest_band_ghz") == Approx(3.9).epsilon(1e-3));
    CHECK(run.figures.at("overlap_pct") == Approx((4.0 - 4.1) / 4.0 * 100).epsilon(1e-2));
    std::string table = read_text(folder.path("table.txt"));
    CHECK(table.find("0 255 4.0") != std::string::npos);
    CHECK(table.find("1 0 4.1") != std::string::npos);

    // One steps file short of the waves
    arguments[7] = steps.substr(0, steps.rfind(','));
    CHECK(run_tool("vco_bands", arguments).status != 0);

    // A wave whose steps name a fine code outside the table
    arguments[7] = steps.substr(0, steps.rfind(',')) + "," + folder.file("bad.steps", "0 2e-9 0 64\n2e-9 4e-9 1 64\n");
    CHECK(run_tool("vco_bands", arguments).status != 0);
}

TEST_CASE("err_threshold fails on garbled settling input before it simulates", "[tools][err_threshold]")
{
    ScratchFolder scratch;
    std::string wave = scratch.file("settle.txt", "time gate_mv\n0 0\n1e-9 0\n2e-9 -100\n3e-9 -100\n");
    std::string deck = scratch.file("deck.sp", "* empty\n.end\n");
    auto arguments = [&](const std::string& steps, const std::string& wave_path) {
        return std::vector<std::string>{"--deck", deck, "--vdd", "0.7", "--cm", "0.5", "--log", scratch.path("log"),
                                        "--settle-wave", wave_path, "--settle-steps", steps, "--ngspice", "false"};
    };
    for (const char* steps : {"1e-9", "1e-9:32,0.5e-9:16", "1e-9:64", "1e-9:3.5", "x:32", ""}) {
        Run run = run_tool("err_threshold", arguments(steps, wave));
        CHECK(run.status != 0);
        CHECK(run.figures.empty());
    }
    Run missing = run_tool("err_threshold", arguments("1e-9:32", scratch.path("none.txt")));
    CHECK(missing.status != 0);
    CHECK(missing.figures.empty());

    // good input, but the simulator fails
    Run broken = run_tool("err_threshold", arguments("1e-9:32", wave));
    CHECK(broken.status != 0);
    CHECK(broken.figures.empty());
}
