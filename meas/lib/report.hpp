// Tool output
#pragma once

#include <functional>
#include <string>

namespace meas {

void print_figure(const std::string& name, double value);
std::string number_text(double value);
void progress(const std::string& tool, const std::string& message);
int run_tool(const std::string& tool, const std::function<void()>& body);

}  // namespace meas
