// Waveform tables
#include "wave.hpp"

#include "error.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lower(const std::string& text)
{
    std::string result = text;
    for (char& c : result)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

std::string format_time(double t)
{
    std::ostringstream out;
    out << t;
    return out.str();
}

std::vector<std::string> tokens(const std::string& line)
{
    std::vector<std::string> result;
    std::istringstream in(line);
    std::string token;
    while (in >> token)
        result.push_back(token);
    return result;
}

bool blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(),
                       [](unsigned char c) { return std::isspace(c); });
}

}  // namespace

double Trace::at(double t) const
{
    if (time.empty())
        throw Error(name + ": no samples");
    if (!(t >= start() && t <= end()))
        throw Error(name + ": time " + format_time(t) + " is outside the waveform (" +
                    format_time(start()) + " to " + format_time(end()) + ")");

    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return value.back();
    std::size_t right = static_cast<std::size_t>(upper - time.begin());
    if (right == 0)
        return value.front();
    std::size_t left = right - 1;
    double span = time[right] - time[left];
    if (span <= 0)
        return value[right];
    double fraction = (t - time[left]) / span;
    return value[left] + fraction * (value[right] - value[left]);
}

Wave Wave::load(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot open waveform file");
    std::ostringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

Wave Wave::parse(const std::string& text, const std::string& source)
{
    Wave wave;
    wave.source_ = source;

    std::istringstream in(text);
    std::string line;
    std::size_t line_number = 0;

    // Read header
    while (std::getline(in, line)) {
        ++line_number;
        if (!blank(line))
            break;
    }
    if (line_number == 0 || blank(line))
        throw Error(source + ": empty waveform file");
    wave.names_ = tokens(line);
    if (lower(wave.names_.front()) != "time")
        throw Error(source + " line " + std::to_string(line_number) +
                    ": header must start with time, found '" + wave.names_.front() + "'");
    for (std::size_t i = 1; i < wave.names_.size(); ++i) {
        char first = wave.names_[i].front();
        if (std::isdigit(static_cast<unsigned char>(first)) || first == '-' || first == '+' || first == '.')
            throw Error(source + " line " + std::to_string(line_number) +
                        ": header holds a number ('" + wave.names_[i] +
                        "'), write the file with wr_vecnames set");
    }
    wave.columns_.assign(wave.names_.size(), {});

    // Read rows
    const std::size_t width = wave.names_.size();
    while (std::getline(in, line)) {
        ++line_number;
        if (blank(line))
            continue;
        const char* cursor = line.c_str();
        std::size_t count = 0;
        while (true) {
            while (*cursor == ' ' || *cursor == '\t' || *cursor == '\r')
                ++cursor;
            if (*cursor == '\0')
                break;
            const char* start = cursor;
            while (*cursor && *cursor != ' ' && *cursor != '\t' && *cursor != '\r')
                ++cursor;
            std::string cell(start, cursor);
            if (count >= width)
                throw Error(source + " line " + std::to_string(line_number) + ": row has more than " +
                            std::to_string(width) + " columns");
            char* end = nullptr;
            errno = 0;
            double number = std::strtod(cell.c_str(), &end);
            if (end == cell.c_str() || *end != '\0' || !std::isfinite(number))
                throw Error(source + " line " + std::to_string(line_number) + ": cannot read '" +
                            cell + "' in column " + wave.names_[count] + " as a number");
            wave.columns_[count].push_back(number);
            ++count;
        }
        if (count < width)
            throw Error(source + " line " + std::to_string(line_number) + ": short row, " +
                        std::to_string(count) + " of " + std::to_string(width) + " columns");
    }

    wave.check();
    return wave;
}

Wave Wave::from_columns(const std::vector<std::string>& names,
                        const std::vector<std::vector<double>>& columns)
{
    if (names.empty() || names.size() != columns.size())
        throw Error("waveform needs one name for every column");
    Wave wave;
    wave.source_ = "table";
    wave.names_ = names;
    wave.columns_ = columns;
    for (const auto& column : columns)
        if (column.size() != columns.front().size())
            throw Error("waveform columns differ in length");
    wave.check();
    return wave;
}

void Wave::check() const
{
    const auto& t = columns_.front();
    if (t.size() < 2)
        throw Error(source_ + ": waveform needs at least two rows, found " + std::to_string(t.size()));
    for (std::size_t i = 1; i < t.size(); ++i)
        if (t[i] < t[i - 1])
            throw Error(source_ + ": time goes backwards at row " + std::to_string(i + 1) +
                        " (" + format_time(t[i - 1]) + " then " + format_time(t[i]) + ")");
}

bool Wave::has(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (const auto& candidate : names_)
        if (lower(candidate) == wanted)
            return true;
    return false;
}

std::size_t Wave::index(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (lower(names_[i]) == wanted)
            return i;

    std::string known;
    for (std::size_t i = 1; i < names_.size() && i <= 12; ++i)
        known += (i > 1 ? " " : "") + names_[i];
    if (names_.size() > 13)
        known += " ...";
    throw Error(source_ + ": no column named '" + name + "' (columns: " + known + ")");
}

Trace Wave::trace(const std::string& name) const
{
    std::size_t column = index(name);
    return Trace{names_[column], columns_.front(), columns_[column]};
}

Trace Wave::difference(const std::string& plus, const std::string& minus) const
{
    const auto& a = columns_[index(plus)];
    const auto& b = columns_[index(minus)];
    Trace result{plus + "-" + minus, columns_.front(), {}};
    result.value.resize(a.size());
    for (std::size_t i = 0; i < a.size(); ++i)
        result.value[i] = a[i] - b[i];
    return result;
}

namespace {

std::vector<double> crossings(const Trace& trace, double threshold, double from, double to, bool rising)
{
    std::vector<double> result;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        double before = trace.value[i - 1];
        double after = trace.value[i];
        bool crossed = rising ? before < threshold && after >= threshold : before >= threshold && after < threshold;
        if (!crossed)
            continue;
        double fraction = (threshold - before) / (after - before);
        double t = trace.time[i - 1] + fraction * (trace.time[i] - trace.time[i - 1]);
        if (t >= from && t <= to)
            result.push_back(t);
    }
    return result;
}

}  // namespace

