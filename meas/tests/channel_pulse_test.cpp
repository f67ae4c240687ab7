// Channel pulse response tests
#include "../lib/channel_pulse.hpp"
#include "support.hpp"

#include <catch2/catch_all.hpp>

#include <cmath>
#include <cstdio>
#include <string>

namespace channel = meas::channel;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double tau = 40e-12;
constexpr double edge = 10e-12;
constexpr double start = 200e-12;
constexpr double width = 125e-12;
constexpr double height = 0.8;

// RC low-pass sampled like an ngspice .ac lin sweep
channel::Spectrum rc_spectrum(double gain = 1.0, bool conjugate = false)
{
    channel::Spectrum spectrum;
    for (int k = 1; k <= 10000; ++k) {
        double f = k * 10e6;
        std::complex<double> h = gain / std::complex<double>(1.0, 2.0 * pi * f * tau);
        spectrum.frequency.push_back(f);
        spectrum.response.push_back(conjugate ? std::conj(h) : h);
    }
    return spectrum;
}

double ramp(double t) { return t > 0.0 ? t : 0.0; }

double trapezoid(double t)
{
    double slope = height / edge;
    return slope * (ramp(t - start) - ramp(t - start - edge) -
                    ramp(t - start - width) + ramp(t - start - width - edge));
}

// Closed-form RC answer to a ramp of unit slope starting at zero
double rc_ramp(double t) { return t > 0.0 ? t - tau * (1.0 - std::exp(-t / tau)) : 0.0; }

double rc_pulse(double t)
{
    double slope = height / edge;
    return slope * (rc_ramp(t - start) - rc_ramp(t - start - edge) -
                    rc_ramp(t - start - width) + rc_ramp(t - start - width - edge));
}

channel::Waveform rc_waveform(double output_gain = 1.0)
{
    channel::Waveform waveform;
    for (int n = 0; n <= 3000; ++n) {
        double t = n * 1e-12;
        waveform.time.push_back(t);
        waveform.input.push_back(trapezoid(t));
        waveform.output.push_back(output_gain * rc_pulse(t));
    }
    return waveform;
}

std::string spectrum_text(int points)
{
    std::string text = " frequency       s21_6           s21_6\n";
    for (int k = 1; k <= points; ++k) {
        char line[128];
        std::snprintf(line, sizeof line, " %.8e  %.8e  %.8e\n", k * 10e6, 1.0 / k, -0.5 / k);
        text += line;
    }
    return text;
}

}  // namespace

TEST_CASE("channel pulse of an RC low-pass matches the closed form")
{
    auto waveform = rc_waveform();
    double step = 1.0 / (10e6 * 100000);
    auto input = channel::resample(waveform.time, waveform.input, step, 3000);
    auto pulse = channel::pulse_from_spectrum(rc_spectrum(), input, step);

    double worst = 0.0;
    double peak = 0.0;
    double expected_peak = 0.0;
    for (std::size_t n = 0; n < pulse.size(); ++n) {
        double t = n * step;
        worst = std::max(worst, std::abs(pulse[n] - rc_pulse(t)));
        peak = std::max(peak, pulse[n]);
        expected_peak = std::max(expected_peak, rc_pulse(t));
    }
    std::printf("rc pulse: peak %.4f V against %.4f V, worst error %.2e V\n", peak,
                expected_peak, worst);
    CHECK(peak == Catch::Approx(expected_peak).epsilon(0.005));
    CHECK(worst < 0.005 * peak);
}

TEST_CASE("channel pulse keeps the DC gain of a long pulse")
{
    double step = 1.0 / (10e6 * 100000);
    std::vector<double> input(30000, 0.0);
    for (std::size_t n = 1000; n < 21000; ++n)
        input[n] = height;
    auto pulse = channel::pulse_from_spectrum(rc_spectrum(0.5), input, step);
    std::printf("long pulse: plateau %.4f V, tail %.2e V\n", pulse[20000], pulse[29999]);
    CHECK(pulse[20000] == Catch::Approx(0.5 * height).epsilon(0.005));
    CHECK(std::abs(pulse[29999]) < 0.005 * height);
}

TEST_CASE("channel check passes matching records")
{
    auto result = channel::compare(rc_spectrum(), rc_waveform());
    std::printf("matching records: rms error %.3g %%\n", result.rms_error_pct);
    CHECK(result.peak_ac == Catch::Approx(result.peak_tran).epsilon(0.005));
    CHECK(result.peak_time == Catch::Approx(start + width + edge / 2).margin(5e-12));
    CHECK(result.rms_error_pct < 0.5);
}

