// Operating-point guess tests
#include "../lib/error.hpp"
#include "../lib/nodeset.hpp"

#include <catch2/catch_all.hpp>

using namespace meas;
using Catch::Approx;

namespace {

double gate_difference_mv(int code)
{
    NodeVoltages nodes = slicer_trim_nodes("xdut", code, 0.7, 0.5, 0.5);
    return 1000 * (nodes.at("xdut.gtp") - nodes.at("xdut.gtn"));
}

}  // namespace

TEST_CASE("the trim gates sit at the ladder's centre at code 0", "[nodeset]")
{
    // each ladder gives 0.35 V behind 200k, then 600k against 125k to the 0.5 V inputs
    NodeVoltages nodes = slicer_trim_nodes("xdut", 0, 0.7, 0.5, 0.5);
    CHECK(nodes.at("xdut.gtp") == Approx(0.0044375 / 0.00925).epsilon(1e-9));
    CHECK(nodes.at("xdut.gtn") == Approx(0.0044375 / 0.00925).epsilon(1e-9));
    CHECK(nodes.at("xdut.sb") == Approx(0.7));
    CHECK(nodes.at("xdut.s") == Approx(0.0).margin(1e-12));
    CHECK(nodes.at("xdut.lp0") == Approx(0.7));
    CHECK(nodes.at("xdut.ln0") == Approx(0.0).margin(1e-12));
}

TEST_CASE("the trim gate difference is linear in the code and flips with its sign", "[nodeset]")
{
    // code 31: the p ladder halves 0.7 V six times to 10.9375 mV behind 200k
    double end = (0.0109375 / 800 + 0.5 / 125) / 0.00925;
    NodeVoltages top = slicer_trim_nodes("xdut", 31, 0.7, 0.5, 0.5);
    CHECK(top.at("xdut.gtp") == Approx(end).epsilon(1e-9));
    CHECK(top.at("xdut.b4") == Approx(0.7));
    CHECK(top.at("xdut.b4b") == Approx(0.0).margin(1e-12));
    CHECK(top.at("xdut.lp4") == Approx(0.0).margin(1e-12));
    CHECK(top.at("xdut.ln4") == Approx(0.7));

    double step = gate_difference_mv(1);
    CHECK(step == Approx(-2.95608).margin(1e-4));
    CHECK(gate_difference_mv(16) == Approx(16 * step).epsilon(1e-9));
    CHECK(gate_difference_mv(31) == Approx(31 * step).epsilon(1e-9));
    CHECK(gate_difference_mv(-31) == Approx(-31 * step).epsilon(1e-9));
    CHECK(gate_difference_mv(-5) == Approx(-5 * step).epsilon(1e-9));

    NodeVoltages bottom = slicer_trim_nodes("xdut", -31, 0.7, 0.5, 0.5);
    CHECK(bottom.at("xdut.s") == Approx(0.7));
    CHECK(bottom.at("xdut.lp4") == Approx(0.7));
    CHECK(bottom.at("xdut.gtn") == Approx(end).epsilon(1e-9));
}

TEST_CASE("the trim model refuses a code out of range or no instance", "[nodeset]")
{
    CHECK_THROWS_AS(slicer_trim_nodes("xdut", 32, 0.7, 0.5, 0.5), Error);
    CHECK_THROWS_AS(slicer_trim_nodes("xdut", -32, 0.7, 0.5, 0.5), Error);
    CHECK_THROWS_AS(slicer_trim_nodes("", 0, 0.7, 0.5, 0.5), Error);
}

TEST_CASE("node voltages come from print all without internal nodes and currents", "[nodeset]")
{
    NodeVoltages nodes = parse_node_voltages({"ngspice 15 -> print all", "cal = 7.000000e-01",
                                              "xse.gtp = 4.785100e-01", "n.xse.nin_p#di = 1.0e-13",
                                              "vdd#branch = -1.4927e-08", "Note: no data"});
    CHECK(nodes.size() == 2);
    CHECK(nodes.at("cal") == Approx(0.7));
    CHECK(nodes.at("xse.gtp") == Approx(0.47851));
    CHECK_THROWS_AS(parse_node_voltages({"cal = 7.0x0e-01"}), Error);
    CHECK_THROWS_AS(parse_node_voltages({"ngspice 15 -> print all", "vdd#branch = 1"}), Error);
    CHECK_THROWS_AS(parse_node_voltages({}), Error);
}