std::vector<double> rising_crossings(const Trace& trace, double threshold, double from, double to)
{
    return crossings(trace, threshold, from, to, true);
}

std::vector<double> falling_crossings(const Trace& trace, double threshold, double from, double to)
{
    return crossings(trace, threshold, from, to, false);
}

WindowStats window_stats(const Trace& trace, double from, double to)
{
    if (!(to > from))
        throw Error("window end " + format_time(to) + " must be later than its start " + format_time(from));

    // Collect window points
    std::vector<double> t{from};
    std::vector<double> v{trace.at(from)};
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] > from && trace.time[i] < to) {
            t.push_back(trace.time[i]);
            v.push_back(trace.value[i]);
        }
    t.push_back(to);
    v.push_back(trace.at(to));

    // Integrate trapezoids
    WindowStats stats;
    stats.min = *std::min_element(v.begin(), v.end());
    stats.max = *std::max_element(v.begin(), v.end());
    double area = 0;
    for (std::size_t i = 1; i < t.size(); ++i)
        area += 0.5 * (v[i] + v[i - 1]) * (t[i] - t[i - 1]);
    stats.mean = area / (to - from);
    return stats;
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> result;
    std::string item;
    std::istringstream in(text);
    while (std::getline(in, item, ',')) {
        auto first = item.find_first_not_of(" \t");
        auto last = item.find_last_not_of(" \t");
        if (first == std::string::npos)
            throw Error("empty item in list '" + text + "'");
        result.push_back(item.substr(first, last - first + 1));
    }
    if (result.empty())
        throw Error("empty list");
    return result;
}

}  // namespace meas