TEST_CASE("channel check catches a swapped sign")
{
    SECTION("in the transient")
    {
        auto result = channel::compare(rc_spectrum(), rc_waveform(-1.0));
        std::printf("negated transient: rms error %.3g %%\n", result.rms_error_pct);
        CHECK(result.peak_tran < 0.0);
        CHECK(result.peak_ac > 0.0);
        CHECK(result.rms_error_pct > 25.0);
    }
    SECTION("in S21")
    {
        auto result = channel::compare(rc_spectrum(-1.0), rc_waveform());
        std::printf("negated S21: rms error %.3g %%\n", result.rms_error_pct);
        CHECK(result.rms_error_pct > 25.0);
    }
    SECTION("in the phase of S21")
    {
        auto result = channel::compare(rc_spectrum(1.0, true), rc_waveform());
        std::printf("conjugated S21: rms error %.3g %%\n", result.rms_error_pct);
        CHECK(result.rms_error_pct > 15.0);
    }
}

TEST_CASE("channel check catches a factor of two in either record")
{
    auto high_tran = channel::compare(rc_spectrum(), rc_waveform(2.0));
    CHECK(high_tran.peak_tran == Catch::Approx(2.0 * high_tran.peak_ac).epsilon(0.01));
    CHECK(high_tran.rms_error_pct > 10.0);

    auto high_ac = channel::compare(rc_spectrum(2.0), rc_waveform());
    CHECK(high_ac.peak_ac == Catch::Approx(2.0 * high_ac.peak_tran).epsilon(0.01));
    CHECK(high_ac.rms_error_pct > 10.0);
    std::printf("double gain: rms error %.3g %% in the transient, %.3g %% in S21\n",
                high_tran.rms_error_pct, high_ac.rms_error_pct);
}

TEST_CASE("channel reader takes ngspice wrdata text")
{
    meas::test::ScratchFolder folder;
    auto spectrum = channel::read_spectrum(folder.file("good_s21", spectrum_text(20)));
    REQUIRE(spectrum.frequency.size() == 20);
    CHECK(spectrum.frequency[2] == Catch::Approx(30e6));
    CHECK(spectrum.response[1].real() == Catch::Approx(0.5));
    CHECK(spectrum.response[1].imag() == Catch::Approx(-0.25));
}

TEST_CASE("channel reader rejects missing and garbled input")
{
    meas::test::ScratchFolder folder;
    CHECK_THROWS(channel::read_spectrum(folder.path("missing")));
    CHECK_THROWS(channel::read_waveform(folder.path("missing")));
    CHECK_THROWS(channel::read_spectrum(folder.file("empty", "")));
    CHECK_THROWS(channel::read_spectrum(folder.file("header_only", " frequency s21 s21\n")));
    CHECK_THROWS(channel::read_spectrum(folder.file("short", spectrum_text(10))));

    std::string text = spectrum_text(20);
    CHECK_THROWS(channel::read_spectrum(folder.file("word", text + " 2.1e8 abc 0.1\n")));
    CHECK_THROWS(channel::read_spectrum(folder.file("suffix", text + " 2.1e8 0.1x 0.1\n")));
    CHECK_THROWS(channel::read_spectrum(folder.file("columns", text + " 2.1e8 0.1\n")));
    CHECK_THROWS(channel::read_spectrum(folder.file("nan", text + " 2.1e8 nan 0.1\n")));
    CHECK_THROWS(channel::read_spectrum(folder.file("backwards", text + " 1.0e8 0.1 0.1\n")));
    CHECK_THROWS(channel::read_spectrum(folder.file("uneven", text + " 2.5e8 0.1 0.1\n")));
    CHECK_THROWS(channel::read_spectrum(folder.file("late_header", text + " frequency a b\n")));

    // Reject a record that is not a finished pulse
    auto waveform = rc_waveform();
    waveform.input.back() = height;
    CHECK_THROWS(channel::compare(rc_spectrum(), waveform));

    // Reject an S21 grid whose period is shorter than the record
    auto coarse = rc_spectrum();
    for (auto& f : coarse.frequency)
        f *= 100.0;
    CHECK_THROWS(channel::compare(coarse, rc_waveform()));
}
