// Channel pulse response from S21
#include "channel_pulse.hpp"
#include "error.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas::channel {

namespace {

using Rows = std::vector<std::vector<double>>;

[[noreturn]] void fail(const std::string& path, const std::string& what)
{
    throw Error(path + ": " + what);
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0';
}

Rows read_columns(const std::string& path, std::size_t columns)
{
    std::ifstream file(path);
    if (!file)
        fail(path, "cannot open");

    Rows rows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token)
            tokens.push_back(token);
        if (tokens.empty())
            continue;

        // Skip the wr_vecnames header, which can only be the first line
        double value = 0.0;
        if (rows.empty() && number == 1 && !parse_number(tokens[0], value))
            continue;

        if (tokens.size() != columns)
            fail(path, "line " + std::to_string(number) + " has " +
                           std::to_string(tokens.size()) + " columns, expected " +
                           std::to_string(columns));
        std::vector<double> row(columns);
        for (std::size_t i = 0; i < columns; ++i) {
            if (!parse_number(tokens[i], row[i]) || !std::isfinite(row[i]))
                fail(path, "line " + std::to_string(number) + " is not numeric");
        }
        rows.push_back(row);
    }
    return rows;
}

// Interpolate a sorted table, zero outside it
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at < x.front() || at > x.back())
        return 0.0;
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    if (upper == x.end())
        return y.back();
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    if (i == 0)
        return y.front();
    double share = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + share * (y[i] - y[i - 1]);
}

std::size_t peak_index(const std::vector<double>& values, std::size_t count)
{
    std::size_t best = 0;
    for (std::size_t i = 1; i < count; ++i) {
        if (std::abs(values[i]) > std::abs(values[best]))
            best = i;
    }
    return best;
}

}  // namespace

void check_spectrum(const Spectrum& spectrum)
{
    const auto& f = spectrum.frequency;
    if (f.size() < 16 || spectrum.response.size() != f.size())
        throw Error("spectrum: fewer than 16 points");
    if (f[0] < 0.0)
        throw Error("spectrum: negative frequency");

    double spacing = f[1] - f[0];
    for (std::size_t i = 1; i < f.size(); ++i) {
        double delta = f[i] - f[i - 1];
        if (!(delta > 0.0))
            throw Error("spectrum: frequency does not increase");
        if (std::abs(delta - spacing) > 1e-3 * spacing)
            throw Error("spectrum: frequency grid is not linear");
    }

    // Keep the first point close to DC so that the extrapolation stays short
    if (f[0] > 1.5 * spacing)
        throw Error("spectrum: first point too far from DC");
}

void check_waveform(const Waveform& waveform)
{
    const auto& t = waveform.time;
    if (t.size() < 16 || waveform.input.size() != t.size() ||
        waveform.output.size() != t.size())
        throw Error("waveform: fewer than 16 points");
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (!(t[i] > t[i - 1]))
            throw Error("waveform: time does not increase");
    }
    if (t.front() < 0.0)
        throw Error("waveform: negative time");

    // Zero-padding a pulse that has not ended would turn it into a step
    double peak = 0.0;
    for (double v : waveform.input)
        peak = std::max(peak, std::abs(v));
    if (peak <= 0.0)
        throw Error("waveform: input is zero");
    if (std::abs(waveform.input.back()) > 0.01 * peak ||
        std::abs(waveform.input.front()) > 0.01 * peak)
        throw Error("waveform: input pulse does not start and end at zero");
}

Spectrum read_spectrum(const std::string& path)
{
    Rows rows = read_columns(path, 3);
    Spectrum spectrum;
    for (const auto& row : rows) {
        spectrum.frequency.push_back(row[0]);
        spectrum.response.emplace_back(row[1], row[2]);
    }
    try {
        check_spectrum(spectrum);
    } catch (const std::exception& error) {
        fail(path, error.what());
    }
    return spectrum;
}

Waveform read_waveform(const std::string& path)
{
    Rows rows = read_columns(path, 3);
    Waveform waveform;
    for (const auto& row : rows) {
        waveform.time.push_back(row[0]);
        waveform.input.push_back(row[1]);
        waveform.output.push_back(row[2]);
    }
    try {
        check_waveform(waveform);
    } catch (const std::exception& error) {
        fail(path, error.what());
    }
    return waveform;
}

std::vector<double> resample(const std::vector<double>& time,
                             const std::vector<double>& value,
                             double step, std::size_t count)
{
    std::vector<double> out(count, 0.0);
    for (std::size_t n = 0; n < count; ++n)
        out[n] = interpolate(time, value, static_cast<double>(n) * step);
    return out;
}

