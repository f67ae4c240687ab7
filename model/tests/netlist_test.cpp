// Netlist port list tests
#include "../lib/error.hpp"
#include "../lib/netlist.hpp"

#include <catch2/catch_all.hpp>

using namespace model;

namespace {

std::string cases(const std::string& name)
{
    return std::string(MODEL_CASES) + "/" + name;
}

std::string analog(const std::string& name)
{
    return std::string(MODEL_CASES) + "/../../../analog/" + name;
}

}  // namespace

TEST_CASE("a port list joins continuation cards and stops at the parameters")
{
    using Ports = std::vector<std::string>;
    CHECK(subckt_ports({cases("netlist_ports.sp")}, "tap") == Ports{"d", "db", "w0", "w1", "HOLD", "vdd", "vss"});
    CHECK(subckt_ports({cases("netlist_ports.sp")}, "lane") == Ports{"in", "iir_hold", "vdd", "vss"});
}

TEST_CASE("the project's iir_tap and rx_lane carry the IIR hold")
{
    std::vector<std::string> netlist{analog("iir_tap.sp"), analog("rx_lane.sp")};
    CHECK(iir_hold_in_netlist(netlist));
    CHECK(iir_hold_in_netlist(split_paths(analog("iir_tap.sp") + "," + analog("rx_lane.sp"))));
}

TEST_CASE("the hold is off when either port list lacks it")
{
    CHECK(iir_hold_in_netlist({cases("netlist_ports.sp")}) == false);
    CHECK(iir_hold_in_netlist({cases("netlist_no_hold.sp")}) == false);

    // rx_lane without iir_hold, in both orders of the files
    CHECK(iir_hold_in_netlist({analog("iir_tap.sp"), cases("netlist_lane_no_hold.sp")}) == false);
    CHECK(iir_hold_in_netlist({cases("netlist_lane_no_hold.sp"), analog("iir_tap.sp")}) == false);
}

TEST_CASE("the hold is off when rx_lane's tap does not take iir_hold on its hold port")
{
    CHECK(iir_hold_in_netlist({cases("netlist_hold_tied.sp")}) == false);
}

TEST_CASE("inline comments are not ports")
{
    using Ports = std::vector<std::string>;
    CHECK(subckt_ports({cases("netlist_comments.sp")}, "iir_tap") ==
          Ports{"d", "db", "sgn", "sum_p", "sum_n", "vdd", "vss"});
    CHECK(subckt_ports({cases("netlist_comments.sp")}, "rx_lane") == Ports{"pad_p", "pad_n", "vdd", "vss"});
    CHECK(iir_hold_in_netlist({cases("netlist_comments.sp")}) == false);
}

TEST_CASE("a card goes on across comment and blank lines")
{
    using Ports = std::vector<std::string>;
    CHECK(subckt_ports({cases("netlist_continued.sp")}, "iir_tap") ==
          Ports{"d", "db", "sgn", "hold", "sum_p", "sum_n", "vdd", "vss"});
    CHECK(subckt_ports({cases("netlist_continued.sp")}, "rx_lane") ==
          Ports{"pad_p", "pad_n", "cal", "iir_hold", "vdd", "vss"});
    CHECK(iir_hold_in_netlist({cases("netlist_continued.sp")}));
}

TEST_CASE("a cell defined in two files names both")
{
    try {
        subckt_ports({cases("netlist_tap.sp"), analog("iir_tap.sp")}, "iir_tap");
        FAIL("no error for a cell defined twice");
    } catch (const Error& error) {
        std::string message = error.what();
        CHECK(message.find("netlist_tap.sp") != std::string::npos);
        CHECK(message.find("netlist_tap.sp and again in") != std::string::npos);
        CHECK(message.find(analog("iir_tap.sp")) != std::string::npos);
    }
}

TEST_CASE("a missing file, cell or path and a cell defined twice fail")
{
    CHECK_THROWS_AS(subckt_ports({cases("no_such_netlist.sp")}, "iir_tap"), Error);
    CHECK_THROWS_AS(subckt_ports({cases("netlist_ports.sp")}, "summer"), Error);
    CHECK_THROWS_AS(subckt_ports({}, "iir_tap"), Error);
    CHECK_THROWS_AS(iir_hold_in_netlist({analog("iir_tap.sp")}), Error);
    CHECK_THROWS_AS(subckt_ports({cases("netlist_twice.sp")}, "iir_tap"), Error);
    CHECK_THROWS_AS(subckt_ports({analog("iir_tap.sp"), analog("iir_tap.sp")}, "iir_tap"), Error);
    CHECK_THROWS_AS(split_paths(""), Error);
    CHECK_THROWS_AS(split_paths("a.sp,,b.sp"), Error);
}
