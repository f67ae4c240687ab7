// Link parameters from stated equations
#include "synthetic.hpp"

#include "error.hpp"

#include <cmath>

namespace model {

namespace {

constexpr Femtoseconds grid = 1000;
constexpr Femtoseconds ui = 125000;

Response exponential_step(double final_volts, Femtoseconds delay, Femtoseconds tau, Femtoseconds length)
{
    Response step;
    step.step_femtoseconds = grid;
    for (Femtoseconds time = 0; time < length; time += grid)
        step.volts.push_back(time < delay ? 0.0
                                          : final_volts * (1 - std::exp(-static_cast<double>(time - delay) / tau)));
    return step;
}

}  // namespace

LinkParameters synthetic_parameters(const SyntheticLink& link)
{
    if (link.target_band < 0 || link.target_band > 31 || !(link.band_step > 0) || !(link.fine_range > 0))
        throw Error("a synthetic lane needs a band of 0 to 31 and positive steps");
    LinkParameters parameters;

    // Front end of one pole, whose tail the taps cancel, on both channels
    for (int loss : {6, 18}) {
        double tau = loss == 18 ? 110000.0 : 45000.0;
        double final_volts = link.main_cursor_volts / (1 - std::exp(-static_cast<double>(ui) / tau));
        Response pulse = pulse_from_step(exponential_step(final_volts, 200000, static_cast<Femtoseconds>(tau),
                                                          200000 + 24 * ui),
                                         ui);
        pulse.volts.back() = 0.0;
        parameters.front_end[loss] = pulse;
        parameters.front_end_rest_volts[loss] = 0.0;
        parameters.front_end_fit_residual_volts[loss] = 0.0;
    }

    // Taps that settle in 20 ps, the IIR tail over every tau code
    parameters.taps.zero_weight = exponential_step(0.0, 0, 10000, 200000);
    parameters.taps.dt_full = exponential_step(-0.16, 0, 10000, 200000);
    for (int code = 0; code < 16; ++code)
        parameters.taps.iir_full.push_back(exponential_step(-0.16, 0, 70000 + 52000 * code, 5000000));
    parameters.taps.clock_to_d_rise = 40000;
    parameters.taps.clock_to_d_fall = 41000;

    // Bands placed so 4 GHz lies just above the target band at fine 128
    double base = 4e9 / std::pow(1 + link.band_step, link.target_band) / (1 + link.above_band_fraction);
    for (int band = 0; band < 32; ++band) {
        double centre = base * std::pow(1 + link.band_step, band);
        parameters.vco_points.push_back({band, 128, centre});
        if (band == 16)
            for (int fine : {0, 64, 192, 255})
                parameters.vco_points.push_back({band, fine, centre * (1 + link.fine_range * (fine - 128) / 256.0)});
    }

    // Proportional steps of about 1/64 and 1/256 UI a vote
    parameters.pump = {31.25e6, -31.25e6, 7.8e6, -7.8e6};
    parameters.error_clock_skew = 0;
    return parameters;
}

}  // namespace model
