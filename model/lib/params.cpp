// Parameters from the block simulations
#include "params.hpp"

#include "error.hpp"

#include "../../meas/lib/prbs.hpp"
#include "../../meas/lib/wave.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>

namespace model {

namespace {

double figure(const std::map<std::string, double>& figures, const std::string& name)
{
    auto found = figures.find(name);
    if (found == figures.end())
        throw Error("parameter " + name + " is missing from the characterisation");
    return found->second;
}

// Read one column of a wrdata table as a response from an origin
Response load_response(const std::string& path, const std::string& column, double origin_seconds,
                       double baseline_seconds, Femtoseconds grid)
{
    meas::Wave wave = meas::Wave::load(path);
    meas::Trace trace = wave.trace(column);
    if (baseline_seconds < trace.start() || baseline_seconds > trace.end())
        throw Error(path + ": the baseline time lies outside the record");
    return resample(trace.time, trace.value, origin_seconds, trace.at(baseline_seconds), grid);
}

}  // namespace

std::map<std::string, double> read_figures(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::map<std::string, double> figures;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::string name, equals, value, extra;
        if (!(fields >> name))
            continue;
        if (!(fields >> equals >> value) || equals != "=" || (fields >> extra))
            throw Error(path + ":" + std::to_string(number) + ": expected name = number");
        std::size_t used = 0;
        double parsed = 0;
        try {
            parsed = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size())
            throw Error(path + ":" + std::to_string(number) + ": " + value + " is not a number");
        figures[name] = parsed;
    }
    return figures;
}

std::vector<VcoPoint> read_vco_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::vector<VcoPoint> points;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        VcoPoint point{};
        std::string extra;
        if (!(fields >> point.band >> point.fine >> point.hertz) || (fields >> extra))
            throw Error(path + ":" + std::to_string(number) + ": expected band, fine code and frequency in Hz");
        points.push_back(point);
    }
    if (points.empty())
        throw Error(path + ": no VCO points");
    return points;
}

LinkParameters load_parameters(const std::string& folder, Femtoseconds grid)
{
    LinkParameters parameters;
    parameters.figures = read_figures(folder + "/figures.txt");
    const auto& figures = parameters.figures;

    // Fit the front-end pulse to the PRBS31 run on each characterised channel
    // The 6 dB channel may be left out (CHARACTERIZE_CHANNELS=18), and a run on it then fails.
    double first_bit = figure(figures, "first_bit_s");
    std::vector<int> levels;
    for (int bit : meas::read_bits(folder + "/frontend_bits.txt"))
        levels.push_back(bit ? 1 : -1);
    for (int loss : {18, 6}) {
        std::string name = "frontend_" + std::to_string(loss);
        if (loss != 18 && !std::filesystem::exists(folder + "/" + name + ".txt"))
            continue;
        meas::Trace trace = meas::Wave::load(folder + "/" + name + ".txt").trace("summer");
        PulseFit fit = fit_pulse(trace.time, trace.value, levels, first_bit, to_femtoseconds(figure(figures, "ui_s")), grid,
                                 front_end_cursors);
        parameters.front_end[loss] = fit.pulse;
        parameters.front_end_rest_volts[loss] = fit.intercept_volts;
        parameters.front_end_fit_residual_volts[loss] = fit.residual_volts_rms;
    }

    // Load the taps from the d edge
    double d_edge = figure(figures, "d_edge_s");
    double baseline = figure(figures, "tap_baseline_s");
    auto& taps = parameters.taps;
    taps.zero_weight = load_response(folder + "/zero.txt", "response", d_edge, baseline, grid);
    taps.dt_full = load_response(folder + "/dt.txt", "response", d_edge, baseline, grid);
    for (int code = 0; code < 16; ++code)
        taps.iir_full.push_back(
            load_response(folder + "/iir_t" + std::to_string(code) + ".txt", "response", d_edge, baseline, grid));
    double rise = 0.5 * (figure(figures, "clock_to_d_rise_odd_ps") + figure(figures, "clock_to_d_rise_even_ps"));
    double fall = 0.5 * (figure(figures, "clock_to_d_fall_odd_ps") + figure(figures, "clock_to_d_fall_even_ps"));
    if (!(rise > 0 && fall > 0))
        throw Error("clock to d delays must be positive");
    taps.clock_to_d_rise = to_femtoseconds(rise * 1e-12);
    taps.clock_to_d_fall = to_femtoseconds(fall * 1e-12);

    // Load the clock path
    parameters.vco_points = read_vco_table(folder + "/vco_table.txt");
    parameters.pump.acquisition_up_hertz = figure(figures, "cp_acquisition_up_hz");
    parameters.pump.acquisition_down_hertz = figure(figures, "cp_acquisition_down_hz");
    parameters.pump.tracking_up_hertz = figure(figures, "cp_tracking_up_hz");
    parameters.pump.tracking_down_hertz = figure(figures, "cp_tracking_down_hz");
    if (!(parameters.pump.acquisition_up_hertz > 0 && parameters.pump.tracking_up_hertz > 0 &&
          parameters.pump.acquisition_down_hertz < 0 && parameters.pump.tracking_down_hertz < 0))
        throw Error("an up vote must raise the VCO frequency and a down vote lower it in both gears");
    parameters.error_clock_skew = to_femtoseconds(figure(figures, "ck_err_skew_ps") * 1e-12);
    return parameters;
}

}  // namespace model
