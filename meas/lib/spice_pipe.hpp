// Interactive ngspice over a pipe
#pragma once

#include <cstdio>
#include <string>
#include <vector>

#include <sys/types.h>

namespace meas {

// Runs `ngspice -p` and sends it commands one batch at a time. Every line that
// ngspice writes goes to the log, and a line that reports an error or an abort
// throws, so a search never goes on from a broken simulation.
class SpicePipe {
public:
    SpicePipe(const std::string& program, const std::string& log_path);
    ~SpicePipe();
    SpicePipe(const SpicePipe&) = delete;
    SpicePipe& operator=(const SpicePipe&) = delete;

    std::vector<std::string> run(const std::string& commands);
    double value(const std::string& commands, const std::string& name);
    double close();  // CPU seconds of ngspice

private:
    pid_t child_ = -1;
    FILE* to_ = nullptr;
    FILE* from_ = nullptr;
    FILE* log_ = nullptr;
    int batch_ = 0;
};

bool spice_failure_line(const std::string& line);

}  // namespace meas
