// Bit-by-bit link
#include "link.hpp"

#include "error.hpp"

#include "../../meas/lib/align.hpp"
#include "../../meas/lib/eye.hpp"
#include "../../meas/lib/prbs.hpp"
#include "../../meas/lib/wave.hpp"

#include <algorithm>
#include <ctime>
#include <limits>

namespace model {

namespace {

Femtoseconds longest_response(const LinkParameters& parameters)
{
    Femtoseconds longest = 0;
    for (const auto& [loss, response] : parameters.front_end)
        longest = std::max(longest, response.length_femtoseconds());
    longest = std::max(longest, parameters.taps.zero_weight.length_femtoseconds());
    longest = std::max(longest, parameters.taps.dt_full.length_femtoseconds());
    for (const auto& response : parameters.taps.iir_full)
        longest = std::max(longest, response.length_femtoseconds());
    return longest;
}

const Response& front_end_of(const LinkParameters& parameters, int loss)
{
    auto found = parameters.front_end.find(loss);
    if (found == parameters.front_end.end())
        throw Error("no front-end response for the " + std::to_string(loss) + " dB channel");
    return found->second;
}

double rest_of(const LinkParameters& parameters, int loss)
{
    auto found = parameters.front_end_rest_volts.find(loss);
    if (found == parameters.front_end_rest_volts.end())
        throw Error("no resting summer offset for the " + std::to_string(loss) + " dB channel");
    return found->second;
}

}  // namespace

Link::Link(const LinkParameters& parameters, const Codes& codes, const SlicerOffsets& offsets,
           const LinkSettings& settings)
    : parameters_(parameters),
      offsets_(offsets),
      settings_(settings),
      vco_table_(parameters.vco_points),
      summer_(front_end_of(parameters, settings.channel_loss_db).step_femtoseconds,
              longest_response(parameters) + to_femtoseconds(4e-9),
              rest_of(parameters, settings.channel_loss_db)),
      front_end_(front_end_of(parameters, settings.channel_loss_db)),
      dt_tap_(parameters.taps),
      iir_tap_(parameters.taps),
      even_slicer_(settings.slicer_noise_volts_rms, settings.seed * 16 + 1),
      edge90_slicer_(settings.slicer_noise_volts_rms, settings.seed * 16 + 2),
      odd_slicer_(settings.slicer_noise_volts_rms, settings.seed * 16 + 3),
      edge270_slicer_(settings.slicer_noise_volts_rms, settings.seed * 16 + 4),
      error_slicer_(parameters.error_clock_skew, settings.slicer_noise_volts_rms, settings.seed * 16 + 5),
      pump_(parameters.pump),
      vco_(vco_table_),
      divider_(settings.error_slot),
      jitter_(settings.random_jitter_ui_rms * settings.ui_seconds,
              0.5 * settings.sinusoidal_jitter_uipp * settings.ui_seconds, settings.sinusoidal_jitter_hertz,
              settings.seed * 16 + 6),
      pads_(front_end_of(parameters, settings.channel_loss_db).step_femtoseconds,
            longest_response(parameters) + to_femtoseconds(4e-9), 0.0)
{
    if (settings.compared_bits < 8 || settings.eye_bits < 8)
        throw Error("a run must compare at least 8 bits");
    apply(codes);
}

void Link::apply(const Codes& codes, Femtoseconds time)
{
    const double held_before = dt_tap_.held_volts() + iir_tap_.held_volts();
    dt_tap_.set_code(codes.dt_weight);
    iir_tap_.set_code(codes.iir_weight, codes.iir_tau);

    // A weight changed while d is held moves the summer at once, which no d edge will undo
    const double held_change = dt_tap_.held_volts() + iir_tap_.held_volts() - held_before;
    if (time >= 0 && held_change != 0.0) {
        Response step{front_end_.pulse().step_femtoseconds, {held_change}};
        summer_.node().add(step, 1.0, std::max(time, summer_.node().read_time()));
    }
    even_slicer_.set_trip(offsets_.even_volts + codes.trim_even * offsets_.trim_step_volts);
    odd_slicer_.set_trip(offsets_.odd_volts + codes.trim_odd * offsets_.trim_step_volts);
    edge90_slicer_.set_trip(offsets_.edge90_volts + codes.trim_edge90 * offsets_.trim_step_volts);
    edge270_slicer_.set_trip(offsets_.edge270_volts + codes.trim_edge270 * offsets_.trim_step_volts);
    error_slicer_.set_threshold(offsets_.error_volts + codes.err_threshold * offsets_.threshold_step_volts);
    vco_.set_code(codes.band, codes.fine);
}

void Link::evaluate_logic()
{
    evaluate_(ports_);

    // Apply the codes and controls it drives
    LaneControls controls = controls_from_ports(ports_);
    apply(codes_from_ports(ports_), logic_time_);
    acquisition_gear_ = controls.acquisition_gear;
    vco_enabled_ = controls.vco_enabled;
    calibrating_ = controls.calibrating;
    fast_charge_ = controls.fast_charge;
    iir_hold_ = controls.iir_hold && settings_.iir_hold_port;
}

LinkResult Link::run()
{
    std::clock_t cpu_start = std::clock();
    const Femtoseconds ui = to_femtoseconds(settings_.ui_seconds);
    const Femtoseconds step = front_end_.pulse().step_femtoseconds;

    // Plan the bits and windows as the lane bench does
    const std::size_t total_bits = settings_.preamble_bits + settings_.compared_bits + settings_.tail_bits;
    const std::vector<int> sent = meas::prbs_bits(meas::pattern_by_name(settings_.pattern), 1, total_bits);
    const Femtoseconds source_start = to_femtoseconds(settings_.source_start_seconds);
    const Femtoseconds gear_time = source_start + static_cast<Femtoseconds>(settings_.preamble_bits) * ui;
    const Femtoseconds stop_time = source_start +
                                   static_cast<Femtoseconds>(settings_.preamble_bits + settings_.compared_bits) * ui +
                                   to_femtoseconds(1.5e-9);
    const Femtoseconds eye_from = gear_time + to_femtoseconds(0.7e-9);
    const Femtoseconds eye_to = stop_time - to_femtoseconds(0.8e-9);
    const Femtoseconds record_to = std::min(eye_to, eye_from + static_cast<Femtoseconds>(settings_.eye_bits) * ui);
    const Femtoseconds record_from = (eye_from - ui) / step * step;

    std::size_t next_bit = 0;
    Femtoseconds next_record = record_from;
    std::vector<double> trace_time, trace_volts;
    std::vector<double> instant_time, instant_volts;
    std::vector<int> decisions;

    // Read the summer in time order, sending bits and recording the eye window on the way
    auto sample = [&](Femtoseconds time) {
        while (source_start + static_cast<Femtoseconds>(next_bit) * ui <= time) {
            int bit = sent[std::min(next_bit, total_bits - 1)];
            front_end_.step(bit ? 1 : -1, source_start + static_cast<Femtoseconds>(next_bit) * ui, summer_);
            ++next_bit;
        }
        for (; next_record <= time && next_record <= record_to + ui; next_record += step) {
            trace_time.push_back(to_seconds(next_record));
            trace_volts.push_back(summer_.step(next_record));
        }
        return summer_.step(time);
    };
    auto keep_data = [&](Femtoseconds time, double volts, int decision) {
        if (time < eye_from || time > eye_to)
            return;
        instant_time.push_back(to_seconds(time));
        instant_volts.push_back(volts);
        decisions.push_back(decision);
    };

    LinkResult result;
    const Femtoseconds reference_half_period = to_femtoseconds(0.5 / settings_.reference_hertz);
    Femtoseconds next_reference = 0;
    Femtoseconds vco_time = to_femtoseconds(settings_.vco_start_seconds);
    SampleSet previous;
    bool have_previous = false;
    bool clk_1g = false;
    bool clk_rec = false;
    double pump_hertz = 0;
    std::uint16_t last_word = 0;
    int last_error = 0;

    // Step reference edges and VCO periods in time order
    const std::size_t bound = 2 * total_bits + static_cast<std::size_t>(stop_time / reference_half_period) + 64;
    for (std::size_t iteration = 0; iteration < bound; ++iteration) {
        if (vco_time >= stop_time && next_reference >= stop_time)
            break;

        // Step the reference clock, holding reset over its first two cycles
        if (!vco_enabled_ || next_reference <= vco_time) {
            if (evaluate_) {
                ports_.clk_ref_i = !ports_.clk_ref_i;
                ports_.rst_ref_ni = next_reference >= 4 * reference_half_period;
                evaluate_logic();
                if (!vco_enabled_)
                    vco_time = next_reference + reference_half_period;
            }
            next_reference += reference_half_period;
            continue;
        }
        pump_.set_gear(evaluate_ ? acquisition_gear_ : vco_time < gear_time);

        // Place the four slicer clocks of one VCO period
        const Femtoseconds period = vco_.step(pump_hertz);
        std::array<Femtoseconds, 4> clock{};
        for (int k = 0; k < 4; ++k) {
            Femtoseconds nominal = vco_time + k * period / 4;
            clock[static_cast<std::size_t>(k)] = nominal + jitter_.step(nominal).total();
        }
        const DividerLevels levels = divider_.step();

        // Sample even data, and the error slicer on ck_err in its enabled cycles
        const Femtoseconds error_time = clock[0] + error_slicer_.skew();
        double error_volts = 0;
        if (levels.error_enable && error_time < clock[0]) {
            error_volts = sample(error_time);
            last_error = error_slicer_.step(error_volts);
        }
        SampleSet samples;
        double even_volts = sample(clock[0]);
        samples.even = even_slicer_.step(even_volts);
        keep_data(clock[0], even_volts, samples.even);
        dt_tap_.step(samples.even, clock[0], summer_);
        iir_tap_.step(samples.even, clock[0], summer_);
        if (levels.error_enable && error_time >= clock[0]) {
            error_volts = sample(error_time);
            last_error = error_slicer_.step(error_volts);
        }
        if (levels.error_enable && clock[0] >= eye_from && clock[0] <= eye_to) {
            result.error_samples.volts.push_back(error_volts);
            result.error_samples.decisions.push_back(samples.even);
        }
        int second_vote = have_previous ? bbpd_.step(previous.even, previous.odd, previous.edge_after_odd,
                                                     samples.even)
                                        : 0;

        // Sample edge, odd data and edge
        samples.edge_after_even = edge90_slicer_.step(sample(clock[1]));
        double odd_volts = sample(clock[2]);
        samples.odd = odd_slicer_.step(odd_volts);
        keep_data(clock[2], odd_volts, samples.odd);
        dt_tap_.step(samples.odd, clock[2], summer_);
        iir_tap_.step(samples.odd, clock[2], summer_);
        int first_vote = have_previous ? bbpd_.step(previous.odd, samples.even, samples.edge_after_even, samples.odd)
                                       : 0;
        samples.edge_after_odd = edge270_slicer_.step(sample(clock[3]));

        // Vote and pump for the next period
        for (int vote : {first_vote, second_vote}) {
            if (vote > 0 && vco_time > eye_from && vco_time < eye_to)
                ++result.votes_up;
            if (vote < 0 && vco_time > eye_from && vco_time < eye_to)
                ++result.votes_down;
        }
        pump_hertz = pump_.step(first_vote, second_vote);

        // Hand the demux word and divided clocks to the logic
        if (auto word = demux_.step(samples))
            last_word = *word;
        if (evaluate_ && (levels.clk_1g != clk_1g || levels.clk_rec != clk_rec)) {
            if (levels.clk_1g && !clk_1g) {
                ports_.dmx_i = last_word;
                ports_.err_i = last_error != 0;
            }
            ports_.clk_1g_i = levels.clk_1g;
            ports_.clk_rec_i = levels.clk_rec;
            evaluate_logic();
        }
        clk_1g = levels.clk_1g;
        clk_rec = levels.clk_rec;

        previous = samples;
        have_previous = true;
        vco_time += period;
    }
    if (vco_time < stop_time && vco_enabled_)
        throw Error("the run ended on its iteration bound before the stop time");
    result.cpu_seconds = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;
    result.bits_simulated = total_bits;
    result.vco_hertz = vco_.hertz();

    // Compare decisions with the sent bits
    if (decisions.size() < 8)
        throw Error("fewer than 8 data decisions fell in the compared window");
    std::size_t period_bits = static_cast<std::size_t>(meas::pattern_by_name(settings_.pattern).period());
    std::vector<int> head(decisions.begin(), decisions.begin() + static_cast<long>(std::min(decisions.size(), period_bits)));
    meas::Alignment alignment = meas::best_alignment(head, sent, period_bits + 1);
    result.align_offset = alignment.offset;
    result.bits_compared = decisions.size();
    result.errors = meas::count_errors(decisions, sent, alignment.offset);
    result.decisions = decisions;

    // Measure the opening over every compared bit
    std::vector<int> expected(sent.begin() + static_cast<long>(alignment.offset),
                              sent.begin() + static_cast<long>(alignment.offset + decisions.size()));
    result.eye_height_all_volts = meas::eye_opening(instant_volts, expected);

    // Measure the eye as meas does over the recorded window
    std::vector<double> eye_instants;
    for (double time : instant_time)
        if (time <= to_seconds(record_to))
            eye_instants.push_back(time);
    meas::Trace trace{"summer", trace_time, trace_volts};
    meas::EyeResult eye = meas::measure_eye(trace, eye_instants, sent, settings_.ui_seconds, 64);
    result.eye_height_volts = eye.height;
    result.eye_width_ui = eye.width_ui;
    result.eye_center_ui = eye.center_ui;
    result.eye_samples = eye.samples;
    return result;
}

void Link::start_compare(double instant_offset_seconds)
{
    comparing_ = true;
    compare_offset_ = to_femtoseconds(std::abs(instant_offset_seconds));
    compared_decisions_.clear();
    compared_volts_.clear();
    compared_early_volts_.clear();
    compared_late_volts_.clear();
}

void Link::set_sinusoidal_jitter(double uipp, double hertz)
{
    jitter_ = JitterSource(settings_.random_jitter_ui_rms * settings_.ui_seconds, 0.5 * uipp * settings_.ui_seconds,
                           hertz, settings_.seed * 16 + 7);
}

CompareResult Link::compare_result() const
{
    CompareResult result;
    const std::size_t period = static_cast<std::size_t>(meas::pattern_by_name(settings_.pattern).period());
    if (compared_decisions_.size() < period)
        throw Error("fewer decisions were compared than one pattern period");

    // Align one period, then count every bit against the periodic pattern
    const std::vector<int> pattern = meas::prbs_bits(meas::pattern_by_name(settings_.pattern), 1, period);
    std::size_t best_offset = 0;
    std::size_t best_errors = period + 1;
    for (std::size_t offset = 0; offset < period; ++offset) {
        std::size_t errors = 0;
        for (std::size_t bit = 0; bit < period; ++bit)
            errors += compared_decisions_[bit] != pattern[(offset + bit) % period];
        if (errors < best_errors) {
            best_errors = errors;
            best_offset = offset;
        }
    }
    std::vector<int> expected(compared_decisions_.size());
    for (std::size_t bit = 0; bit < expected.size(); ++bit) {
        expected[bit] = pattern[(best_offset + bit) % period];
        result.errors += compared_decisions_[bit] != expected[bit];
    }
    result.bits = compared_decisions_.size();
    result.opening_volts = meas::eye_opening(compared_volts_, expected);
    if (compare_offset_ > 0) {
        result.early_opening_volts = meas::eye_opening(compared_early_volts_, expected);
        result.late_opening_volts = meas::eye_opening(compared_late_volts_, expected);
    } else {
        result.early_opening_volts = result.late_opening_volts = result.opening_volts;
    }
    return result;
}

LoopResult Link::run_loop(double stop_seconds, const LoopProbe& probe)
{
    if (!evaluate_)
        throw Error("a closed-loop run needs the logic connected");
    std::clock_t cpu_start = std::clock();
    const Femtoseconds stop_time = to_femtoseconds(stop_seconds);
    const double source_ui = static_cast<double>(to_femtoseconds(settings_.ui_seconds)) / (1.0 + settings_.data_ppm * 1e-6);
    const Femtoseconds source_start = to_femtoseconds(settings_.source_start_seconds);
    const Femtoseconds quiet_from =
        settings_.quiet_from_seconds >= 0 ? to_femtoseconds(settings_.quiet_from_seconds) : stop_time + 1;
    const Femtoseconds drift_from =
        settings_.drift_from_seconds >= 0 ? to_femtoseconds(settings_.drift_from_seconds) : stop_time + 1;
    const meas::Pattern& pattern = meas::pattern_by_name(settings_.pattern);
    const std::vector<int> sent = meas::prbs_bits(pattern, 1, static_cast<std::size_t>(pattern.period()));
    const double reference_half_seconds = 0.5 / settings_.reference_hertz;
    const Femtoseconds reference_half_period = to_femtoseconds(reference_half_seconds);

    // Start at supply-good, with the pads still at ground when the start-up is modelled
    common_mode_volts_ = settings_.common_mode_start ? 0.0 : settings_.common_mode_volts;
    vco_.set_code(settings_.start_band, 128);
    std::size_t next_bit = 0;
    auto bit_start = [&](std::size_t bit) {
        return source_start + static_cast<Femtoseconds>(std::llround(static_cast<double>(bit) * source_ui));
    };

    // Read the summer in time order, with the front end gated by calibration and the common mode
    auto sample = [&](Femtoseconds time) {
        while (bit_start(next_bit) <= time) {
            Femtoseconds start = bit_start(next_bit);
            int level = start >= quiet_from ? 0 : (sent[next_bit % sent.size()] ? 1 : -1);
            front_end_.step(level, start, pads_);
            ++next_bit;
        }
        double gain = calibrating_ ? 0.0 : front_end_gain_;
        return summer_.step(time) + gain * pads_.step(time);
    };

    LoopResult result;
    Femtoseconds next_reference = 0;
    Femtoseconds vco_time = to_femtoseconds(settings_.vco_start_seconds);
    SampleSet previous;
    bool have_previous = false;
    bool clk_1g = false;
    bool clk_rec = false;
    bool drifted = false;
    double pump_hertz = 0;
    std::uint16_t last_word = 0;
    int last_error = 0;

    // Step reference edges and VCO periods in time order
    const std::size_t bound = static_cast<std::size_t>(stop_time / reference_half_period) * 24 + 64;
    std::size_t iteration = 0;
    for (; iteration < bound; ++iteration) {
        if (next_reference >= stop_time && (vco_time >= stop_time || !vco_enabled_))
            break;

        // Step the reference clock and the pad common mode, holding reset over two cycles
        if (!vco_enabled_ || next_reference <= vco_time) {
            double tau = fast_charge_ ? settings_.common_mode_fast_tau_seconds : settings_.common_mode_slow_tau_seconds;
            common_mode_volts_ += (settings_.common_mode_volts - common_mode_volts_) *
                                  (1.0 - std::exp(-reference_half_seconds / tau));
            double short_volts = std::abs(settings_.common_mode_volts - common_mode_volts_);
            front_end_gain_ = std::clamp((settings_.common_mode_no_gain_volts - short_volts) /
                                             (settings_.common_mode_no_gain_volts - settings_.common_mode_full_gain_volts),
                                         0.0, 1.0);
            ports_.clk_ref_i = !ports_.clk_ref_i;
            ports_.rst_ref_ni = next_reference >= 4 * reference_half_period;
            logic_time_ = next_reference;
            evaluate_logic();
            ++result.logic_evaluations;
            if (ports_.clk_ref_i && probe && !probe(*this, ports_, to_seconds(next_reference)))
                break;
            if (!vco_enabled_)
                vco_time = next_reference + reference_half_period;
            next_reference += reference_half_period;
            continue;
        }
        pump_.set_gear(acquisition_gear_);
        if (!drifted && vco_time >= drift_from) {
            double ramp = settings_.drift_ramp_seconds > 0 ? to_seconds(vco_time - drift_from) / settings_.drift_ramp_seconds : 1.0;
            vco_.set_drift(settings_.drift_fraction * std::min(ramp, 1.0));
            drifted = ramp >= 1.0;
        }

        // Place the four slicer clocks of one VCO period
        const Femtoseconds period = vco_.step(pump_hertz);
        std::array<Femtoseconds, 4> clock{};
        for (int k = 0; k < 4; ++k) {
            Femtoseconds nominal = vco_time + k * period / 4;
            clock[static_cast<std::size_t>(k)] = nominal + jitter_.step(nominal).total();
        }
        const DividerLevels levels = divider_.step();

        // Read a data instant, the offset instants around it while comparing, and the error
        // slicer in its enabled cycles, all in time order
        auto data_sample = [&](Femtoseconds time, Slicer& slicer, bool with_error) {
            const bool offsets = comparing_ && compare_offset_ > 0;
            std::array<std::pair<Femtoseconds, int>, 4> reads{};
            std::size_t count = 0;
            reads[count++] = {time, 0};
            if (offsets) {
                reads[count++] = {time - compare_offset_, 1};
                reads[count++] = {time + compare_offset_, 2};
            }
            if (with_error)
                reads[count++] = {time + error_slicer_.skew(), 3};
            std::sort(reads.begin(), reads.begin() + static_cast<long>(count));
            std::array<double, 4> volts{};
            for (std::size_t k = 0; k < count; ++k)
                volts[static_cast<std::size_t>(reads[k].second)] = sample(reads[k].first);

            int decision = slicer.step(volts[0]);
            if (with_error) {
                last_error = error_slicer_.step(volts[3]);
                if (recording_errors_) {
                    error_samples_.volts.push_back(volts[3]);
                    error_samples_.decisions.push_back(decision);
                }
            }
            if (comparing_) {
                compared_decisions_.push_back(decision);
                compared_volts_.push_back(volts[0]);
                if (offsets) {
                    compared_early_volts_.push_back(volts[1]);
                    compared_late_volts_.push_back(volts[2]);
                }
            }
            return decision;
        };

        // Sample even data
        SampleSet samples;
        samples.even = data_sample(clock[0], even_slicer_, levels.error_enable);
        dt_tap_.step(samples.even, clock[0], summer_);
        if (iir_hold_)
            iir_tap_.hold(clock[0], summer_);
        else
            iir_tap_.step(samples.even, clock[0], summer_);
        int second_vote = have_previous ? bbpd_.step(previous.even, previous.odd, previous.edge_after_odd,
                                                     samples.even)
                                        : 0;

        // Sample edge, odd data and edge
        samples.edge_after_even = edge90_slicer_.step(sample(clock[1]));
        samples.odd = data_sample(clock[2], odd_slicer_, false);
        dt_tap_.step(samples.odd, clock[2], summer_);
        if (!iir_hold_)
            iir_tap_.step(samples.odd, clock[2], summer_);
        int first_vote = have_previous ? bbpd_.step(previous.odd, samples.even, samples.edge_after_even, samples.odd)
                                       : 0;
        samples.edge_after_odd = edge270_slicer_.step(sample(clock[3]));

        // Pump for the next period
        pump_hertz = pump_.step(first_vote, second_vote);

        // Hand the demux word and divided clocks to the logic
        if (auto word = demux_.step(samples))
            last_word = *word;
        if (levels.clk_1g != clk_1g || levels.clk_rec != clk_rec) {
            if (levels.clk_1g && !clk_1g) {
                ports_.dmx_i = last_word;
                ports_.err_i = last_error != 0;
            }
            ports_.clk_1g_i = levels.clk_1g;
            ports_.clk_rec_i = levels.clk_rec;
            logic_time_ = vco_time + period;
            evaluate_logic();
            ++result.logic_evaluations;
        }
        clk_1g = levels.clk_1g;
        clk_rec = levels.clk_rec;

        previous = samples;
        have_previous = true;
        vco_time += period;
    }
    if (iteration >= bound)
        throw Error("the closed-loop run ended on its iteration bound");
    result.cpu_seconds = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;
    result.simulated_seconds = to_seconds(std::max(next_reference, std::min(vco_time, stop_time)));
    result.bits_sent = next_bit;
    return result;
}

}  // namespace model
