// Operating-point guesses
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace meas {

using NodeVoltages = std::map<std::string, double>;

// Node voltages from the lines that ngspice's `print all` writes after an operating point.
// Internal device nodes and branch currents, whose names hold a #, are left out.
NodeVoltages parse_node_voltages(const std::vector<std::string>& lines);

// Nodes that a voltage source of the deck drives, in lower case
std::set<std::string> source_nodes(const std::string& deck_text);

// The deck with a .nodeset line for every node that no source drives, before its .end
std::string deck_with_nodeset(const std::string& deck_text, const NodeVoltages& nodes, const std::string& comment);

// Trim network of a data slicer at a signed trim code, its nodes named under the instance.
// The code buffers and the sign steering sit on the rails, and both R-2R ladders and the
// trim gates are solved with ideal switches.
NodeVoltages slicer_trim_nodes(const std::string& instance, int code, double vdd, double in_p, double in_n);

// Threshold network of the error slicer at a signed code, its nodes named under the instance.
// The code buffers, sign steering and leg drivers sit on the rails, and both R-2R ladders and
// the threshold gates are solved with ideal drivers.
NodeVoltages err_threshold_nodes(const std::string& instance, int code, double vdd, double in_p, double in_n);

// Solved voltages with a model's nodes moved by the model's change from one state to another
NodeVoltages moved_nodes(const NodeVoltages& solved, const NodeVoltages& model_from, const NodeVoltages& model_to);

// Largest difference between a model and the solved voltages at the model's nodes
double largest_difference(const NodeVoltages& model, const NodeVoltages& solved);

}  // namespace meas
