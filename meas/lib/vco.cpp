// VCO band tables
#include "vco.hpp"

#include "error.hpp"
#include "options.hpp"
#include "report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace meas {

namespace {

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Numbers of one line, comments and blank lines giving none
std::vector<std::string> line_words(const std::string& line)
{
    std::string kept = line.substr(0, line.find('#'));
    std::istringstream stream(kept);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

int whole_number(const std::string& word, const std::string& what)
{
    double value = parse_number(word, what);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw Error(what + ": '" + word + "' is not a whole number");
    return static_cast<int>(value);
}

std::string where(const std::string& source, int line)
{
    return source + " line " + std::to_string(line);
}

}  // namespace

std::vector<CodeStep> parse_steps(const std::string& text, const std::string& source)
{
    std::vector<CodeStep> steps;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        auto words = line_words(line);
        if (words.empty())
            continue;
        if (words.size() != 4)
            throw Error(where(source, number) + ": expected start end band fine, got " +
                        std::to_string(words.size()) + " fields");
        CodeStep step;
        step.start = parse_number(words[0], where(source, number));
        step.end = parse_number(words[1], where(source, number));
        step.band = whole_number(words[2], where(source, number));
        step.fine = whole_number(words[3], where(source, number));
        if (!(step.end > step.start))
            throw Error(where(source, number) + ": step ends before it starts");
        if (!steps.empty() && step.start < steps.back().end)
            throw Error(where(source, number) + ": step overlaps the one before");
        steps.push_back(step);
    }
    if (steps.empty())
        throw Error(source + ": no code steps");
    return steps;
}

std::vector<CodeStep> read_steps(const std::string& path)
{
    return parse_steps(read_text(path), path);
}

double window_frequency(const std::vector<Trace>& clocks, double threshold, double from, double to)
{
    if (clocks.empty())
        throw Error("no clock to time");
    double periods = 0;
    double duration = 0;
    for (const Trace& clock : clocks) {
        auto rises = rising_crossings(clock, threshold, from, to);
        if (rises.size() < 2)
            continue;
        periods += static_cast<double>(rises.size() - 1);
        duration += rises.back() - rises.front();
    }
    if (periods == 0)
        throw Error("no clock has two rising crossings of " + number_text(threshold) + " V between " +
                    number_text(from) + " and " + number_text(to) + " s");
    return periods / duration;
}

std::vector<TablePoint> measure_steps(const std::vector<Trace>& clocks, double threshold,
                                      const std::vector<CodeStep>& steps, double settle)
{
    std::vector<TablePoint> points;
    for (const CodeStep& step : steps) {
        if (!(step.end - step.start > settle))
            throw Error("a step of band " + std::to_string(step.band) + " is shorter than the settling time");
        TablePoint point;
        point.band = step.band;
        point.fine = step.fine;
        try {
            point.frequency = window_frequency(clocks, threshold, step.start + settle, step.end);
        } catch (const Error& error) {
            throw Error("band " + std::to_string(step.band) + " fine " + std::to_string(step.fine) + ": " +
                        error.what());
        }
        points.push_back(point);
    }
    return points;
}

