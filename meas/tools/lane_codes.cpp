// Lane code sources
#include "../lib/codes.hpp"
#include "../lib/error.hpp"
#include "../lib/options.hpp"
#include "../lib/report.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("lane_codes", [&] {
        Options options(argc, argv, {"codes", "out"});
        const std::string path = options.text("codes");
        const std::string out_path = options.text("out");

        // Read every code before anything is written
        auto codes = load_codes(path);
        progress("lane_codes", "read " + std::to_string(codes.size()) + " codes from " + path);
        std::ostringstream deck;
        write_code_sources(deck, codes, std::filesystem::path(path).filename().string());

        std::ofstream out(out_path);
        if (!out)
            throw Error(out_path + ": cannot write the code sources");
        out << deck.str();
        out.close();
        if (!out)
            throw Error(out_path + ": write failed");
        progress("lane_codes", "wrote " + out_path);

        for (const auto& field : lane_code_fields())
            print_figure("code_" + field.key, static_cast<double>(codes.at(field.key)));
    });
}