std::vector<double> pulse_from_spectrum(const Spectrum& spectrum,
                                        const std::vector<double>& input,
                                        double step)
{
    check_spectrum(spectrum);
    const auto& f = spectrum.frequency;
    const auto& h = spectrum.response;
    double spacing = f[1] - f[0];

    // Pick the record so that its bins fall on the S21 grid
    auto count = static_cast<std::size_t>(std::llround(1.0 / (spacing * step)));
    count += count % 2;
    if (input.size() > count / 2)
        throw Error("S21 grid too coarse for the record length");
    double bin = 1.0 / (static_cast<double>(count) * step);

    // Extrapolate DC linearly from the two lowest points
    std::complex<double> dc = h[0];
    if (f[0] > 0.0)
        dc = h[0] - f[0] * (h[1] - h[0]) / (f[1] - f[0]);

    std::vector<double> real_part(f.size()), imag_part(f.size());
    for (std::size_t i = 0; i < f.size(); ++i) {
        real_part[i] = h[i].real();
        imag_part[i] = h[i].imag();
    }

    std::size_t bins = count / 2 + 1;
    std::vector<double> samples(count, 0.0);
    std::copy(input.begin(), input.end(), samples.begin());
    auto* spectrum_buffer = fftw_alloc_complex(bins);
    fftw_plan forward = fftw_plan_dft_r2c_1d(static_cast<int>(count), samples.data(),
                                             spectrum_buffer, FFTW_ESTIMATE);
    fftw_plan inverse = fftw_plan_dft_c2r_1d(static_cast<int>(count), spectrum_buffer,
                                             samples.data(), FFTW_ESTIMATE);
    fftw_execute(forward);

    // Apply S21, zero above its last point, real at DC and Nyquist
    for (std::size_t k = 0; k < bins; ++k) {
        double frequency = static_cast<double>(k) * bin;
        std::complex<double> gain;
        if (k == 0)
            gain = dc.real();
        else if (frequency < f[0])
            gain = dc + (h[0] - dc) * (frequency / f[0]);
        else if (frequency <= f.back() * (1.0 + 1e-9))
            gain = {interpolate(f, real_part, std::min(frequency, f.back())),
                    interpolate(f, imag_part, std::min(frequency, f.back()))};
        if (k == bins - 1)
            gain = gain.real();
        std::complex<double> x(spectrum_buffer[k][0], spectrum_buffer[k][1]);
        std::complex<double> y = x * gain;
        spectrum_buffer[k][0] = y.real();
        spectrum_buffer[k][1] = y.imag();
    }

    fftw_execute(inverse);
    fftw_destroy_plan(forward);
    fftw_destroy_plan(inverse);
    fftw_free(spectrum_buffer);

    std::vector<double> out(input.size());
    for (std::size_t n = 0; n < input.size(); ++n)
        out[n] = samples[n] / static_cast<double>(count);
    return out;
}

Comparison compare(const Spectrum& spectrum, const Waveform& waveform,
                   const CompareOptions& options)
{
    check_spectrum(spectrum);
    check_waveform(waveform);
    if (!(options.step > 0.0) || !(options.unit_interval > 0.0))
        throw Error("step and unit interval must be positive");

    // Resample both records onto the FFT grid
    double spacing = spectrum.frequency[1] - spectrum.frequency[0];
    auto count = static_cast<std::size_t>(std::llround(1.0 / (spacing * options.step)));
    count += count % 2;
    double step = 1.0 / (static_cast<double>(count) * spacing);
    auto length = static_cast<std::size_t>(waveform.time.back() / step) + 1;

    Comparison result;
    auto input = resample(waveform.time, waveform.input, step, length);
    result.pulse_ac = pulse_from_spectrum(spectrum, input, step);
    result.pulse_tran = resample(waveform.time, waveform.output, step, length);
    result.time.resize(length);
    for (std::size_t n = 0; n < length; ++n)
        result.time[n] = static_cast<double>(n) * step;

    // Find both peaks by magnitude, keeping the sign
    std::size_t peak_tran = peak_index(result.pulse_tran, length);
    std::size_t peak_ac = peak_index(result.pulse_ac, length);
    result.peak_tran = result.pulse_tran[peak_tran];
    result.peak_ac = result.pulse_ac[peak_ac];
    result.peak_time = result.time[peak_tran];
    if (result.peak_tran == 0.0)
        throw Error("waveform: output is zero");

    // Take the rms difference over the main window
    double start = result.peak_time - options.window_before_ui * options.unit_interval;
    double stop = result.peak_time + options.window_after_ui * options.unit_interval;
    double sum = 0.0;
    std::size_t used = 0;
    for (std::size_t n = 0; n < length; ++n) {
        if (result.time[n] < start || result.time[n] > stop)
            continue;
        double difference = result.pulse_ac[n] - result.pulse_tran[n];
        sum += difference * difference;
        ++used;
    }
    result.rms_error_pct = 100.0 * std::sqrt(sum / static_cast<double>(used)) /
                           std::abs(result.peak_tran);
    return result;
}

}  // namespace meas::channel
