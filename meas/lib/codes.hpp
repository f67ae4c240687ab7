// Lane code file
#pragma once

#include <istream>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace meas {

enum class CodeKind { Unsigned, Flag, Signed };

// Map a lane register to the bit sources that stand in for it
struct CodeField {
    std::string key;
    std::string prefix;
    CodeKind kind;
    int width;

    long lowest() const;
    long highest() const;
};

const std::vector<CodeField>& lane_code_fields();

// Demand every known key once, as one whole number within its range
std::map<std::string, long> read_codes(std::istream& in, const std::string& source);
std::map<std::string, long> load_codes(const std::string& path);

void write_code_sources(std::ostream& out, const std::map<std::string, long>& codes, const std::string& source);

}  // namespace meas
