// VCO band tables
#pragma once

#include "wave.hpp"

#include <string>
#include <vector>

namespace meas {

// One code setting held between start and end
struct CodeStep {
    double start = 0;
    double end = 0;
    int band = 0;
    int fine = 0;
};

struct TablePoint {
    int band = 0;
    int fine = 0;
    double frequency = 0;
};

// Lines of "start end band fine", with # comments
std::vector<CodeStep> read_steps(const std::string& path);
std::vector<CodeStep> parse_steps(const std::string& text, const std::string& source);

// Mean frequency over the whole periods between the first and last rising crossing of each clock.
// Each clock is timed against itself, so skew between them does not enter, and four phases a quarter
// period apart give a whole period in any window longer than 1.25 periods.
double window_frequency(const std::vector<Trace>& clocks, double threshold, double from, double to);

// The first settle seconds of every step are skipped
std::vector<TablePoint> measure_steps(const std::vector<Trace>& clocks, double threshold,
                                      const std::vector<CodeStep>& steps, double settle);

// Frequency against band and fine code. A complete band holds the lowest, middle and highest fine
// codes. A band with only the middle code serves to choose a band, and a band with only the lowest
// and highest codes gives its fine range and its steps to the bands beside it.
class BandTable {
public:
    BandTable(const std::vector<TablePoint>& points, int fine_low, int fine_mid, int fine_high);

    static BandTable load(const std::string& path);
    static BandTable parse(const std::string& text, const std::string& source);
    void save(const std::string& path) const;

    const std::vector<int>& bands() const { return bands_; }
    bool has(int band) const;
    bool has_middle(int band) const;
    bool has_ends(int band) const;
    bool complete(int band) const;
    double frequency(int band, int fine) const;
    int fine_low() const { return fine_low_; }
    int fine_mid() const { return fine_mid_; }
    int fine_high() const { return fine_high_; }

    // Band whose middle code lands nearest the target, among the bands that hold it. The middle
    // codes must bracket the target, or miss it by less than 0.4 of the end step at an end band
    // of the table. Bands that hold the middle code must be adjacent when others lack it.
    int nearest_band(double target) const;

    // Fine code that gives the target in a complete band, linear between the three codes and
    // beyond the ends
    double fine_code_at(int band, double target) const;

private:
    int fine_low_;
    int fine_mid_;
    int fine_high_;
    std::vector<int> bands_;
    std::vector<double> low_;
    std::vector<double> mid_;
    std::vector<double> high_;

    std::size_t index(int band) const;
};

struct BandFigures {
    int nearest_band = 0;
    double nearest_frequency = 0;
    double band_error_pct = 0;
    double overlap_pct = 0;
    int overlap_band = 0;          // lower band of the pair with the least overlap
    double fine_range_min_pct = 0;
    double middle_fraction_min = 0;  // middle code's place in the fine range, over complete bands
    double middle_fraction_max = 0;
    double band_step_max_pct = 0;  // larger of the steps at the lowest and highest codes
    int step_band = 0;             // lower band of the pair with the largest step
    double fine_over_step = 0;     // least fine range over the largest band step
};

// Every band must hold the lowest and highest codes, and the nearest band all three. A band
// without the middle code takes it, for its fine range, at the mean place that the complete bands
// measured between their lowest and highest codes.
BandFigures band_figures(const BandTable& table, double target);

// Band chosen where lock is taken, then held where the ring has drifted
struct DriftCase {
    std::string name;
    int band = 0;
    double lock_code = 0;          // NaN when the lock table holds only the middle code of the band
    double hold_code = 0;
    double room_codes = 0;         // distance of the hold code from the nearer rail
    double room_pct = 0;           // same, as a share of the target
};

// The band chosen must be complete in the hold table
DriftCase drift_case(const std::string& name, const BandTable& lock, const BandTable& hold, double target);

}  // namespace meas
