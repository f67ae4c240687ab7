// Parameters from the block simulations
#include "params.hpp"

#include "error.hpp"

#include "../../meas/lib/prbs.hpp"
#include "../../meas/lib/wave.hpp"

#include <algorithm>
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

std::vector<VcoPoint> read_band_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::vector<int> codes;
    std::map<int, std::map<int, double>> bands;
    std::string line;
    int number = 0;
    auto fail = [&](const std::string& why) { throw Error(path + ":" + std::to_string(number) + ": " + why); };
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line.substr(0, line.find('#')));
        std::string first;
        if (!(fields >> first))
            continue;
        std::string extra;

        // Read the three fine codes first
        if (codes.empty()) {
            int low = 0, middle = 0, high = 0;
            if (first != "fine_codes" || !(fields >> low >> middle >> high) || (fields >> extra))
                fail("expected fine_codes and three codes on the first line");
            if (!(0 <= low && low < middle && middle < high && high <= 255))
                fail("the fine codes must rise within 0 to 255");
            codes = {low, middle, high};
            continue;
        }

        // Then one band, fine code and frequency a line
        std::istringstream point(line.substr(0, line.find('#')));
        int band = 0, fine = 0;
        double hertz = 0;
        if (!(point >> band >> fine >> hertz) || (point >> extra))
            fail("expected band, fine code and frequency in Hz");
        if (band < 0 || band > 31)
            fail("band " + std::to_string(band) + " is outside 0 to 31");
        if (std::find(codes.begin(), codes.end(), fine) == codes.end())
            fail("fine code " + std::to_string(fine) + " is not one of the table's three");
        if (!(hertz > 0 && hertz < 1e12))
            fail("the frequency is not a positive number of Hz");
        if (bands[band].count(fine))
            fail("band " + std::to_string(band) + " at fine " + std::to_string(fine) + " is given twice");
        bands[band][fine] = hertz;
    }
    if (codes.empty())
        throw Error(path + ": no fine_codes line");

    // Check that the table spans the bands and rises with band and fine code
    if (!bands.count(0) || !bands.count(31))
        throw Error(path + ": bands 0 and 31 must both be measured");
    std::vector<VcoPoint> points;
    const std::map<int, double>* below = nullptr;
    for (const auto& [band, curve] : bands) {
        if (curve.size() != codes.size())
            throw Error(path + ": band " + std::to_string(band) + " lacks one of the three fine codes");
        if (!(curve.at(codes[0]) < curve.at(codes[1]) && curve.at(codes[1]) < curve.at(codes[2])))
            throw Error(path + ": band " + std::to_string(band) + " does not rise with the fine code");
        for (int code : codes) {
            if (below && !(below->at(code) < curve.at(code)))
                throw Error(path + ": band " + std::to_string(band) + " is not above the band below it at fine " +
                            std::to_string(code));
            points.push_back({band, code, curve.at(code)});
        }
        below = &curve;
    }
    return points;
}

InterpolationError band_interpolation_error(const std::vector<VcoPoint>& measured, const std::vector<int>& kept_bands)
{
    std::vector<VcoPoint> kept;
    for (const VcoPoint& point : measured)
        if (std::find(kept_bands.begin(), kept_bands.end(), point.band) != kept_bands.end())
            kept.push_back(point);
    if (kept.empty())
        throw Error("none of the kept bands is in the table");
    VcoTable table(kept);
    InterpolationError error;
    for (const VcoPoint& point : measured) {
        double relative = table.hertz(point.band, point.fine) / point.hertz - 1;
        if (relative > error.above) {
            error.above = relative;
            error.band_above = point.band;
        }
        if (relative < error.below) {
            error.below = relative;
            error.band_below = point.band;
        }
    }
    return error;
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
    // The band table spans every band, and points measured around a chosen fine code, where the
    // lane bench has added them, take over in their own band.
    parameters.vco_points = read_band_table(folder + "/band_table.txt");
    if (std::filesystem::exists(folder + "/vco_table.txt"))
        for (const VcoPoint& point : read_vco_table(folder + "/vco_table.txt"))
            parameters.vco_points.push_back(point);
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
