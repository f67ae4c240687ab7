// Phase detector vote count
#include "../lib/options.hpp"
#include "../lib/report.hpp"
#include "../lib/votes.hpp"

using namespace meas;

int main(int argc, char** argv)
{
    return run_tool("votes", [&] {
        Options options(argc, argv, {"wave", "cols", "from", "to", "threshold", "pulse"});

        auto columns = split_list(options.text("cols"));
        Wave wave = Wave::load(options.text("wave"));
        VoteCount count = count_votes(wave, columns, options.number("threshold", 0.35), options.number("from"),
                                      options.number("to"), options.number("pulse", 0));
        for (std::size_t i = 0; i < columns.size(); ++i)
            progress("votes", columns[i] + ": " + std::to_string(count.per_column[i]) + " pulses");

        print_figure("votes_up", static_cast<double>(count.up));
        print_figure("votes_down", static_cast<double>(count.down));
        print_figure("vote_balance", count.balance());
    });
}
