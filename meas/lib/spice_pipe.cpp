// Interactive ngspice over a pipe
#include "spice_pipe.hpp"

#include "error.hpp"
#include "options.hpp"

#include <cctype>
#include <csignal>
#include <cstring>

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace meas {

bool spice_failure_line(const std::string& line)
{
    std::string lower;
    for (char c : line)
        lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    // Warnings and notes pass, since ngspice reports a failed gmin ramp or a
    // singular matrix that a later method recovers from as a warning, and a
    // run that really stops says so in an error or abort line.
    if (lower.rfind("warning", 0) == 0 || lower.rfind("note", 0) == 0)
        return false;
    static const char* const patterns[] = {"error", "aborted", "timestep too small", "no such vector",
                                           "not found", "cannot", "failed"};
    for (const char* pattern : patterns)
        if (lower.find(pattern) != std::string::npos)
            return true;
    return false;
}

SpicePipe::SpicePipe(const std::string& program, const std::string& log_path)
{
    // a simulator that dies must fail a batch, not kill this process
    std::signal(SIGPIPE, SIG_IGN);
    log_ = std::fopen(log_path.c_str(), "w");
    if (!log_)
        throw Error("cannot write " + log_path);
    int down[2], up[2];
    if (pipe(down) != 0 || pipe(up) != 0)
        throw Error("cannot make pipes for ngspice");
    child_ = fork();
    if (child_ < 0)
        throw Error("cannot start ngspice");
    if (child_ == 0) {
        dup2(down[0], 0);
        dup2(up[1], 1);
        dup2(up[1], 2);
        ::close(down[1]);
        ::close(up[0]);
        execlp(program.c_str(), program.c_str(), "-p", static_cast<char*>(nullptr));
        std::fprintf(stderr, "error: cannot run %s\n", program.c_str());
        _exit(127);
    }
    ::close(down[0]);
    ::close(up[1]);
    to_ = fdopen(down[1], "w");
    from_ = fdopen(up[0], "r");
    if (!to_ || !from_)
        throw Error("cannot open the ngspice pipes");
}

SpicePipe::~SpicePipe()
{
    if (child_ > 0) {
        kill(child_, SIGTERM);
        waitpid(child_, nullptr, 0);
    }
    if (to_)
        std::fclose(to_);
    if (from_)
        std::fclose(from_);
    if (log_)
        std::fclose(log_);
}

// Send a batch and read up to its marker
std::vector<std::string> SpicePipe::run(const std::string& commands)
{
    if (child_ <= 0)
        throw Error("ngspice is not running");
    std::string marker = "batch-end-" + std::to_string(++batch_);
    std::fprintf(to_, "%s\necho %s\n", commands.c_str(), marker.c_str());
    std::fflush(to_);

    std::vector<std::string> lines;
    std::string failure;
    char buffer[4096];
    while (true) {
        if (!std::fgets(buffer, sizeof buffer, from_))
            throw Error("ngspice ended during: " + commands.substr(0, 80));
        std::string line = buffer;
        while (!line.empty() && (line.back() == '\n' || line.back() == '\r'))
            line.pop_back();
        std::fprintf(log_, "%s\n", line.c_str());
        if (line == marker)
            break;
        bool echoed_command = line.find(" -> ") != std::string::npos;
        if (!echoed_command && failure.empty() && spice_failure_line(line))
            failure = line;
        lines.push_back(line);
    }
    std::fflush(log_);
    if (!failure.empty())
        throw Error("ngspice: " + failure);
    return lines;
}

// Run a batch and read `name = value` from its output
double SpicePipe::value(const std::string& commands, const std::string& name)
{
    std::vector<std::string> lines = run(commands + "\nprint " + name);
    std::string prefix = name + " = ";
    for (const std::string& line : lines)
        if (line.compare(0, prefix.size(), prefix) == 0)
            return parse_number(line.substr(prefix.size()), "ngspice " + name);
    throw Error("ngspice printed no value of " + name);
}

double SpicePipe::close()
{
    std::fprintf(to_, "quit\n");
    std::fflush(to_);
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, from_))
        std::fprintf(log_, "%s", buffer);
    int status = 0;
    waitpid(child_, &status, 0);
    child_ = -1;
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error("ngspice exited with status " + std::to_string(WEXITSTATUS(status)));
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace meas
