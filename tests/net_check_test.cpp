// ---------------------------------------------------------------------------
// net_check_test.cpp  Nets that nothing joins, and the temperature probe
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "base/errors.h"
#include "kit/kit_paths.h"
#include "kit/net_check.h"
#include "kit/spice_reader.h"
#include "sim/temperature_probe.h"
#include "test_support.h"

namespace {

using namespace keld;

const std::string netlist_cases = std::string(KELD_SOURCE_DIR) + "/tests/cases/netlist/";
const std::string clkinv        = "sky130_fd_sc_hd__clkinv_8";

// ---------------------------------------------------------------------------
// Nets
// ---------------------------------------------------------------------------

// Every cell of the specification's list passes as the kit writes it
TEST(NetCheck, KitCellsPass) {
    for (const char* cell : {"clkinv_8", "nor4_4", "a2bb2o_2", "mux2i_1", "fa_1", "ebufn_2"})
        EXPECT_NO_THROW(check_nets(read_subckt(kit_paths().spice, std::string("sky130_fd_sc_hd__") + cell))) << cell;
}

TEST(NetCheck, FloatingGateIsNamed) {
    const std::string message =
        error_of([] { check_nets(read_subckt(netlist_cases + "clkinv_8_gate_renamed.sp", clkinv)); });
    EXPECT_NE(message.find("clkinv_8_gate_renamed.sp: " + clkinv + ": the gate of X0 is on net A_open"),
              std::string::npos)
        << message;
}

TEST(NetCheck, DanglingDrainIsNamed) {
    const std::string message =
        error_of([] { check_nets(read_subckt(netlist_cases + "clkinv_8_drain_renamed.sp", clkinv)); });
    EXPECT_NE(message.find("net Y_open touches only the drain of X3 and no port"), std::string::npos) << message;
}

// Two gates on a net that no channel reaches float as one
TEST(NetCheck, GateNetOfTwoGatesFloats) {
    Subckt cell;
    cell.name  = "two_gates";
    cell.ports = {"A", "Y", "VPWR", "VGND"};
    cell.devices = {{"X0", "Y", "inner", "VPWR", "VPWR", "sky130_fd_pr__pfet_01v8_hvt", ""},
                    {"X1", "Y", "inner", "VGND", "VGND", "sky130_fd_pr__nfet_01v8", ""},
                    {"X2", "Y", "A", "VGND", "VGND", "sky130_fd_pr__nfet_01v8", ""}};
    const std::string message = error_of([&] { check_nets(cell); });
    EXPECT_NE(message.find("the gate of X0 is on net inner"), std::string::npos) << message;

    // A channel on the net drives it
    cell.devices.push_back({"X3", "inner", "A", "VPWR", "VPWR", "sky130_fd_pr__pfet_01v8_hvt", ""});
    EXPECT_NO_THROW(check_nets(cell));
}

// ---------------------------------------------------------------------------
// Temperature probe log
// ---------------------------------------------------------------------------

std::vector<Corner> two_corners() {
    Corner cold;
    cold.name          = "tt_025C_1v80";
    cold.temperature_c = 25;
    Corner hot;
    hot.name          = "tt_999C_1v80";
    hot.temperature_c = 999;
    return {cold, hot};
}

const std::string clean_log = "Circuit: * KELD temperature probe\n"
                              "KELD probe corner=tt_025C_1v80 temp=25\n"
                              "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                              "KELD probe corner=tt_999C_1v80 temp=999\n"
                              "Doing analysis at TEMP = 999.000000 and TNOM = 27.000000\n"
                              "KELD probe end\n";

TEST(TemperatureProbe, CleanLogPasses) { EXPECT_NO_THROW(read_temperature_probe_log(clean_log, two_corners())); }

// An error is charged to the corner whose section holds it, in either order
TEST(TemperatureProbe, RefusedCornerIsNamed) {
    std::string log = clean_log;
    log.insert(log.find("KELD probe end"), "Fatal error: detected during BSIM4v5.5.0 parameter checking for\n"
                                           "    model xp:phighvt_model.40 of device instance m.xp\n");
    const std::string hot = error_of([&] { read_temperature_probe_log(log, two_corners()); });
    EXPECT_NE(hot.find("corner tt_999C_1v80: the kit's device models refuse its temperature of 999 C"),
              std::string::npos)
        << hot;
    EXPECT_NE(hot.find("parameter checking for model xp:phighvt_model.40 of device instance m.xp)"),
              std::string::npos)
        << hot;

    std::string first = clean_log;
    first.insert(first.find("KELD probe corner=tt_999C"), "op simulation(s) aborted\n");
    const std::string cold = error_of([&] { read_temperature_probe_log(first, two_corners()); });
    EXPECT_NE(cold.find("corner tt_025C_1v80:"), std::string::npos) << cold;
}

TEST(TemperatureProbe, MissingOrGarbledLogFails) {
    EXPECT_NE(run_error_of([] { read_temperature_probe_log("", two_corners()); }).find("holds 0 of 2 corners"),
              std::string::npos);
    std::string cut = clean_log;
    cut.erase(cut.find("KELD probe end"));
    EXPECT_NE(run_error_of([&] { read_temperature_probe_log(cut, two_corners()); }).find("no end line"),
              std::string::npos);
    std::string swapped = clean_log;
    swapped.replace(swapped.find("corner=tt_025C_1v80"), 19, "corner=tt_999C_1v80");
    EXPECT_NE(run_error_of([&] { read_temperature_probe_log(swapped, two_corners()); }).find("not the corner planned"),
              std::string::npos);
}

// One device of each model at its own size, and one section a corner
TEST(TemperatureProbe, DeckHoldsEachModelAndCorner) {
    const std::map<std::string, Subckt> cells = {{clkinv, read_subckt(kit_paths().spice, clkinv)}};
    const std::string deck = temperature_probe_deck("/models.lib", cells, two_corners());
    EXPECT_EQ(deck.rfind("* KELD temperature probe\n", 0), 0u);
    EXPECT_NE(deck.find("XPROBE1 d1 mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"), std::string::npos)
        << deck;
    EXPECT_NE(deck.find("XPROBE2 d2 mid 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u"), std::string::npos) << deck;
    EXPECT_EQ(deck.find("XPROBE3"), std::string::npos) << deck;
    EXPECT_NE(deck.find("option temp=999\nop\n"), std::string::npos) << deck;
}

// Every size of a model is probed, not only its first: a2bb2o_2 lists a PMOS
// of 1 um before its PMOS of 0.64 um, and operating points of one device each
// in ngspice, from 300 C to 999 C, found BSIM4's check refusing the 0.64 um
// PMOS from 440 C and the 1 um PMOS only from 600 C (at the temperatures
// 300, 350, 400, 420, 440, 460, 480, 500, 550, 600, 700, 800 and 999 C)
TEST(TemperatureProbe, DeckHoldsEachSizeOfAModel) {
    const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_2";
    const std::map<std::string, Subckt> cells = {{a2bb2o, read_subckt(kit_paths().spice, a2bb2o)}};
    const std::string deck = temperature_probe_deck("/models.lib", cells, two_corners());
    EXPECT_NE(deck.find("sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"), std::string::npos) << deck;
    EXPECT_NE(deck.find("sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u"), std::string::npos) << deck;
    EXPECT_NE(deck.find("sky130_fd_pr__nfet_01v8 w=420000u l=150000u"), std::string::npos) << deck;
    EXPECT_NE(deck.find("sky130_fd_pr__nfet_01v8 w=650000u l=150000u"), std::string::npos) << deck;
    EXPECT_EQ(deck.find("XPROBE5"), std::string::npos) << deck;
}

// The probe in ngspice: a2bb2o_2 at 400 C passes and at 500 C is refused,
// with the corner named
TEST(TemperatureProbeRealNgspice, SecondSizeRefusesTheHotCorner) {
    const std::string a2bb2o = "sky130_fd_sc_hd__a2bb2o_2";
    const std::map<std::string, Subckt> cells = {{a2bb2o, read_subckt(kit_paths().spice, a2bb2o)}};
    std::vector<Corner> corners = two_corners();
    corners[1].name          = "tt_400C_1v80";
    corners[1].temperature_c = 400;
    EXPECT_NO_THROW(check_corner_temperatures(kit_paths(), cells, corners, "ngspice"));
    corners[1].name          = "tt_500C_1v80";
    corners[1].temperature_c = 500;
    const std::string message = error_of([&] { check_corner_temperatures(kit_paths(), cells, corners, "ngspice"); });
    EXPECT_NE(message.find("corner tt_500C_1v80: the kit's device models refuse its temperature of 500 C"),
              std::string::npos)
        << message;
}

}  // namespace
