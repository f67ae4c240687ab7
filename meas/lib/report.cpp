// Tool output
#include "report.hpp"

#include <cstdio>
#include <exception>
#include <iostream>

namespace meas {

void print_figure(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
    std::fflush(stdout);
}

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

void progress(const std::string& tool, const std::string& message)
{
    std::cerr << tool << ": " << message << std::endl;
}

int run_tool(const std::string& tool, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& error) {
        std::cerr << tool << ": error: " << error.what() << std::endl;
        return 1;
    }
    return 0;
}

}  // namespace meas