BandTable::BandTable(const std::vector<TablePoint>& points, int fine_low, int fine_mid, int fine_high)
    : fine_low_(fine_low), fine_mid_(fine_mid), fine_high_(fine_high)
{
    if (!(fine_low < fine_mid && fine_mid < fine_high))
        throw Error("fine codes must rise from low to middle to high");

    // Gather the three codes of every band
    std::map<int, std::map<int, double>> found;
    for (const TablePoint& point : points) {
        if (point.fine != fine_low && point.fine != fine_mid && point.fine != fine_high)
            throw Error("band " + std::to_string(point.band) + " has fine code " + std::to_string(point.fine) +
                        ", not one of the three table codes");
        if (!(point.frequency > 0) || !std::isfinite(point.frequency))
            throw Error("band " + std::to_string(point.band) + " fine " + std::to_string(point.fine) +
                        " has no positive frequency");
        if (!found[point.band].emplace(point.fine, point.frequency).second)
            throw Error("band " + std::to_string(point.band) + " fine " + std::to_string(point.fine) +
                        " is given twice");
    }
    if (found.empty())
        throw Error("band table is empty");
    for (const auto& [band, codes] : found) {
        bool middle_only = codes.size() == 1 && codes.count(fine_mid);
        bool ends_only = codes.size() == 2 && codes.count(fine_low) && codes.count(fine_high);
        if (codes.size() != 3 && !middle_only && !ends_only)
            throw Error("band " + std::to_string(band) + " lacks one of fine codes " + std::to_string(fine_low) +
                        ", " + std::to_string(fine_mid) + " and " + std::to_string(fine_high) +
                        ", and holds neither the middle code alone nor the lowest and highest alone");
        bands_.push_back(band);
        low_.push_back(middle_only ? std::nan("") : codes.at(fine_low));
        mid_.push_back(ends_only ? std::nan("") : codes.at(fine_mid));
        high_.push_back(middle_only ? std::nan("") : codes.at(fine_high));
    }
}

BandTable BandTable::parse(const std::string& text, const std::string& source)
{
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    std::vector<TablePoint> points;
    std::vector<int> header;
    while (std::getline(stream, line)) {
        ++number;
        auto words = line_words(line);
        if (words.empty())
            continue;

        // First line names the three fine codes
        if (header.empty()) {
            if (words.size() != 4 || words[0] != "fine_codes")
                throw Error(where(source, number) + ": expected 'fine_codes LOW MID HIGH'");
            for (int i = 1; i < 4; ++i)
                header.push_back(whole_number(words[i], where(source, number)));
            continue;
        }
        if (words.size() != 3)
            throw Error(where(source, number) + ": expected band fine frequency, got " +
                        std::to_string(words.size()) + " fields");
        TablePoint point;
        point.band = whole_number(words[0], where(source, number));
        point.fine = whole_number(words[1], where(source, number));
        point.frequency = parse_number(words[2], where(source, number));
        points.push_back(point);
    }
    if (header.empty())
        throw Error(source + ": empty band table");
    return BandTable(points, header[0], header[1], header[2]);
}

BandTable BandTable::load(const std::string& path)
{
    return parse(read_text(path), path);
}

void BandTable::save(const std::string& path) const
{
    std::ofstream file(path);
    if (!file)
        throw Error("cannot write " + path);
    file << "fine_codes " << fine_low_ << ' ' << fine_mid_ << ' ' << fine_high_ << '\n';
    char line[96];
    for (std::size_t i = 0; i < bands_.size(); ++i) {
        for (auto [fine, frequency] : {std::pair{fine_low_, low_[i]}, std::pair{fine_mid_, mid_[i]},
                                       std::pair{fine_high_, high_[i]}}) {
            if (std::isnan(frequency))
                continue;
            std::snprintf(line, sizeof line, "%d %d %.9e\n", bands_[i], fine, frequency);
            file << line;
        }
    }
    if (!file)
        throw Error("cannot write " + path);
}

bool BandTable::has(int band) const
{
    return std::binary_search(bands_.begin(), bands_.end(), band);
}

bool BandTable::has_middle(int band) const
{
    return !std::isnan(mid_[index(band)]);
}

bool BandTable::has_ends(int band) const
{
    std::size_t i = index(band);
    return !std::isnan(low_[i]) && !std::isnan(high_[i]);
}

bool BandTable::complete(int band) const
{
    return has_middle(band) && has_ends(band);
}

std::size_t BandTable::index(int band) const
{
    auto found = std::lower_bound(bands_.begin(), bands_.end(), band);
    if (found == bands_.end() || *found != band)
        throw Error("band " + std::to_string(band) + " is not in the table");
    return static_cast<std::size_t>(found - bands_.begin());
}

