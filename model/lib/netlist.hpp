// SPICE port lists
#pragma once

#include <string>
#include <vector>

namespace model {

// Ports of one subcircuit, continuation lines joined, up to params: or the first name=value.
// Comments ($, ; and * lines) are read as ngspice reads them. A file that cannot be read, or a
// cell found in none of the files or defined twice, throws.
std::vector<std::string> subckt_ports(const std::vector<std::string>& paths, const std::string& cell);

// The transistors hold the IIR filter only when iir_tap has a hold port, rx_lane an iir_hold
// port, and every instance of iir_tap in rx_lane takes iir_hold on its hold port
bool iir_hold_in_netlist(const std::vector<std::string>& paths);

// Comma-separated paths of a command-line option
std::vector<std::string> split_paths(const std::string& text);

}  // namespace model
