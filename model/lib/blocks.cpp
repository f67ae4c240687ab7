// Lane blocks
#include "blocks.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

namespace model {

Summer::Summer(Femtoseconds step_femtoseconds, Femtoseconds span_femtoseconds, double rest_volts)
    : node_(step_femtoseconds, span_femtoseconds), rest_volts_(rest_volts)
{
}

double Summer::step(Femtoseconds time)
{
    return rest_volts_ + node_.value(time);
}

FrontEnd::FrontEnd(Response pulse_volts) : pulse_volts_(std::make_shared<const Response>(std::move(pulse_volts)))
{
    if (!pulse_volts_->volts.empty() && std::abs(pulse_volts_->final_volts()) > 1e-6)
        throw Error("a front-end pulse must end at zero");
}

void FrontEnd::step(int level, Femtoseconds start, Summer& summer)
{
    if (level != 1 && level != -1 && level != 0)
        throw Error("a source level is -1, 0 or +1");
    summer.node().add(pulse_volts_, static_cast<double>(level), start);
}

namespace {

// Rising and falling d move the summer by the same response with opposite signs
void feed_back(int& d, int decision, Femtoseconds clock_time, const std::shared_ptr<const Response>& response,
               const TapResponses& responses, Summer& summer)
{
    int level = decision ? 1 : -1;
    if (level == d)
        return;
    Femtoseconds delay = level > d ? responses.clock_to_d_rise : responses.clock_to_d_fall;
    // After a hold, d leaves the mid level with half a full edge.
    summer.node().add(response, 0.5 * (level - d), clock_time + delay);
    d = level;
}

void check_weight(int signed_weight, int full_code)
{
    if (signed_weight < -full_code || signed_weight > full_code)
        throw Error("tap weight " + std::to_string(signed_weight) + " is outside +-" + std::to_string(full_code));
}

}  // namespace

DtTap::DtTap(const TapResponses& responses) : responses_(responses)
{
    set_code(0);
}

void DtTap::set_code(int signed_weight)
{
    check_weight(signed_weight, responses_.full_code);
    if (signed_weight == weight_ && response_)
        return;

    // Build a new response, so that responses already on the node keep theirs
    double share = static_cast<double>(signed_weight) / responses_.full_code;
    Response full_part = weighted_sum(responses_.dt_full, 1.0, responses_.zero_weight, -1.0);
    response_ = std::make_shared<const Response>(weighted_sum(responses_.zero_weight, 1.0, full_part, share));
    weight_ = signed_weight;
}

void DtTap::step(int decision, Femtoseconds clock_time, Summer& summer)
{
    feed_back(d_, decision, clock_time, response_, responses_, summer);
}

IirTap::IirTap(const TapResponses& responses) : responses_(responses)
{
    set_code(0, 0);
}

void IirTap::set_code(int signed_weight, int tau_code)
{
    check_weight(signed_weight, responses_.full_code);
    if (tau_code < 0 || tau_code >= static_cast<int>(responses_.iir_full.size()))
        throw Error("IIR tau code " + std::to_string(tau_code) + " has no response");
    if (signed_weight == weight_ && tau_code == tau_code_ && response_)
        return;
    double share = static_cast<double>(signed_weight) / responses_.full_code;
    response_ = std::make_shared<const Response>(
        weighted_sum(responses_.iir_full[static_cast<std::size_t>(tau_code)], share, responses_.zero_weight, -share));
    weight_ = signed_weight;
    tau_code_ = tau_code;
}

void IirTap::step(int decision, Femtoseconds clock_time, Summer& summer)
{
    feed_back(d_, decision, clock_time, response_, responses_, summer);
}

void IirTap::hold(Femtoseconds clock_time, Summer& summer)
{
    if (d_ == 0)
        return;
    summer.node().add(response_, -0.5 * d_, clock_time + responses_.clock_to_d_rise);
    d_ = 0;
}

Slicer::Slicer(double noise_volts_rms, std::uint64_t seed) : noise_volts_rms_(noise_volts_rms), generator_(seed)
{
    if (noise_volts_rms < 0)
        throw Error("slicer noise must not be negative");
}

int Slicer::step(double input_volts)
{
    double noise = noise_volts_rms_ > 0 ? noise_volts_rms_ * normal_(generator_) : 0.0;
    return input_volts + noise > trip_volts_ ? 1 : 0;
}

ErrorSlicer::ErrorSlicer(Femtoseconds skew, double noise_volts_rms, std::uint64_t seed)
    : skew_(skew), slicer_(noise_volts_rms, seed)
{
}

int Bbpd::step(int previous_data, int data, int edge, int next_data) const
{
    if (previous_data != data || data == next_data)
        return 0;
    return edge == next_data ? 1 : -1;
}

double ChargePump::step(int first_vote, int second_vote) const
{
    double hertz = 0.0;
    for (int vote : {first_vote, second_vote}) {
        if (vote > 0)
            hertz += acquisition_ ? steps_.acquisition_up_hertz : steps_.tracking_up_hertz;
        else if (vote < 0)
            hertz += acquisition_ ? steps_.acquisition_down_hertz : steps_.tracking_down_hertz;
    }
    return hertz;
}

VcoTable::VcoTable(std::vector<VcoPoint> points) : points_(std::move(points))
{
    if (points_.empty())
        throw Error("the VCO table is empty");
    for (const auto& point : points_)
        if (!(point.hertz > 0))
            throw Error("the VCO table holds a frequency that is not positive");
}

double VcoTable::hertz(int band, int fine) const
{
    if (fine < 0 || fine > 255)
        throw Error("fine code " + std::to_string(fine) + " is outside 0 to 255");
    if (band < 0 || band > 31)
        throw Error("band " + std::to_string(band) + " is outside 0 to 31");

    // Collect fine points of each band
    std::map<int, std::map<int, double>> bands;
    for (const auto& point : points_)
        bands[point.band][point.fine] = point.hertz;
    auto profile = std::max_element(bands.begin(), bands.end(),
                                    [](const auto& a, const auto& b) { return a.second.size() < b.second.size(); });
    if (profile->second.size() < 2)
        throw Error("the VCO table needs one band with two fine codes");

    // Interpolate along fine in one band
    auto along_fine = [fine](const std::map<int, double>& curve) {
        auto upper = curve.lower_bound(fine);
        if (upper == curve.begin())
            ++upper;
        if (upper == curve.end())
            --upper;
        auto lower = std::prev(upper);
        double fraction = static_cast<double>(fine - lower->first) / (upper->first - lower->first);
        return lower->second + fraction * (upper->second - lower->second);
    };
    auto found = bands.find(band);
    if (found != bands.end() && found->second.size() >= 2)
        return along_fine(found->second);

    // Interpolate the period between the nearest bands with fine curves of their own
    const std::map<int, double>* curve_below = nullptr;
    const std::map<int, double>* curve_above = nullptr;
    int band_below = 0, band_above = 0;
    for (const auto& [other, curve] : bands) {
        if (curve.size() < 2)
            continue;
        if (other < band) {
            curve_below = &curve;
            band_below = other;
        } else if (other > band && !curve_above) {
            curve_above = &curve;
            band_above = other;
        }
    }
    if (curve_below && curve_above) {
        double fraction = static_cast<double>(band - band_below) / (band_above - band_below);
        double low = 1 / along_fine(*curve_below);
        double high = 1 / along_fine(*curve_above);
        return 1 / (low + fraction * (high - low));
    }

    // Take the band's own point at the profile's anchor, or interpolate the period between bands
    const int anchor = 128;
    if (!profile->second.count(anchor))
        throw Error("the VCO table's profile band has no point at fine 128");
    double anchor_hertz = 0;
    if (found != bands.end() && found->second.count(anchor)) {
        anchor_hertz = found->second.at(anchor);
    } else {
        const std::pair<const int, std::map<int, double>>* below = nullptr;
        const std::pair<const int, std::map<int, double>>* above = nullptr;
        for (const auto& entry : bands) {
            if (!entry.second.count(anchor))
                continue;
            if (entry.first < band)
                below = &entry;
            else if (entry.first > band && !above)
                above = &entry;
        }
        if (!below || !above)
            throw Error("band " + std::to_string(band) + " lies outside the bands of the VCO table");
        double fraction = static_cast<double>(band - below->first) / (above->first - below->first);
        double period = 1 / below->second.at(anchor) + fraction * (1 / above->second.at(anchor) - 1 / below->second.at(anchor));
        anchor_hertz = 1 / period;
    }

    // Scale the profile band's fine shape to that point
    return along_fine(profile->second) * anchor_hertz / profile->second.at(anchor);
}

void Vco::set_code(int band, int fine)
{
    // Look each code up once, because the logic dithers the fine code every word
    if (band < 0 || band > 31 || fine < 0 || fine > 255) {
        hertz_ = table_.hertz(band, fine);
        return;
    }
    double& cached = cached_hertz_[static_cast<std::size_t>(band * 256 + fine)];
    if (cached == 0.0)
        cached = table_.hertz(band, fine);
    hertz_ = cached;
}

void Vco::set_drift(double fraction)
{
    if (!(fraction > -0.5 && fraction < 0.5))
        throw Error("a VCO drift must stay within 50%");
    drift_ = fraction;
}

Femtoseconds Vco::step(double extra_hertz)
{
    double frequency = hertz() + extra_hertz;
    if (!(frequency > 0))
        throw Error("the VCO frequency fell to zero");
    residual_femtoseconds_ += static_cast<double>(femtoseconds_per_second) / frequency;
    auto whole = static_cast<Femtoseconds>(std::floor(residual_femtoseconds_));
    residual_femtoseconds_ -= static_cast<double>(whole);
    return whole;
}

JitterSource::JitterSource(double random_seconds_rms, double sinusoid_seconds_peak, double sinusoid_hertz,
                           std::uint64_t seed)
    : random_seconds_rms_(random_seconds_rms),
      sinusoid_seconds_peak_(sinusoid_seconds_peak),
      sinusoid_hertz_(sinusoid_hertz),
      generator_(seed)
{
    if (random_seconds_rms < 0 || sinusoid_seconds_peak < 0 || sinusoid_hertz < 0)
        throw Error("jitter amplitudes and frequency must not be negative");
}

JitterSample JitterSource::step(Femtoseconds time)
{
    JitterSample sample{0, 0};
    if (random_seconds_rms_ > 0)
        sample.random = to_femtoseconds(random_seconds_rms_ * normal_(generator_));
    if (sinusoid_seconds_peak_ > 0) {
        constexpr double two_pi = 6.283185307179586476925286766559;
        sample.deterministic =
            to_femtoseconds(sinusoid_seconds_peak_ * std::sin(two_pi * sinusoid_hertz_ * to_seconds(time)));
    }
    return sample;
}

Divider::Divider(int error_slot) : error_slot_(error_slot)
{
    if (error_slot < 0 || error_slot > 3)
        throw Error("the error slot is 0 to 3");
}

DividerLevels Divider::step()
{
    DividerLevels levels;
    levels.clk_1g = count_ % 4 < 2;
    levels.clk_rec = count_ < 4;
    levels.error_enable = count_ % 4 == error_slot_;
    count_ = (count_ + 1) % 8;
    return levels;
}

std::uint16_t demux_word(const std::array<SampleSet, 4>& slots)
{
    std::uint16_t word = 0;
    for (int i = 0; i < 4; ++i) {
        const auto& slot = slots[static_cast<std::size_t>(i)];
        word |= static_cast<std::uint16_t>((slot.even & 1) << i);
        word |= static_cast<std::uint16_t>((slot.odd & 1) << (4 + i));
        word |= static_cast<std::uint16_t>((slot.edge_after_even & 1) << (8 + i));
        word |= static_cast<std::uint16_t>((slot.edge_after_odd & 1) << (12 + i));
    }
    return word;
}

std::optional<std::uint16_t> Demux::step(const SampleSet& samples)
{
    slots_[static_cast<std::size_t>(filled_)] = samples;
    if (++filled_ < 4)
        return std::nullopt;
    filled_ = 0;
    return demux_word(slots_);
}

}  // namespace model
