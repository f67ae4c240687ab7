// Command-line options
#pragma once

#include <map>
#include <set>
#include <string>

namespace meas {

// Every option is written --name value
class Options {
public:
    Options(int argc, const char* const* argv, const std::set<std::string>& known);

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;

private:
    std::map<std::string, std::string> values_;
};

double parse_number(const std::string& text, const std::string& what);

}  // namespace meas
