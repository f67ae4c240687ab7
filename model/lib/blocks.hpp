// Lane blocks
#pragma once

#include "response.hpp"
#include "superposer.hpp"

#include <array>
#include <cstdint>
#include <optional>
#include <random>
#include <vector>

namespace model {

// Summer output node with its resting offset
class Summer {
public:
    Summer(Femtoseconds step_femtoseconds, Femtoseconds span_femtoseconds, double rest_volts);

    Superposer& node() { return node_; }
    double step(Femtoseconds time);

private:
    Superposer node_;
    double rest_volts_;
};

// Pads to summer output, as the superposed pulse response of each source bit
class FrontEnd {
public:
    explicit FrontEnd(Response pulse_volts);

    void step(int level, Femtoseconds start, Summer& summer);
    const Response& pulse() const { return pulse_volts_; }

private:
    Response pulse_volts_;
};

// Tap responses to a rise of d (-1 to +1) from its 50% crossing
struct TapResponses {
    Response zero_weight;
    Response dt_full;
    std::vector<Response> iir_full;
    Femtoseconds clock_to_d_rise = 0;
    Femtoseconds clock_to_d_fall = 0;
    int full_code = 63;
};

// DT tap, with the d edge feedthrough of both taps at zero weight
class DtTap {
public:
    explicit DtTap(const TapResponses& responses);

    void set_code(int signed_weight);
    void step(int decision, Femtoseconds clock_time, Summer& summer);
    const Response& response() const { return response_; }

private:
    const TapResponses& responses_;
    Response response_;
    int d_ = -1;
};

// IIR tap, its part above the zero-weight response
class IirTap {
public:
    explicit IirTap(const TapResponses& responses);

    void set_code(int signed_weight, int tau_code);
    void step(int decision, Femtoseconds clock_time, Summer& summer);
    const Response& response() const { return response_; }

private:
    const TapResponses& responses_;
    Response response_;
    int d_ = -1;
};

// StrongARM decision with a trip point and stated input noise
class Slicer {
public:
    Slicer(double noise_volts_rms, std::uint64_t seed);

    void set_trip(double trip_volts) { trip_volts_ = trip_volts; }
    double trip_volts() const { return trip_volts_; }
    int step(double input_volts);

private:
    double trip_volts_ = 0.0;
    double noise_volts_rms_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// Error slicer on ck_err, one even bit in four
class ErrorSlicer {
public:
    ErrorSlicer(Femtoseconds skew, double noise_volts_rms, std::uint64_t seed);

    void set_threshold(double threshold_volts) { slicer_.set_trip(threshold_volts); }
    Femtoseconds skew() const { return skew_; }
    int step(double input_volts) { return slicer_.step(input_volts); }

private:
    Femtoseconds skew_;
    Slicer slicer_;
};

// Alexander vote on the held decisions, cast only where d[n-1] = d[n] != d[n+1]
class Bbpd {
public:
    int step(int previous_data, int data, int edge, int next_data) const;
};

// Frequency steps of the proportional path in each gear
struct PumpSteps {
    double acquisition_up_hertz = 0;
    double acquisition_down_hertz = 0;
    double tracking_up_hertz = 0;
    double tracking_down_hertz = 0;
};

class ChargePump {
public:
    explicit ChargePump(PumpSteps steps) : steps_(steps) {}

    void set_gear(bool acquisition) { acquisition_ = acquisition; }
    bool acquisition() const { return acquisition_; }
    double step(int first_vote, int second_vote) const;

private:
    PumpSteps steps_;
    bool acquisition_ = true;
};

// Frequency against band and fine code
struct VcoPoint {
    int band;
    int fine;
    double hertz;
};

class VcoTable {
public:
    explicit VcoTable(std::vector<VcoPoint> points);

    double hertz(int band, int fine) const;

private:
    std::vector<VcoPoint> points_;
};

// Ring oscillator, one ck0 period a step
class Vco {
public:
    explicit Vco(const VcoTable& table) : table_(table) {}

    void set_code(int band, int fine);
    double hertz() const { return hertz_; }
    Femtoseconds step(double extra_hertz);

private:
    const VcoTable& table_;
    double hertz_ = 0;
    double residual_femtoseconds_ = 0;
};

// Seeded jitter with a random and a sinusoidal part
struct JitterSample {
    Femtoseconds random;
    Femtoseconds deterministic;
    Femtoseconds total() const { return random + deterministic; }
};

class JitterSource {
public:
    JitterSource(double random_seconds_rms, double sinusoid_seconds_peak, double sinusoid_hertz, std::uint64_t seed);

    JitterSample step(Femtoseconds time);

private:
    double random_seconds_rms_;
    double sinusoid_seconds_peak_;
    double sinusoid_hertz_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// Levels of the divided clocks and the error-slicer enable for one ck0 period
struct DividerLevels {
    bool clk_1g = false;
    bool clk_rec = false;
    bool error_enable = false;
};

class Divider {
public:
    DividerLevels step();

private:
    int count_ = 0;
};

// Samples of one ck0 period in demux order
struct SampleSet {
    int even = 0;
    int edge_after_even = 0;
    int odd = 0;
    int edge_after_odd = 0;
};

// 1:4 of every sample stream into dout0..dout15
class Demux {
public:
    std::optional<std::uint16_t> step(const SampleSet& samples);

private:
    std::array<SampleSet, 4> slots_{};
    int filled_ = 0;
};

std::uint16_t demux_word(const std::array<SampleSet, 4>& slots);

}  // namespace model
