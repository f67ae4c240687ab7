// ngspice pipe tests
#include "../lib/error.hpp"
#include "../lib/spice_pipe.hpp"

#include "support.hpp"

#include <catch2/catch_all.hpp>

using namespace meas;

TEST_CASE("failure lines are told from warnings", "[spice]")
{
    CHECK(spice_failure_line("Error: unknown subckt: xdut in_p slicer"));
    CHECK(spice_failure_line("doAnalyses: TRAN:  Timestep too small; time = 1e-10"));
    CHECK(spice_failure_line("tran simulation(s) aborted"));
    CHECK(spice_failure_line("Error: no such vector q"));
    CHECK_FALSE(spice_failure_line("Warning: singular matrix:  check nodes npid#t and vdd#branch"));
    CHECK_FALSE(spice_failure_line("Note: Dynamic gmin stepping completed"));
    CHECK_FALSE(spice_failure_line("Warning: Dynamic gmin stepping failed"));
    CHECK(spice_failure_line("Transient op failed"));
    CHECK_FALSE(spice_failure_line("qend = 6.999990e-01"));
}

TEST_CASE("a missing simulator fails the first batch", "[spice]")
{
    test::ScratchFolder folder;
    SpicePipe spice("nokit-ngspice", folder.path("spice.log"));
    CHECK_THROWS_AS(spice.run("source deck.sp"), Error);
}
