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

// One card with its continuation lines joined, and the subcircuit that holds it
struct Card {
    std::vector<std::string> words;
    std::string parent;
    std::string path;
};

// Drop a $ or ; comment that starts a line or follows white space, as ngspice does
std::string without_comment(const std::string& line)
{
    for (std::size_t i = 0; i < line.size(); ++i) {
        if ((line[i] == '$' || line[i] == ';') && (i == 0 || std::isspace(static_cast<unsigned char>(line[i - 1]))))
            return line.substr(0, i);
    }
    return line;
}

std::vector<std::string> words_of(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream in(text);
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

// Every card of the files. ngspice joins a + line to the card before it across comment and
// blank lines, so those do not end a card.
std::vector<Card> read_cards(const std::vector<std::string>& paths)
{
    std::vector<Card> cards;
    for (const std::string& path : paths) {
        std::ifstream in(path);
        if (!in)
            throw Error("cannot read netlist " + path);
        std::vector<std::string> parents;
        bool open = false;
        auto close = [&] {
            if (!open)
                return;
            open = false;
            const std::vector<std::string>& words = cards.back().words;
            std::string card = lower(words.front());
            if (card == ".subckt" && words.size() > 1)
                parents.push_back(lower(words[1]));
            else if (card == ".ends" && !parents.empty())
                parents.pop_back();
        };
        for (std::string line; std::getline(in, line);) {
            std::string text = without_comment(line);
            std::size_t first = text.find_first_not_of(" \t\r");
            if (first == std::string::npos || text[first] == '*')
                continue;
            if (text[first] == '+') {
                if (open) {
                    std::vector<std::string> more = words_of(text.substr(first + 1));
                    cards.back().words.insert(cards.back().words.end(), more.begin(), more.end());
                }
                continue;
            }
            close();
            cards.push_back({words_of(text), parents.empty() ? std::string() : parents.back(), path});
            open = true;
        }
        close();
    }
    return cards;
}

// Names up to params: or the first name=value, from the given word on
std::vector<std::string> names_from(const std::vector<std::string>& words, std::size_t start)
{
    std::vector<std::string> names;
    for (std::size_t i = start; i < words.size(); ++i) {
        if (lower(words[i]).rfind("params:", 0) == 0 || words[i].find('=') != std::string::npos)
            break;
        names.push_back(words[i]);
    }
    return names;
}

std::vector<std::string> ports_of(const std::vector<Card>& cards, const std::string& cell)
{
    const Card* definition = nullptr;
    for (const Card& card : cards) {
        if (card.words.size() < 2 || lower(card.words[0]) != ".subckt" || lower(card.words[1]) != lower(cell))
            continue;
        if (definition)
            throw Error("subcircuit " + cell + " is defined in " + definition->path + " and again in " + card.path);
        definition = &card;
    }
    if (!definition)
        throw Error("no subcircuit " + cell + " in the netlist");
    return names_from(definition->words, 2);
}

std::size_t position(const std::vector<std::string>& names, const std::string& name)
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == name)
            return i;
    return names.size();
}

}  // namespace

std::vector<std::string> subckt_ports(const std::vector<std::string>& paths, const std::string& cell)
{
    if (paths.empty())
        throw Error("no netlist to read the ports of " + cell + " from");
    return ports_of(read_cards(paths), cell);
}

bool iir_hold_in_netlist(const std::vector<std::string>& paths)
{
    if (paths.empty())
        throw Error("no netlist to read the IIR hold from");
    std::vector<Card> cards = read_cards(paths);
    std::vector<std::string> tap = ports_of(cards, "iir_tap");
    std::vector<std::string> lane = ports_of(cards, "rx_lane");
    std::size_t hold = position(tap, "hold");
    if (hold == tap.size() || position(lane, "iir_hold") == lane.size())
        return false;

    // Every instance of iir_tap in rx_lane must take iir_hold on its hold port
    int instances = 0;
    for (const Card& card : cards) {
        if (card.parent != "rx_lane" || std::tolower(static_cast<unsigned char>(card.words[0][0])) != 'x')
            continue;
        std::vector<std::string> names = names_from(card.words, 1);
        if (names.empty() || lower(names.back()) != "iir_tap")
            continue;
        ++instances;
        names.pop_back();
        if (names.size() != tap.size() || lower(names[hold]) != "iir_hold")
            return false;
    }
    return instances > 0;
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
