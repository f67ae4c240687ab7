// Waveform tables
#pragma once

#include <string>
#include <vector>

namespace meas {

// Piecewise-linear signal on a non-uniform time axis
struct Trace {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;

    double start() const { return time.front(); }
    double end() const { return time.back(); }
    double at(double t) const;
};

// Table written by ngspice wrdata with wr_singlescale and wr_vecnames
class Wave {
public:
    static Wave load(const std::string& path);
    static Wave parse(const std::string& text, const std::string& source);
    static Wave from_columns(const std::vector<std::string>& names,
                             const std::vector<std::vector<double>>& columns);

    const std::vector<std::string>& names() const { return names_; }
    const std::vector<double>& time() const { return columns_.front(); }
    bool has(const std::string& name) const;
    Trace trace(const std::string& name) const;
    Trace difference(const std::string& plus, const std::string& minus) const;

private:
    std::size_t index(const std::string& name) const;
    void check() const;

    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

struct WindowStats {
    double mean = 0;
    double min = 0;
    double max = 0;
};

std::vector<double> rising_crossings(const Trace& trace, double threshold,
                                     double from, double to);
std::vector<double> falling_crossings(const Trace& trace, double threshold,
                                      double from, double to);
WindowStats window_stats(const Trace& trace, double from, double to);
std::vector<std::string> split_list(const std::string& text);

}  // namespace meas
