// SPICE port lists
#include "netlist.hpp"

#include "error.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace model {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Add the ports on one card, and tell whether the list goes on
bool add_ports(std::istringstream& words, std::vector<std::string>& ports)
{
    for (std::string word; words >> word;) {
        if (lower(word).rfind("params:", 0) == 0 || word.find('=') != std::string::npos)
            return false;
        ports.push_back(word);
    }
    return true;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::vector<std::string>& paths, const std::string& cell)
{
    if (paths.empty())
        throw Error("no netlist to read the ports of " + cell + " from");
    std::vector<std::string> ports;
    int found = 0;
    for (const std::string& path : paths) {
        std::ifstream in(path);
        if (!in)
            throw Error("cannot read netlist " + path);
        bool open = false;
        for (std::string line; std::getline(in, line);) {
            std::istringstream words(line);
            std::string card;
            if (!(words >> card)) {
                open = false;
                continue;
            }
            if (open && card == "+") {
                open = add_ports(words, ports);
                continue;
            }
            open = false;
            std::string name;
            if (lower(card) != ".subckt" || !(words >> name) || lower(name) != lower(cell))
                continue;
            if (++found > 1)
                throw Error("subcircuit " + cell + " is defined more than once in " + path);
            open = add_ports(words, ports);
        }
    }
    if (found == 0)
        throw Error("no subcircuit " + cell + " in the netlist");
    return ports;
}

bool iir_hold_in_netlist(const std::vector<std::string>& paths)
{
    auto has = [](const std::vector<std::string>& ports, const std::string& port) {
        return std::any_of(ports.begin(), ports.end(), [&](const std::string& each) { return lower(each) == port; });
    };
    return has(subckt_ports(paths, "iir_tap"), "hold") && has(subckt_ports(paths, "rx_lane"), "iir_hold");
}

std::vector<std::string> split_paths(const std::string& text)
{
    std::vector<std::string> paths;
    std::istringstream parts(text);
    for (std::string part; std::getline(parts, part, ',');) {
        if (part.empty())
            throw Error("empty path in '" + text + "'");
        paths.push_back(part);
    }
    if (paths.empty())
        throw Error("no path in '" + text + "'");
    return paths;
}

}  // namespace model