double BandTable::frequency(int band, int fine) const
{
    std::size_t i = index(band);
    if (fine == fine_mid_ && !has_middle(band))
        throw Error("band " + std::to_string(band) + " holds only the lowest and highest fine codes");
    if ((fine == fine_low_ || fine == fine_high_) && !has_ends(band))
        throw Error("band " + std::to_string(band) + " holds only the middle fine code");
    if (fine == fine_low_)
        return low_[i];
    if (fine == fine_mid_)
        return mid_[i];
    if (fine == fine_high_)
        return high_[i];
    throw Error("fine code " + std::to_string(fine) + " is not a table code");
}

int BandTable::nearest_band(double target) const
{
    // Bands that hold the middle code
    std::vector<std::size_t> kept;
    for (std::size_t i = 0; i < bands_.size(); ++i)
        if (!std::isnan(mid_[i]))
            kept.push_back(i);
    if (kept.empty())
        throw Error("no band holds the middle fine code " + std::to_string(fine_mid_));
    for (std::size_t k = 0; k + 1 < kept.size(); ++k)
        if (kept[k + 1] != kept[k] + 1 || bands_[kept[k + 1]] != bands_[kept[k]] + 1)
            throw Error("bands " + std::to_string(bands_[kept[k]]) + " and " + std::to_string(bands_[kept[k + 1]]) +
                        " hold the middle fine code but a band between them does not");

    // Beyond an end band of the table, the nearer end counts only within 0.4 of its step, because
    // the next band outside the table could be nearer. Beyond a band that has a neighbour without
    // the middle code, that neighbour could be nearer, so the target must lie inside.
    double low_reach = mid_[kept.front()];
    double high_reach = mid_[kept.back()];
    if (kept.front() == 0 && kept.size() > 1)
        low_reach -= 0.4 * (mid_[kept[1]] - mid_[kept[0]]);
    if (kept.back() == bands_.size() - 1 && kept.size() > 1)
        high_reach += 0.4 * (mid_[kept.back()] - mid_[kept[kept.size() - 2]]);
    if (target < low_reach || target > high_reach)
        throw Error("the middle fine codes of bands " + std::to_string(bands_[kept.front()]) + " to " +
                    std::to_string(bands_[kept.back()]) + " span " + number_text(mid_[kept.front()] / 1e9) + " to " +
                    number_text(mid_[kept.back()] / 1e9) + " GHz, which misses the target " +
                    number_text(target / 1e9) + " GHz");
    std::size_t best = kept.front();
    for (std::size_t i : kept)
        if (std::fabs(mid_[i] - target) < std::fabs(mid_[best] - target))
            best = i;
    return bands_[best];
}

double BandTable::fine_code_at(int band, double target) const
{
    std::size_t i = index(band);
    if (!complete(band))
        throw Error("band " + std::to_string(band) + " holds only the middle fine code");
    if (!(low_[i] < mid_[i] && mid_[i] < high_[i]))
        throw Error("band " + std::to_string(band) + " does not rise with the fine code");

    // Pick the segment, the end segments extended beyond the rails
    bool upper = target > mid_[i];
    double f0 = upper ? mid_[i] : low_[i];
    double f1 = upper ? high_[i] : mid_[i];
    double c0 = upper ? fine_mid_ : fine_low_;
    double c1 = upper ? fine_high_ : fine_mid_;
    return c0 + (target - f0) / (f1 - f0) * (c1 - c0);
}

