// Channel pulse response from S21
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace meas::channel {

struct Spectrum {
    std::vector<double> frequency;
    std::vector<std::complex<double>> response;
};

struct Waveform {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> output;
};

struct CompareOptions {
    double unit_interval = 125e-12;
    double step = 0.25e-12;
    double window_before_ui = 2.0;
    double window_after_ui = 10.0;
};

struct Comparison {
    double peak_ac = 0.0;
    double peak_tran = 0.0;
    double peak_time = 0.0;
    double rms_error_pct = 0.0;
    std::vector<double> time;
    std::vector<double> pulse_ac;
    std::vector<double> pulse_tran;
};

// Both readers take ngspice wrdata text with wr_singlescale, three columns,
// and throw meas::Error on anything they cannot use.
Spectrum read_spectrum(const std::string& path);
Waveform read_waveform(const std::string& path);

void check_spectrum(const Spectrum& spectrum);
void check_waveform(const Waveform& waveform);

// Response to input sampled at n * step from t = 0, on the same grid.
std::vector<double> pulse_from_spectrum(const Spectrum& spectrum,
                                        const std::vector<double>& input,
                                        double step);

Comparison compare(const Spectrum& spectrum, const Waveform& waveform,
                   const CompareOptions& options = {});

std::vector<double> resample(const std::vector<double>& time,
                             const std::vector<double>& value,
                             double step, std::size_t count);

}  // namespace meas::channel