TEST_CASE("a nodeset goes before .end and skips nodes that a source drives", "[nodeset]")
{
    std::string deck = "* deck\nVdd vdd 0 0.7\nR1 vdd a 1k\nR2 a 0 1k\n.end\n";
    std::string guessed = deck_with_nodeset(deck, {{"a", 0.35}, {"vdd", 0.7}}, "guess");
    CHECK(guessed == "* deck\nVdd vdd 0 0.7\nR1 vdd a 1k\nR2 a 0 1k\n* guess\n.nodeset v(a)=0.35\n.end\n");
    CHECK(source_nodes(deck) == std::set<std::string>{"vdd"});
    CHECK_THROWS_AS(deck_with_nodeset("* deck\nR1 a 0 1k\n", {{"a", 0.0}}, "guess"), Error);
}

TEST_CASE("the largest difference is a magnitude and needs every model node", "[nodeset]")
{
    NodeVoltages solved{{"a", 0.30}, {"b", 0.50}, {"c", 0.1}};
    CHECK(largest_difference({{"a", 0.32}, {"b", 0.45}}, solved) == Approx(0.05));
    CHECK(largest_difference({{"a", 0.25}, {"b", 0.52}}, solved) == Approx(0.05));
    CHECK(largest_difference({{"b", 0.52}, {"a", 0.25}}, solved) == Approx(0.05));
    CHECK_THROWS_AS(largest_difference({{"d", 0.1}}, solved), Error);
    CHECK_THROWS_AS(largest_difference({}, solved), Error);
}

TEST_CASE("the threshold gates step by a 64th of the rail through the gate divider", "[nodeset]")
{
    auto difference_mv = [](int code) {
        NodeVoltages nodes = err_threshold_nodes("xdut", code, 0.7, 0.5, 0.5);
        return 1000 * (nodes.at("xdut.gtp") - nodes.at("xdut.gtn"));
    };
    // a leg of 231.8k against the ladder's 231.8k, the 174k pull-up and two 154k inputs
    double leg = 1 / 231.8;
    double step = -2 * 700.0 / 64 * leg / (2 * leg + 1 / 174.0 + 2 / 154.0);
    CHECK(difference_mv(0) == Approx(0.0).margin(1e-9));
    CHECK(difference_mv(1) == Approx(step).epsilon(1e-9));
    CHECK(difference_mv(63) == Approx(63 * step).epsilon(1e-9));
    CHECK(difference_mv(-63) == Approx(-63 * step).epsilon(1e-9));
    CHECK(difference_mv(-20) == Approx(-20 * step).epsilon(1e-9));

    NodeVoltages positive = err_threshold_nodes("xdut", 5, 0.7, 0.5, 0.5);
    CHECK(positive.at("xdut.up0") == Approx(0.7));
    CHECK(positive.at("xdut.lp0") == Approx(0.0).margin(1e-12));
    CHECK(positive.at("xdut.ln0") == Approx(0.7));
    CHECK(positive.at("xdut.lpt") == Approx(0.7));
    NodeVoltages negative = err_threshold_nodes("xdut", -5, 0.7, 0.5, 0.5);
    CHECK(negative.at("xdut.up0") == Approx(0.0).margin(1e-12));
    CHECK(negative.at("xdut.lp0") == Approx(0.7));
    CHECK(negative.at("xdut.lpt") == Approx(0.0).margin(1e-12));
    CHECK_THROWS_AS(err_threshold_nodes("xdut", 64, 0.7, 0.5, 0.5), Error);
    CHECK_THROWS_AS(err_threshold_nodes("", 0, 0.7, 0.5, 0.5), Error);
}

TEST_CASE("moved nodes follow the model's change and keep every other node", "[nodeset]")
{
    NodeVoltages solved{{"a", 0.30}, {"b", 0.50}};
    NodeVoltages moved = moved_nodes(solved, {{"a", 0.25}}, {{"a", 0.45}});
    CHECK(moved.at("a") == Approx(0.50));
    CHECK(moved.at("b") == Approx(0.50));
    CHECK_THROWS_AS(moved_nodes(solved, {{"c", 0.1}}, {{"c", 0.2}}), Error);
    CHECK_THROWS_AS(moved_nodes(solved, {}, {{"a", 0.2}}), Error);
}
