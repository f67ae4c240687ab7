// Closed-loop logic bench on the link model
#include "../../model/lib/error.hpp"
#include "../../model/lib/link.hpp"
#include "../../model/lib/margin.hpp"
#include "../../model/lib/netlist.hpp"
#include "../../model/lib/synthetic.hpp"
#include "../../model/loop/rx_ctrl_logic.hpp"
#include "../../model/loop/watch.hpp"

#include "../../meas/lib/options.hpp"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

// Time-outs of the shipped parameters, from the logic's own counts
constexpr double bias_timeout_seconds = 42444 * 4e-9;
constexpr double calibration_timeout_seconds = 2866 * 4e-9;
constexpr double lock_timeout_seconds = 1536 * 4e-9;
constexpr double adapt_timeout_seconds = 43380 * 4e-9;
constexpr double monitor_window_seconds = 1024 * 4e-9;
constexpr double fail_hold_seconds = 256 * 4e-9;

// A run check must clear the flag by the end of the window after the one it starts in
constexpr double clear_limit_seconds = 2 * monitor_window_seconds + 1e-6;
constexpr double restart_limit_seconds = clear_limit_seconds + fail_hold_seconds + 1e-6;

// Eye-margin sweep of the shipped counts: two settles of 64 words, 127 dwells of 128 words and
// 126 steps of 8 words, at 2 ns a word
constexpr double margin_sweep_seconds = (2 * 64 + 127 * 128 + 126 * 8) * 2e-9;

// The monitor's edges may differ from the model's noise-free eye by 3 sigma of the 1 mV slicer
// noise and half a code of rounding, 2 codes at 2 mV a code
constexpr int margin_tolerance_codes = 2;

int checks = 0;
int failures = 0;
bool hold_port = false;

