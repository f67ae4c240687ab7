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
        if (codes.size() != 3 && !middle_only)
            throw Error("band " + std::to_string(band) + " lacks one of fine codes " + std::to_string(fine_low) +
                        ", " + std::to_string(fine_mid) + " and " + std::to_string(fine_high));
        bands_.push_back(band);
        low_.push_back(middle_only ? std::nan("") : codes.at(fine_low));
        mid_.push_back(codes.at(fine_mid));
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
        if (complete(bands_[i]))
            std::snprintf(line, sizeof line, "%d %d %.9e\n%d %d %.9e\n%d %d %.9e\n", bands_[i], fine_low_, low_[i],
                          bands_[i], fine_mid_, mid_[i], bands_[i], fine_high_, high_[i]);
        else
            std::snprintf(line, sizeof line, "%d %d %.9e\n", bands_[i], fine_mid_, mid_[i]);
        file << line;
    }
    if (!file)
        throw Error("cannot write " + path);
}

bool BandTable::has(int band) const
{
    return std::binary_search(bands_.begin(), bands_.end(), band);
}

bool BandTable::complete(int band) const
{
    std::size_t i = index(band);
    return !std::isnan(low_[i]) && !std::isnan(high_[i]);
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
    if (fine != fine_mid_ && !complete(band))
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
    // Beyond the end bands, the nearer end counts only within 0.4 of its step, because the
    // next band outside the table could be nearer.
    double low_reach = mid_.front();
    double high_reach = mid_.back();
    if (mid_.size() > 1) {
        low_reach -= 0.4 * (mid_[1] - mid_[0]);
        high_reach += 0.4 * (mid_.back() - mid_[mid_.size() - 2]);
    }
    if (target < low_reach || target > high_reach)
        throw Error("the middle fine codes span " + number_text(mid_.front() / 1e9) + " to " +
                    number_text(mid_.back() / 1e9) + " GHz, which misses the target " +
                    number_text(target / 1e9) + " GHz");
    std::size_t best = 0;
    for (std::size_t i = 1; i < bands_.size(); ++i)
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
        if (!table.complete(band))
            throw Error("band " + std::to_string(band) + " holds only the middle fine code, and the band figures need all three");

    // Nearest band at the middle code
    figures.nearest_band = table.nearest_band(target);
    figures.nearest_frequency = table.frequency(figures.nearest_band, mid);
    figures.band_error_pct = std::fabs(figures.nearest_frequency - target) / target * 100;

    // Fine range of every band
    figures.fine_range_min_pct = 1e300;
    for (int band : bands) {
        double range = (table.frequency(band, high) - table.frequency(band, low)) / table.frequency(band, mid) * 100;
        figures.fine_range_min_pct = std::min(figures.fine_range_min_pct, range);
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
        double step = (table.frequency(bands[i + 1], mid) - table.frequency(bands[i], mid)) /
                      table.frequency(bands[i], mid) * 100;
        figures.band_step_max_pct = std::max(figures.band_step_max_pct, step);
    }
    if (!(figures.band_step_max_pct > 0))
        throw Error("the frequency does not rise with the band code");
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
