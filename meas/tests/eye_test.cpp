// Eye measurement tests
#include "../lib/error.hpp"
#include "../lib/eye.hpp"
#include "../lib/prbs.hpp"

#include <catch2/catch_all.hpp>

#include <sstream>

using namespace meas;
using Catch::Approx;

namespace {

constexpr double ui = 125e-12;
constexpr double amplitude = 0.1;
constexpr double ramp = 30e-12;

// NRZ whose edges come late after a run and early after a single bit
Trace nrz(const std::vector<int>& bits, double jitter)
{
    Trace trace{"diff", {0}, {bits[0] ? amplitude : -amplitude}};
    for (std::size_t k = 1; k < bits.size(); ++k) {
        if (bits[k] == bits[k - 1])
            continue;
        bool after_run = k >= 2 && bits[k - 1] == bits[k - 2];
        double center = k * ui + (after_run ? 0.5 : -0.5) * jitter;
        trace.time.push_back(center - ramp / 2);
        trace.value.push_back(bits[k - 1] ? amplitude : -amplitude);
        trace.time.push_back(center + ramp / 2);
        trace.value.push_back(bits[k] ? amplitude : -amplitude);
    }
    trace.time.push_back(bits.size() * ui);
    trace.value.push_back(trace.value.back());
    return trace;
}

std::vector<double> instants(std::size_t first, std::size_t count, double skew)
{
    std::vector<double> result;
    for (std::size_t i = first; i < first + count; ++i)
        result.push_back((i + 0.5) * ui + skew);
    return result;
}

}  // namespace

TEST_CASE("eye opening takes the worst one and zero in either order", "[eye]")
{
    CHECK(eye_opening({0.05, 0.1, -0.1, -0.08}, {1, 1, 0, 0}) == Approx(0.13));
    CHECK(eye_opening({0.1, 0.05, -0.08, -0.1}, {1, 1, 0, 0}) == Approx(0.13));
    CHECK(eye_opening({-0.08, 0.1, -0.1, 0.05}, {0, 1, 0, 1}) == Approx(0.13));
    CHECK(eye_opening({0.02, 0.1, 0.03, -0.1}, {1, 1, 0, 0}) == Approx(-0.01));
    CHECK_THROWS_AS(eye_opening({0.1, 0.2}, {1, 1}), Error);
}

TEST_CASE("data clocks merge into one stream in time order", "[eye]")
{
    auto merged = merge_instants({1.0, 3.0, 5.0}, {2.0, 4.0});
    CHECK(merged == std::vector<double>{1.0, 2.0, 3.0, 4.0, 5.0});
}

TEST_CASE("eye of a clean NRZ with data-dependent edges", "[eye]")
{
    // Edges sit 12.5 ps early or late, so 25 ps of the UI is lost. The
    // sampling clock lags the bit centre by 10 ps, which moves the eye
    // centre to -0.08 UI.
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 200);
    Trace signal = nrz(sent, 25e-12);
    EyeResult eye = measure_eye(signal, instants(30, 96, 10e-12), sent, ui, 64);

    CHECK(eye.samples == 96);
    CHECK(eye.offset == 30);
    CHECK(eye.disagreements == 0);
    CHECK(eye.height == Approx(0.2));
    CHECK(eye.width_ui == Approx(0.8).epsilon(1e-6));
    CHECK(eye.center_ui == Approx(-0.08).epsilon(1e-6));
}

TEST_CASE("eye width clamps at half a UI either side", "[eye]")
{
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 200);
    EyeResult eye = measure_eye(nrz(sent, 0), instants(10, 96, 0), sent, ui, 64);
    CHECK(eye.width_ui == Approx(1.0));
    CHECK(eye.center_ui == Approx(0).margin(1e-9));
}

TEST_CASE("closed eye has negative height and no width", "[eye]")
{
    // Join bit centres with straight lines and sink the first one to -150 mV
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 200);
    Trace signal{"diff", {}, {}};
    bool sunk = false;
    for (std::size_t i = 0; i < sent.size(); ++i) {
        signal.time.push_back((i + 0.5) * ui);
        double level = sent[i] ? amplitude : -amplitude;
        if (i >= 10 && sent[i] && !sunk) {
            level = -0.15;
            sunk = true;
        }
        signal.value.push_back(level);
    }

    EyeResult eye = measure_eye(signal, instants(10, 96, 0), sent, ui, 64);
    CHECK(eye.offset == 10);
    CHECK(eye.disagreements == 1);
    CHECK(eye.height == Approx(-0.05));
    CHECK(eye.width_ui == 0);
}

TEST_CASE("eye rejects windows that cannot be measured", "[eye]")
{
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 200);
    Trace signal = nrz(sent, 0);
    CHECK_THROWS_AS(measure_eye(signal, {}, sent, ui, 64), Error);
    CHECK_THROWS_AS(measure_eye(signal, instants(10, 96, 0), sent, ui, 63), Error);
    CHECK_THROWS_AS(measure_eye(signal, instants(10, 96, 0), std::vector<int>(50, 1), ui, 64), Error);
    CHECK_THROWS_AS(measure_eye(signal, instants(0, 96, -10e-12), sent, ui, 64), Error);
}

TEST_CASE("eye plot data folds one UI either side", "[eye]")
{
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 200);
    Trace signal = nrz(sent, 0);
    std::ostringstream out;
    write_eye_plot(out, signal, instants(10, 4, 0), {0, 1, 1, 0}, ui, 8);

    std::istringstream lines(out.str());
    std::string header;
    std::getline(lines, header);
    CHECK(header == "trace offset_ui diff_mv bit");
    std::size_t rows = 0;
    std::string row;
    while (std::getline(lines, row))
        ++rows;
    CHECK(rows == 4 * 17);
}

TEST_CASE("eye keeps the instants of the compared bits", "[eye]")
{
    // Window of sent bits 20 to 179 against a PRBS7 of 280 bits
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 280);
    Trace signal = nrz(sent, 0);
    auto window = instants(20, 160, 0);

    ComparedWindow compared = compared_instants(signal, window, sent, 127, 25, 136);
    REQUIRE(compared.instants.size() == 136);
    CHECK(compared.first_instant == 5);
    CHECK(compared.instants.front() == Approx(25.5 * ui));
    CHECK(compared.window_errors == 0);

    // Take the first bit modulo the pattern period
    CHECK(compared_instants(signal, window, sent, 127, 25 + 127, 136).first_instant == 5);

    EyeResult eye = measure_eye(signal, compared.instants, sent, ui, 64);
    CHECK(eye.samples == 136);
    CHECK(eye.offset == 25);
}

TEST_CASE("eye window must hold the compared bits exactly once", "[eye]")
{
    auto sent = prbs_bits(pattern_by_name("prbs7"), 1, 600);
    Trace signal = nrz(sent, 0);

    // Too late a start, too short a window, and a window that holds them twice
    CHECK_THROWS_AS(compared_instants(signal, instants(30, 140, 0), sent, 127, 25, 136), Error);
    CHECK_THROWS_AS(compared_instants(signal, instants(20, 100, 0), sent, 127, 25, 136), Error);
    CHECK_THROWS_AS(compared_instants(signal, instants(20, 300, 0), sent, 127, 25, 136), Error);
    CHECK_THROWS_AS(compared_instants(signal, instants(20, 160, 0), sent, 0, 25, 136), Error);
}
