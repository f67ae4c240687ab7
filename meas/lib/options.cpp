// Command-line options
#include "options.hpp"

#include "error.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace meas {

Options::Options(int argc, const char* const* argv, const std::set<std::string>& known)
{
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0)
            throw Error("unexpected argument '" + word + "', options are written --name value");
        std::string name = word.substr(2);
        if (!known.count(name))
            throw Error("unknown option --" + name);
        if (i + 1 >= argc)
            throw Error("option --" + name + " needs a value");
        if (values_.count(name))
            throw Error("option --" + name + " is given twice");
        values_[name] = argv[++i];
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) != 0;
}

std::string Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Error("missing option --" + name);
    return found->second;
}

std::string Options::text(const std::string& name, const std::string& fallback) const
{
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const
{
    return parse_number(text(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const
{
    double value = number(name);
    if (value != std::floor(value) || std::fabs(value) > 9e15)
        throw Error("--" + name + " must be a whole number, got '" + text(name) + "'");
    return static_cast<long>(value);
}

long Options::integer(const std::string& name, long fallback) const
{
    return has(name) ? integer(name) : fallback;
}

double parse_number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(what + ": cannot read '" + text + "' as a number");
    return value;
}

}  // namespace meas