BandFigures band_figures(const BandTable& table, double target)
{
    BandFigures figures;
    const auto& bands = table.bands();
    if (bands.size() < 2)
        throw Error("a band table needs two bands at least");
    int low = table.fine_low();
    int mid = table.fine_mid();
    int high = table.fine_high();
    for (int band : bands)
        if (!table.has_ends(band))
            throw Error("band " + std::to_string(band) +
                        " holds only the middle fine code, and the band figures need the lowest and highest in every band");

    // Nearest band at the middle code
    figures.nearest_band = table.nearest_band(target);
    if (!table.complete(figures.nearest_band))
        throw Error("the nearest band " + std::to_string(figures.nearest_band) + " lacks the lowest or highest fine code");
    figures.nearest_frequency = table.frequency(figures.nearest_band, mid);
    figures.band_error_pct = std::fabs(figures.nearest_frequency - target) / target * 100;

    // Place of the middle code in the fine range of the complete bands
    double fraction_sum = 0;
    int complete_bands = 0;
    figures.middle_fraction_min = 1e300;
    figures.middle_fraction_max = -1e300;
    for (int band : bands) {
        if (!table.complete(band))
            continue;
        double fraction = (table.frequency(band, mid) - table.frequency(band, low)) /
                          (table.frequency(band, high) - table.frequency(band, low));
        if (!(fraction > 0 && fraction < 1))
            throw Error("band " + std::to_string(band) + " does not rise with the fine code");
        fraction_sum += fraction;
        ++complete_bands;
        figures.middle_fraction_min = std::min(figures.middle_fraction_min, fraction);
        figures.middle_fraction_max = std::max(figures.middle_fraction_max, fraction);
    }
    double fraction = fraction_sum / complete_bands;

    // Fine range of every band
    figures.fine_range_min_pct = 1e300;
    for (int band : bands) {
        double bottom = table.frequency(band, low);
        double top = table.frequency(band, high);
        double middle = table.has_middle(band) ? table.frequency(band, mid) : bottom + fraction * (top - bottom);
        if (!(top > bottom))
            throw Error("band " + std::to_string(band) + " does not rise with the fine code");
        figures.fine_range_min_pct = std::min(figures.fine_range_min_pct, (top - bottom) / middle * 100);
    }

    // Overlap and step of adjacent bands
    figures.overlap_pct = 1e300;
    figures.band_step_max_pct = -1e300;
    for (std::size_t i = 0; i + 1 < bands.size(); ++i) {
        if (bands[i + 1] != bands[i] + 1)
            throw Error("bands " + std::to_string(bands[i]) + " and " + std::to_string(bands[i + 1]) +
                        " are not adjacent, the table has a hole");
        double top = table.frequency(bands[i], high);
        double overlap = (top - table.frequency(bands[i + 1], low)) / top * 100;
        if (overlap < figures.overlap_pct) {
            figures.overlap_pct = overlap;
            figures.overlap_band = bands[i];
        }

        // The larger step of the two ends, because the step at the lowest code is the larger where
        // the band current adds to a smaller fine current
        for (int fine : {low, high}) {
            double below = table.frequency(bands[i], fine);
            double above = table.frequency(bands[i + 1], fine);
            if (!(above > below))
                throw Error("the frequency does not rise from band " + std::to_string(bands[i]) + " to band " +
                            std::to_string(bands[i + 1]) + " at fine code " + std::to_string(fine));
            double step = (above - below) / below * 100;
            if (fine == low && table.has_middle(bands[i]) && table.has_middle(bands[i + 1]) &&
                !(table.frequency(bands[i + 1], mid) > table.frequency(bands[i], mid)))
                throw Error("the frequency does not rise from band " + std::to_string(bands[i]) + " to band " +
                            std::to_string(bands[i + 1]) + " at fine code " + std::to_string(mid));
            if (step > figures.band_step_max_pct) {
                figures.band_step_max_pct = step;
                figures.step_band = bands[i];
            }
        }
    }
    figures.fine_over_step = figures.fine_range_min_pct / figures.band_step_max_pct;
    return figures;
}

DriftCase drift_case(const std::string& name, const BandTable& lock, const BandTable& hold, double target)
{
    DriftCase result;
    result.name = name;
    result.band = lock.nearest_band(target);
    if (!hold.has(result.band))
        throw Error(name + ": band " + std::to_string(result.band) + " chosen at lock is missing where it is held");
    result.lock_code = lock.complete(result.band) ? lock.fine_code_at(result.band, target) : std::nan("");
    result.hold_code = hold.fine_code_at(result.band, target);
    result.room_codes = std::min(result.hold_code - hold.fine_low(), hold.fine_high() - result.hold_code);
    result.room_pct = std::min(target - hold.frequency(result.band, hold.fine_low()),
                               hold.frequency(result.band, hold.fine_high()) - target) /
                      target * 100;
    return result;
}

}  // namespace meas