void check(bool pass, const std::string& what)
{
    ++checks;
    if (!pass)
        ++failures;
    std::fprintf(stderr, "closed_loop: %s %s\n", pass ? "pass" : "FAIL", what.c_str());
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// Signed code of a sign-magnitude threshold field
int threshold_code(std::uint16_t field)
{
    int magnitude = field & 0x3f;
    return (field & 0x40) ? -magnitude : magnitude;
}

// Monitor status bits
struct MarginStatus {
    bool busy = false;
    bool done = false;
    bool refused = false;
    bool aborted = false;
    bool unlocked = false;
    bool overridden = false;
};

MarginStatus margin_status(RxCtrlLogic& logic)
{
    std::uint16_t field = logic.read(Register::margin_status);
    return {(field & 0x1) != 0, (field & 0x2) != 0, (field & 0x4) != 0,
            (field & 0x8) != 0, (field & 0x10) != 0, (field & 0x20) != 0};
}

std::string describe(const MarginStatus& status)
{
    return std::string("busy ") + (status.busy ? "1" : "0") + ", done " + (status.done ? "1" : "0") + ", refused " +
           (status.refused ? "1" : "0") + ", aborted " + (status.aborted ? "1" : "0") + ", not locked " +
           (status.unlocked ? "1" : "0") + ", overridden " + (status.overridden ? "1" : "0");
}

// Edge in two's complement codes, and whether the sweep found it
int margin_edge(std::uint16_t field)
{
    return static_cast<std::int8_t>(static_cast<std::uint8_t>(field & 0xff));
}

// Error slicer zero and the adapted threshold at lock, for a planted error slicer offset
void error_slicer_checks(RxCtrlLogic& logic, const std::string& name, double offset_volts, double step_volts)
{
    std::uint16_t zero_field = logic.read(Register::error_zero);
    int zero = threshold_code(zero_field);
    int applied = threshold_code(logic.read(Register::threshold));
    int margin = static_cast<std::int8_t>(static_cast<std::uint8_t>(logic.read(Register::eye_margin) << 1)) / 2;
    double residual = offset_volts + zero * step_volts;
    check(!(zero_field & 0x100) && std::abs(residual) < 3e-3,
          name + format(": error slicer at %+.1f mV", offset_volts * 1e3) + ", zero " + std::to_string(zero) +
              format(", residual %+.1f mV", residual * 1e3));
    check(applied - zero >= 40 && applied - zero <= 60 && margin > 0,
          name + ": threshold " + std::to_string(applied) + " less the zero " + std::to_string(applied - zero) +
              " codes on the +1 level, eye edge " + std::to_string(margin));
}

// Step the watch and print every change of state
void watch_step(Watch& watch, const RxCtrlPorts& ports, double seconds)
{
    State before = watch.state();
    watch.step(ports, seconds);
    if (watch.state() == before)
        return;
    std::fprintf(stderr, "closed_loop:   %.2f us state %d, band %d, fine %d", seconds * 1e6,
                 static_cast<int>(watch.state()), ports.band_o, ports.fine_o);
    if (watch.state() == State::fail)
        std::fprintf(stderr, ", failure code %d", watch.failures().back().code);
    std::fprintf(stderr, "\n");
}

struct Lane {
    LinkParameters parameters;
    LinkSettings settings;
    SlicerOffsets offsets;
    Codes codes;
};

Lane make_lane(const SyntheticLink& synthetic, double ppm, int start_band)
{
    Lane lane{synthetic_parameters(synthetic), {}, {}, {}};
    lane.settings.channel_loss_db = 18;
    lane.settings.data_ppm = ppm;
    lane.settings.start_band = start_band;
    lane.settings.error_slot = MODEL_ERR_SLOT;
    lane.settings.slicer_noise_volts_rms = 1e-3;
    lane.settings.iir_hold_port = hold_port;
    lane.offsets.even_volts = 4e-3;
    lane.offsets.odd_volts = -9e-3;
    lane.offsets.edge90_volts = -12e-3;
    lane.offsets.edge270_volts = 6e-3;
    lane.offsets.error_volts = 3e-3;
    lane.codes.band = start_band;
    return lane;
}

// Band steps of 3.0% and 3.6%, the VCO starting at either end, the data at either offset
void band_cases()
{
    for (double step : {0.030, 0.036})
        for (int start : {0, 31})
            for (double ppm : {200.0, -200.0}) {
                SyntheticLink synthetic;
                synthetic.band_step = step;
                synthetic.target_band = start == 0 ? 29 : 2;
                Lane lane = make_lane(synthetic, ppm, start);
                RxCtrlLogic logic;
                Watch watch(logic);
                Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
                link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
                int band = -1, fine = -1;
                link.run_loop(bias_timeout_seconds + 30e-6, [&](Link&, const RxCtrlPorts& ports, double seconds) {
                    watch_step(watch, ports, seconds);
                    band = ports.band_o;
                    fine = ports.fine_o;
                    return watch.state() != State::adapt && watch.failures().size() < 3;
                });
                std::string name = format("step %.1f%%", step * 100) + " start " + std::to_string(start) +
                                   format(" %+.0f ppm", ppm);
                double adapt = watch.entered(State::adapt);
                check(watch.failures().empty() && adapt > 0,
                      name + ": CDR lock with no failure" + format(" at %.1f us", adapt * 1e6) + ", band " +
                          std::to_string(band) + " fine " + std::to_string(fine));
                check(band == synthetic.target_band, name + ": nearer band " + std::to_string(synthetic.target_band));
                check(fine > 8 && fine < 247, name + ": fine code clear of the rails");
                check(adapt > 0 && watch.left(State::bias) < bias_timeout_seconds,
                      name + ": frequency acquisition inside the bias time-out");
            }
}

// An edge slicer beyond the trim range fails calibration, flagged and restarted
void calibration_case()
{
    SyntheticLink synthetic;
    Lane lane = make_lane(synthetic, 200, 16);
    lane.offsets.edge90_volts = -80e-3;
    RxCtrlLogic logic;
    Watch watch(logic);
    Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
    double first_cal = -1;
    link.run_loop(2 * bias_timeout_seconds, [&](Link&, const RxCtrlPorts& ports, double seconds) {
        watch_step(watch, ports, seconds);
        if (first_cal < 0 && watch.state() == State::calibration)
            first_cal = seconds;
        return watch.failures().size() < 2 && !ports.lock_o;
    });
    const auto& seen = watch.failures();
    check(seen.size() == 2, "calibration beyond the trim: " + std::to_string(seen.size()) + " failures flagged");
    bool saturated = !seen.empty();
    for (const auto& failure : seen)
        saturated = saturated && failure.code == 4 && failure.state == static_cast<int>(State::calibration);
    check(saturated, "calibration beyond the trim: every failure is code 4 from calibration");
    check(!seen.empty() && first_cal > 0 && seen.front().seconds - first_cal < calibration_timeout_seconds,
          "calibration beyond the trim: flagged" +
              format(" %.2f us", seen.empty() ? -1 : (seen.front().seconds - first_cal) * 1e6) + " after entry");
    check(watch.lock_rise() < 0, "calibration beyond the trim: lock never set");
}

// A whole bring-up, then the fine code driven to a rail by drift, then a host that stops sending
void run_case()
{
    SyntheticLink synthetic;
    synthetic.band_step = 0.036;
    synthetic.target_band = 14;
    synthetic.above_band_fraction = 0.015;
    Lane lane = make_lane(synthetic, -200, 0);
    RxCtrlLogic logic;
    Watch watch(logic);

    // Bring up, then drift the ring 3% slow at 100 ppm/us, past the end of the fine range in its band
    lane.settings.drift_from_seconds = 140e-6;
    lane.settings.drift_fraction = -0.03;
    lane.settings.drift_ramp_seconds = 300e-6;
    lane.offsets.error_volts = -20e-3;
    Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
    double lock_time = -1, adapt_time = -1, rail_fail = -1, relock = -1;
    int rail_fine = -1;
    link.run_loop(500e-6, [&](Link&, const RxCtrlPorts& ports, double seconds) {
        watch_step(watch, ports, seconds);
        if (lock_time < 0 && watch.lock_rise() > 0) {
            lock_time = watch.lock_rise();
            adapt_time = watch.left(State::adapt) - watch.entered(State::adapt);
            error_slicer_checks(logic, "bring-up", lane.offsets.error_volts, lane.offsets.threshold_step_volts);
        }
        if (rail_fail < 0 && !watch.failures().empty()) {
            rail_fail = watch.failures().back().seconds;
            rail_fine = ports.fine_o;
        }
        if (rail_fail > 0 && relock < 0 && watch.lock_fall() > 0 && ports.lock_o)
            relock = seconds;
        return relock < 0;
    });
    check(lock_time > 0 && lock_time < 200e-6, "bring-up: lock" + format(" at %.1f us", lock_time * 1e6));
    check(adapt_time > 0 && adapt_time < 0.6 * adapt_timeout_seconds,
          "bring-up: search" + format(" %.1f us", adapt_time * 1e6) +
              format(" against a time-out of %.1f us", adapt_timeout_seconds * 1e6));
    bool rail = !watch.failures().empty() && watch.failures().front().code == 8;
    check(rail, "fine at a rail: lock monitor flags code 8" + format(" at %.1f us", rail_fail * 1e6) +
                    ", fine " + std::to_string(rail_fine));
    check(rail && rail_fine >= 247, "fine at a rail: flagged with fine within 8 codes of the rail");
    check(watch.lock_fall() > 0 && watch.lock_fall() - rail_fail < 1e-6, "fine at a rail: lock flag cleared with the failure");
    check(relock > 0 && relock - rail_fail < 200e-6,
          "fine at a rail: relock" + format(" %.1f us after the failure", (relock - rail_fail) * 1e6));
}

// A host that stops sending clears the lock flag and restarts acquisition
void quiet_case()
{
    SyntheticLink synthetic;
    synthetic.band_step = 0.030;
    Lane lane = make_lane(synthetic, 200, 31);
    lane.settings.quiet_from_seconds = 170e-6;
    lane.offsets.error_volts = 31.3e-3;
    RxCtrlLogic logic;
    Watch watch(logic);
    Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
    double restart = -1;
    bool read_at_lock = false;
    link.run_loop(260e-6, [&](Link&, const RxCtrlPorts& ports, double seconds) {
        watch_step(watch, ports, seconds);
        if (!read_at_lock && watch.lock_rise() > 0) {
            error_slicer_checks(logic, "quiet host", lane.offsets.error_volts, lane.offsets.threshold_step_volts);
            read_at_lock = true;
        }
        if (seconds > 170e-6 && restart < 0 && watch.state() == State::bias)
            restart = seconds;
        return restart < 0;
    });
    check(watch.lock_rise() > 0 && watch.lock_rise() < 170e-6,
          "quiet host: locked" + format(" at %.1f us before the host stops", watch.lock_rise() * 1e6));
    double cleared = watch.lock_fall() - 170e-6;
    check(watch.lock_fall() > 170e-6 && cleared < 2 * monitor_window_seconds + 1e-6,
          "quiet host: lock flag cleared" + format(" %.2f us after the last bit", cleared * 1e6));
    bool code7 = !watch.failures().empty() && watch.failures().back().code == 7;
    check(code7, "quiet host: failure code 7, no transitions");
    check(restart > 0, "quiet host: acquisition restarted" + format(" at %.1f us", restart * 1e6));
}

// Lock flag, failure and restart seen after an event in run
struct RunEvent {
    double lock_rise = -1;
    double cleared = -1;
    double restarted = -1;
    double relocked = -1;
    double held_until = -1;
    int code = -1;
    bool failed_before = false;
    int taps_at_event = -1;
};

// Run until the lane restarts after the event, or given a hold, until it has held lock that long after relocking
RunEvent run_event(Link& link, RxCtrlLogic& logic, Watch& watch, double event_seconds, double stop_seconds,
                   double hold_after_relock_seconds, const std::function<void(double)>& before_event = {})
{
    RunEvent seen;
    link.run_loop(stop_seconds, [&](Link&, const RxCtrlPorts& ports, double seconds) {
        watch_step(watch, ports, seconds);
        if (seen.lock_rise < 0 && watch.lock_rise() > 0)
            seen.lock_rise = watch.lock_rise();
        if (seconds < event_seconds) {
            if (before_event)
                before_event(seconds);
            seen.failed_before = seen.failed_before || !watch.failures().empty();
            return true;
        }
        if (seen.taps_at_event < 0)
            seen.taps_at_event = ports.dt_weight_o + ports.iir_weight_o;
        if (seen.cleared < 0 && !ports.lock_o) {
            seen.cleared = seconds;
            seen.code = logic.failure_code();
        }
        if (seen.cleared > 0 && seen.restarted < 0 && watch.state() == State::bias)
            seen.restarted = seconds;
        if (seen.restarted > 0 && seen.relocked < 0 && ports.lock_o)
            seen.relocked = seconds;
        if (hold_after_relock_seconds < 0)
            return seen.restarted < 0;
        if (seen.relocked < 0)
            return true;
        if (!ports.lock_o || watch.failures().size() > 1)
            return false;
        seen.held_until = seconds;
        return seconds < seen.relocked + hold_after_relock_seconds;
    });
    return seen;
}

// Time after an event, or that it was not seen
std::string after(const std::string& what, double seconds, double event_seconds, double limit_seconds)
{
    if (seconds < 0)
        return what + " not seen by the end of the run";
    return what + format(" %.2f us after the event", (seconds - event_seconds) * 1e6) +
           format(", limit %.2f us", limit_seconds * 1e6);
}

// The flag, its code and the restart after an event, against the stated limits
void event_checks(const std::string& name, const RunEvent& seen, double event_seconds, int code)
{
    check(seen.lock_rise > 0 && seen.lock_rise < event_seconds && !seen.failed_before,
          name + ": locked" + format(" at %.1f us", seen.lock_rise * 1e6) + " with no failure before the event");
    check(seen.cleared > 0 && seen.cleared - event_seconds < clear_limit_seconds,
          name + ": " + after("lock flag cleared", seen.cleared, event_seconds, clear_limit_seconds));
    check(seen.code == code, name + ": " + (seen.code < 0 ? std::string("no failure") : "failure code " + std::to_string(seen.code)) +
                                 ", expected code " + std::to_string(code));
    check(seen.restarted > 0 && seen.restarted - event_seconds < restart_limit_seconds,
          name + ": " + after("acquisition restarted", seen.restarted, event_seconds, restart_limit_seconds));
}

// A step of the ring's frequency of 1% in run, which the CDR cannot follow, with the data
// at 400 ppm of the same sign, which the frequency check must let pass before and after
void vco_step_case(double fraction)
{
    SyntheticLink synthetic;
    synthetic.band_step = 0.036;
    synthetic.target_band = 14;
    synthetic.above_band_fraction = 0.015;
    const double ppm = fraction > 0 ? 400 : -400;
    const double hold_seconds = 20e-6;
    Lane lane = make_lane(synthetic, ppm, 0);
    const double step_seconds = 150e-6;
    lane.settings.drift_from_seconds = step_seconds;
    lane.settings.drift_fraction = fraction;
    lane.settings.drift_ramp_seconds = 0;
    RxCtrlLogic logic;
    Watch watch(logic);
    Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
    RunEvent seen = run_event(link, logic, watch, step_seconds, step_seconds + 250e-6, hold_seconds);
    std::string name = format("VCO step %+.0f%%", fraction * 100) + format(" at %+.0f ppm", ppm);
    event_checks(name, seen, step_seconds, 9);
    check(seen.relocked > 0 && seen.relocked - seen.restarted < 200e-6,
          name + ": " + (seen.relocked > 0 ? format("relock %.1f us after the restart", (seen.relocked - seen.restarted) * 1e6)
                                           : std::string("no relock by the end of the run")));
    check(seen.relocked > 0 && seen.held_until - seen.relocked >= hold_seconds - 1e-8,
          name + format(": lock held %.1f us after the relock", (seen.held_until - seen.relocked) * 1e6) +
              format(" with no failure, of %.0f us", hold_seconds * 1e6));
}

// A host that stops sending with both taps overridden to zero, so the slicers see only noise.
// On the 6 dB channel the DT tap is first held at -8 codes on live data until 10 us before.
void quiet_no_taps_case(int loss_db)
{
    SyntheticLink synthetic;
    synthetic.band_step = 0.030;
    Lane lane = make_lane(synthetic, 200, 31);
    lane.settings.channel_loss_db = loss_db;
    const double quiet_seconds = 150e-6;
    lane.settings.quiet_from_seconds = quiet_seconds;
    RxCtrlLogic logic;
    Watch watch(logic);
    Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
    const bool negative_first = loss_db == 6;
    const double zero_seconds = quiet_seconds - 10e-6;
    std::uint16_t taps_at_lock = 0;
    bool overridden = false, zeroed = false;
    bool negative_held = false;
    RunEvent seen = run_event(link, logic, watch, quiet_seconds, quiet_seconds + 20e-6, -1, [&](double seconds) {
        if (!overridden && watch.lock_rise() > 0) {
            taps_at_lock = static_cast<std::uint16_t>((logic.read(Register::dt) & 0x7f) | (logic.read(Register::iir) & 0x7f) << 8);
            logic.write(Register::override_dt, negative_first ? 0x0048 : 0x0000);
            logic.write(Register::override_iir, 0x0800);
            logic.write(Register::override_enable, 0x000c);
            overridden = true;
        }
        if (negative_first && overridden && !zeroed && seconds >= zero_seconds) {
            negative_held = (logic.read(Register::dt) & 0x7f) == 0x48 && watch.failures().empty();
            logic.write(Register::override_dt, 0x0000);
            zeroed = true;
        }
    });
    std::string name = "quiet host, " + std::to_string(loss_db) + " dB, taps at zero";
    std::fprintf(stderr, "closed_loop:   %s: DT 0x%02x and IIR 0x%02x at lock, then overridden\n", name.c_str(),
                 taps_at_lock & 0xff, taps_at_lock >> 8);
    if (negative_first)
        check(negative_held, name + ": DT tap at -8 codes on live data without a failure until" +
                                 format(" %.0f us", zero_seconds * 1e6));
    event_checks(name, seen, quiet_seconds, 10);
    check(seen.taps_at_event == 0, name + ": both tap weights at the ports zero when the host stops");
}

// The eye-margin monitor in run: refused before lock and with the threshold overridden, a sweep
// against the model's own eye at the error-slicer instants, and an abort when the lane leaves run
void margin_case(int loss)
{
    SyntheticLink synthetic;
    synthetic.band_step = 0.030;
    Lane lane = make_lane(synthetic, 200, 16);
    lane.settings.channel_loss_db = loss;
    RxCtrlLogic logic;
    Watch watch(logic);
    Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
    const std::string name = "monitor, " + std::to_string(loss) + " dB";
    const bool long_channel = loss == 18;

    enum class Step { unlocked, wait_lock, sweep, override_refused, abort, finished };
    Step step = long_channel ? Step::unlocked : Step::wait_lock;
    double next = 20e-6;
    double sweep_start = -1, sweep_end = -1;
    std::uint16_t dt_before = 0, iir_before = 0, prbs_before = 0, prbs_after = 0;
    int threshold_before = 0, threshold_after = 0;
    bool taps_read = false, taps_held = true;
    CompareResult compared;
    MarginStatus unlocked_status, override_status, abort_status, sweep_status;
    std::uint16_t upper_field = 0, lower_field = 0;
    int zero = 0;
    bool lock_kept = false;
    link.run_loop(260e-6, [&](Link& running, const RxCtrlPorts& ports, double seconds) {
        watch_step(watch, ports, seconds);
        if (seconds < next || logic.writing())
            return true;
        switch (step) {
        case Step::unlocked:
            // A command in the bias state is refused for want of lock
            if (sweep_start < 0) {
                logic.write(Register::margin_command, 1);
                sweep_start = seconds;
                next = seconds + 1e-6;
            } else {
                unlocked_status = margin_status(logic);
                sweep_start = -1;
                step = Step::wait_lock;
            }
            break;
        case Step::wait_lock:
            if (watch.lock_rise() > 0 && seconds > watch.lock_rise() + 2e-6) {
                threshold_before = threshold_code(logic.read(Register::threshold));
                prbs_before = logic.read(Register::prbs_errors);
                zero = threshold_code(logic.read(Register::error_zero));
                logic.write(Register::margin_command, 1);
                running.start_error_record();
                running.start_compare();
                sweep_start = seconds;
                step = Step::sweep;
                next = seconds + 0.1e-6;
            }
            break;
        case Step::sweep: {
            MarginStatus status = margin_status(logic);
            if (status.busy) {
                if (!taps_read) {
                    dt_before = logic.read(Register::dt);
                    iir_before = logic.read(Register::iir);
                    taps_read = true;
                }
                taps_held = taps_held && logic.read(Register::dt) == dt_before && logic.read(Register::iir) == iir_before;
                break;
            }
            sweep_end = seconds;
            sweep_status = status;
            running.stop_error_record();
            compared = running.compare_result();
            prbs_after = logic.read(Register::prbs_errors);
            threshold_after = threshold_code(logic.read(Register::threshold));
            upper_field = logic.read(Register::margin_upper);
            lower_field = logic.read(Register::margin_lower);
            lock_kept = ports.lock_o && watch.lock_fall() < 0;
            step = long_channel ? Step::override_refused : Step::finished;
            next = seconds + 1e-6;
            break;
        }
        case Step::override_refused:
            // With the threshold overridden a command is refused, and the override then released
            if (logic.read(Register::override_enable) == 0) {
                logic.write(Register::override_enable, 0x20);
                logic.write(Register::margin_command, 1);
                next = seconds + 1e-6;
            } else {
                override_status = margin_status(logic);
                logic.write(Register::override_enable, 0);
                logic.write(Register::margin_command, 1);
                step = Step::abort;
                next = seconds + 5e-6;
            }
            break;
        case Step::abort: {
            // A restart from bias in the middle of a sweep aborts it
            MarginStatus status = margin_status(logic);
            if (ports.lock_o && status.busy) {
                logic.write(Register::command, 1);
                next = seconds + 1e-6;
            } else {
                abort_status = status;
                step = Step::finished;
            }
            break;
        }
        case Step::finished:
            break;
        }
        return step != Step::finished;
    });

    if (long_channel)
        check(unlocked_status.refused && unlocked_status.unlocked && !unlocked_status.busy && !unlocked_status.done,
              name + ": command in the bias state refused, " + describe(unlocked_status));
    check(sweep_end > 0 && sweep_status.done && !sweep_status.aborted && !sweep_status.refused,
          name + ": sweep done, " + describe(sweep_status));
    double length = sweep_end - sweep_start;
    check(length > margin_sweep_seconds && length < margin_sweep_seconds + 0.5e-6,
          name + format(": sweep took %.2f us", length * 1e6) + format(" for %.2f us of counts", margin_sweep_seconds * 1e6));
    check(lock_kept, name + ": lock held through the sweep");
    check(compared.bits > 200000 && compared.errors == 0 && prbs_after == prbs_before,
          name + ": " + std::to_string(compared.errors) + " bit errors in " + std::to_string(compared.bits) +
              " bits over the sweep, PRBS count " + std::to_string(prbs_before) + " to " + std::to_string(prbs_after));
    check(taps_read && taps_held && std::abs(threshold_after - threshold_before) <= 1,
          name + ": taps held through the sweep, threshold " + std::to_string(threshold_before) + " before and " +
              std::to_string(threshold_after) + " after");

    // The model's own eye at the error-slicer instants, in codes from the zero
    MarginEdges model_edges = margin_edges(link.error_samples(), lane.offsets.error_volts,
                                           lane.offsets.threshold_step_volts, zero);
    int upper = margin_edge(upper_field), lower = margin_edge(lower_field);
    check((upper_field & 0x100) && model_edges.upper_found &&
              std::abs(upper - model_edges.upper) <= margin_tolerance_codes,
          name + ": upper edge " + std::to_string(upper) + ", model " + std::to_string(model_edges.upper) +
              format(" (%+.1f mV)", model_edges.lowest_one_volts * 1e3) + ", zero " + std::to_string(zero));
    check((lower_field & 0x100) && model_edges.lower_found &&
              std::abs(lower - model_edges.lower) <= margin_tolerance_codes,
          name + ": lower edge " + std::to_string(lower) + ", model " + std::to_string(model_edges.lower) +
              format(" (%+.1f mV)", model_edges.highest_zero_volts * 1e3) + ", over " +
              std::to_string(link.error_samples().volts.size()) + " error samples");

    if (long_channel) {
        check(override_status.refused && override_status.overridden && !override_status.unlocked && !override_status.busy,
              name + ": command with the threshold overridden refused, " + describe(override_status));
        check(abort_status.aborted && !abort_status.done && !abort_status.busy,
              name + ": restart in the middle of a sweep aborts it, " + describe(abort_status));
    }
}

// Copy the netlist into the scratch folder with the hold port dropped from iir_tap's .subckt card
std::vector<std::string> without_hold(const std::vector<std::string>& netlist, const std::string& scratch)
{
    std::vector<std::string> copy;
    int dropped = 0;
    for (std::size_t index = 0; index < netlist.size(); ++index) {
        std::ifstream in(netlist[index]);
        if (!in)
            throw Error("cannot read netlist " + netlist[index]);
        std::ostringstream out;
        bool card = false;
        for (std::string line; std::getline(in, line);) {
            std::istringstream words(line);
            std::string first, second;
            words >> first >> second;
            if (first == ".subckt" || first == ".SUBCKT")
                card = second == "iir_tap";
            else if (first != "+")
                card = false;
            if (card) {
                std::istringstream tokens(line);
                std::string kept;
                for (std::string token; tokens >> token;) {
                    if (token == "hold") {
                        ++dropped;
                        continue;
                    }
                    kept += kept.empty() ? token : " " + token;
                }
                line = kept;
            }
            out << line << '\n';
        }
        std::string path = scratch + "/no_hold_" + std::to_string(index) + ".sp";
        std::ofstream file(path);
        file << out.str();
        if (!file)
            throw Error("cannot write " + path);
        copy.push_back(path);
    }
    if (dropped != 1)
        throw Error("expected one hold port on iir_tap's .subckt card, dropped " + std::to_string(dropped));
    return copy;
}

// Without the hold the pass at IIR weight -63 is positive feedback beyond the trim range
void hold_port_case(const std::vector<std::string>& netlist, const std::string& scratch)
{
    check(hold_port, "IIR hold: the ports of iir_tap and rx_lane carry it, so the model honours it");
    bool copy_port = iir_hold_in_netlist(without_hold(netlist, scratch));
    check(!copy_port, "IIR hold: off in a copy of the netlist without iir_tap's hold port");

    SyntheticLink synthetic;
    Lane lane = make_lane(synthetic, 200, 16);
    lane.settings.iir_hold_port = copy_port;
    RxCtrlLogic logic;
    Watch watch(logic);
    Link link(lane.parameters, lane.codes, lane.offsets, lane.settings);
    link.connect_logic([&](RxCtrlPorts& ports) { logic.evaluate(ports); });
    link.run_loop(bias_timeout_seconds + 20e-6, [&](Link&, const RxCtrlPorts& ports, double seconds) {
        watch_step(watch, ports, seconds);
        return watch.failures().empty() && watch.state() != State::lock;
    });
    const auto& seen = watch.failures();
    check(!seen.empty() && seen.front().code == 4 && seen.front().state == static_cast<int>(State::calibration),
          "IIR hold: calibration on that copy flags a saturated trim (code 4)");
}

}  // namespace

int main(int argc, char** argv)
{
    std::fprintf(stderr, "closed_loop: rx_ctrl on the link model, states 1 bias, 2 cal, 3 lock, 4 adapt, 5 run, 6 fail\n");
    std::clock_t start = std::clock();
    try {
        meas::Options options(argc, argv, {"netlist", "scratch"});
        const std::vector<std::string> netlist = split_paths(options.text("netlist"));
        hold_port = iir_hold_in_netlist(netlist);
        std::fprintf(stderr, "closed_loop: IIR hold %s the netlist's port lists\n", hold_port ? "in" : "not in");
        hold_port_case(netlist, options.text("scratch"));
        band_cases();
        calibration_case();
        quiet_case();
        quiet_no_taps_case(18);
        quiet_no_taps_case(6);
        vco_step_case(0.01);
        vco_step_case(-0.01);
        run_case();
        margin_case(18);
        margin_case(6);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "closed_loop: %s\n", error.what());
        return 1;
    }
    std::fprintf(stderr, "closed_loop: %d checks in %.1f CPU s\n", checks,
                 static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
    std::printf("closed_loop_checks = %d\n", checks);
    std::printf("closed_loop_failures = %d\n", failures);
    return 0;
}
