// ---------------------------------------------------------------------------
// stress_test.cpp  Functions, switch-level evaluation and α
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "base/errors.h"
#include "base/files.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "stress/alpha.h"
#include "stress/logic_function.h"
#include "stress/stress_check.h"
#include "stress/switch_level.h"

using keld::InputError;
using keld::Logic;
using keld::PinState;

namespace {

// ---------------------------------------------------------------------------
// Made-up cells
// ---------------------------------------------------------------------------

const char* const pfet = "sky130_fd_pr__pfet_01v8_hvt";
const char* const nfet = "sky130_fd_pr__nfet_01v8";

// Rows of name, drain, gate, source and model
keld::Subckt make_netlist(const std::string& name, const std::vector<std::string>& ports,
                          const std::vector<std::vector<std::string>>& rows) {
    keld::Subckt netlist;
    netlist.name  = name;
    netlist.ports = ports;
    for (const auto& row : rows) {
        keld::Device device;
        device.name   = row[0];
        device.drain  = row[1];
        device.gate   = row[2];
        device.source = row[3];
        device.model  = row[4];
        device.bulk   = device.is_pfet() ? "VPB" : "VNB";
        device.params = "w=1e+06u l=150000u";
        netlist.devices.push_back(device);
    }
    return netlist;
}

keld::Pin make_pin(const std::string& name, const std::string& direction, const std::string& function = "",
                   const std::string& three_state = "") {
    keld::Pin pin;
    pin.name        = name;
    pin.direction   = direction;
    pin.function    = function;
    pin.three_state = three_state;
    return pin;
}

keld::LibCell make_cell(const std::string& name, const std::vector<keld::Pin>& pins) {
    keld::LibCell cell;
    cell.name = name;
    cell.pins = pins;
    return cell;
}

// NAND of A and B on net n, inverted onto X
keld::Subckt and_netlist() {
    return make_netlist("made_up_and2", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"},
                        {{"XPA", "n", "A", "VPWR", pfet},
                         {"XPB", "VPWR", "B", "n", pfet},
                         {"XNA", "n", "A", "m", nfet},
                         {"XNB", "m", "B", "VGND", nfet},
                         {"XPX", "X", "n", "VPWR", pfet},
                         {"XNX", "X", "n", "VGND", nfet}});
}

keld::LibCell and_cell(const std::string& function) {
    return make_cell("made_up_and2",
                     {make_pin("A", "input"), make_pin("B", "input"), make_pin("X", "output", function)});
}

// Inverter from A to Y, floating while TE_B is high
std::vector<std::vector<std::string>> three_state_rows() {
    return {{"XPE", "te", "TE_B", "VPWR", pfet},
            {"XNE", "te", "TE_B", "VGND", nfet},
            {"XP1", "p", "A", "VPWR", pfet},
            {"XP2", "Y", "TE_B", "p", pfet},
            {"XN2", "Y", "te", "q", nfet},
            {"XN1", "q", "A", "VGND", nfet}};
}

const std::vector<std::string> three_state_ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Y"};

keld::LibCell three_state_cell(const std::string& three_state) {
    return make_cell("made_up_einv", {make_pin("A", "input"), make_pin("TE_B", "input"),
                                      make_pin("Y", "output", "(!A)", three_state)});
}

int evaluate(const std::string& text, const PinState& state) { return keld::LogicFunction(text).evaluate(state); }

std::string case_path(const std::string& name) { return std::string(KELD_SOURCE_DIR) + "/tests/cases/stress/" + name; }

std::string thrown_message(const std::function<void()>& action) {
    try {
        action();
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

// ---------------------------------------------------------------------------
// Function strings
// ---------------------------------------------------------------------------

TEST(StressFunction, KitStringsMatchTheirTruthTables) {
    for (const auto& state : keld::enumerate_states({"A", "B", "C", "D"})) {
        const int a = state.at("A"), b = state.at("B"), c = state.at("C"), d = state.at("D");
        EXPECT_EQ(evaluate("(!A)", state), 1 - a);
        EXPECT_EQ(evaluate("(!A&!B&!C&!D)", state), (a | b | c | d) ? 0 : 1);
    }
    for (const auto& state : keld::enumerate_states({"A1_N", "A2_N", "B1", "B2"})) {
        const int expected = (state.at("B1") & state.at("B2")) | ((1 - state.at("A1_N")) & (1 - state.at("A2_N")));
        EXPECT_EQ(evaluate("(B1&B2) | (!A1_N&!A2_N)", state), expected);
    }
    for (const auto& state : keld::enumerate_states({"A0", "A1", "S"})) {
        const int expected = 1 - (state.at("S") ? state.at("A1") : state.at("A0"));
        EXPECT_EQ(evaluate("(!A0&!S) | (!A1&S)", state), expected);
    }
}

TEST(StressFunction, OperatorsAndPrecedence) {
    const PinState a_only = {{"A", 1}, {"B", 0}, {"C", 0}};

    EXPECT_EQ(evaluate("A'", a_only), 0);
    EXPECT_EQ(evaluate("(A&B)'", a_only), 1);
    EXPECT_EQ(evaluate("!A'", a_only), 1);
    EXPECT_EQ(evaluate("A*B+C", a_only), 0);
    EXPECT_EQ(evaluate("A+B*C", a_only), 1);
    EXPECT_EQ(evaluate("A|B&C", a_only), 1);
    EXPECT_EQ(evaluate("A^B&C", a_only), 0);
    EXPECT_EQ(evaluate("A^(B&C)", a_only), 1);
    EXPECT_EQ(evaluate("A^B^C", a_only), 1);
    EXPECT_EQ(evaluate("1", {}), 1);
    EXPECT_EQ(evaluate("!0", {}), 1);
    EXPECT_EQ(evaluate("A & 0", a_only), 0);
}

TEST(StressFunction, ListsPinsOnce) {
    const keld::LogicFunction function("(!A0&!S) | (!A1&S)");
    EXPECT_EQ(function.pins(), (std::vector<std::string>{"A0", "A1", "S"}));
}

TEST(StressFunction, GarbledExpressionsFail) {
    for (const std::string text : {"(!A&", "A B", "(A", "A)", "", "A&&B", "2", "A#B", "(A B)", "1A"}) {
        const std::string message = thrown_message([&] { keld::LogicFunction function(text); });
        EXPECT_NE(message.find("\"" + text + "\""), std::string::npos) << "text " << text << ": " << message;
    }
}

TEST(StressFunction, PinWithoutValueFails) {
    EXPECT_THROW(evaluate("(A&B)", {{"A", 1}}), InputError);
}

TEST(StressFunction, EnumerationLimit) {
    std::vector<std::string> pins;
    for (int i = 0; i < 16; ++i) pins.push_back("P" + std::to_string(i));
    EXPECT_EQ(keld::enumerate_states(pins).size(), 65536u);

    pins.push_back("P16");
    EXPECT_THROW(keld::enumerate_states(pins), InputError);
}

// ---------------------------------------------------------------------------
// Arc sense and side states
// ---------------------------------------------------------------------------

TEST(StressArc, SenseFromFunction) {
    EXPECT_EQ(keld::sense_from_function("(!A)", "A", {"A"}), keld::TimingSense::negative_unate);

    for (const std::string pin : {"A", "B", "C", "D"})
        EXPECT_EQ(keld::sense_from_function("(!A&!B&!C&!D)", pin, {"A", "B", "C", "D"}), keld::TimingSense::negative_unate);

    const std::vector<std::string> a2bb2o = {"A1_N", "A2_N", "B1", "B2"};
    EXPECT_EQ(keld::sense_from_function("(B1&B2) | (!A1_N&!A2_N)", "A1_N", a2bb2o), keld::TimingSense::negative_unate);
    EXPECT_EQ(keld::sense_from_function("(B1&B2) | (!A1_N&!A2_N)", "B2", a2bb2o), keld::TimingSense::positive_unate);

    const std::vector<std::string> mux = {"A0", "A1", "S"};
    EXPECT_EQ(keld::sense_from_function("(!A0&!S) | (!A1&S)", "A0", mux), keld::TimingSense::negative_unate);
    EXPECT_EQ(keld::sense_from_function("(!A0&!S) | (!A1&S)", "S", mux), keld::TimingSense::non_unate);

    EXPECT_EQ(keld::sense_from_function("(A&!B) | (!A&B)", "A", {"A", "B"}), keld::TimingSense::non_unate);
    EXPECT_EQ(keld::sense_from_function("A^B", "B", {"A", "B"}), keld::TimingSense::non_unate);
    EXPECT_EQ(keld::sense_from_function("(A)", "A", {"A", "TE_B"}), keld::TimingSense::positive_unate);
}

TEST(StressArc, SenseNeedsDependenceAndKnownPins) {
    EXPECT_THROW(keld::sense_from_function("(A)", "TE_B", {"A", "TE_B"}), InputError);
    EXPECT_THROW(keld::sense_from_function("(A&B)", "A", {"A"}), InputError);
    EXPECT_THROW(keld::sense_from_function("(A)", "Q", {"A"}), InputError);
    EXPECT_THROW(keld::sense_from_function("(A)", "A", {"A", "A"}), InputError);
}

TEST(StressArc, Nor4SideStates) {
    const std::vector<std::string> inputs = {"A", "B", "C", "D"};
    const auto states = keld::side_states("(!A&!B&!C&!D)", "A", inputs, keld::TimingSense::negative_unate);
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0], (PinState{{"B", 0}, {"C", 0}, {"D", 0}}));

    EXPECT_THROW(keld::side_states("(!A&!B&!C&!D)", "A", inputs, keld::TimingSense::positive_unate), InputError);
}

TEST(StressArc, Mux2iSelectBothSenses) {
    const std::vector<std::string> inputs = {"A0", "A1", "S"};
    const std::string function = "(!A0&!S) | (!A1&S)";

    const auto positive = keld::side_states(function, "S", inputs, keld::TimingSense::positive_unate);
    ASSERT_EQ(positive.size(), 1u);
    EXPECT_EQ(positive[0], (PinState{{"A0", 1}, {"A1", 0}}));

    const auto negative = keld::side_states(function, "S", inputs, keld::TimingSense::negative_unate);
    ASSERT_EQ(negative.size(), 1u);
    EXPECT_EQ(negative[0], (PinState{{"A0", 0}, {"A1", 1}}));

    EXPECT_THROW(keld::side_states(function, "S", inputs, keld::TimingSense::non_unate), InputError);
}

TEST(StressArc, SideStatesOfOrCoverEveryZeroSide) {
    const auto states = keld::side_states("(A) | (B) | (C)", "B", {"A", "B", "C"}, keld::TimingSense::positive_unate);
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0], (PinState{{"A", 0}, {"C", 0}}));

    const auto xor_states = keld::side_states("A^B^C", "A", {"A", "B", "C"}, keld::TimingSense::positive_unate);
    ASSERT_EQ(xor_states.size(), 2u);
    EXPECT_EQ(xor_states[0], (PinState{{"B", 0}, {"C", 0}}));
    EXPECT_EQ(xor_states[1], (PinState{{"B", 1}, {"C", 1}}));
}

TEST(StressArc, ThreeStateLeavesOutFloatingStates) {
    const std::vector<std::string> inputs = {"A", "TE_B"};
    EXPECT_EQ(keld::side_states("(A)", "A", inputs, keld::TimingSense::positive_unate).size(), 2u);

    const auto driven = keld::side_states("(A)", "A", inputs, keld::TimingSense::positive_unate, "(TE_B)");
    ASSERT_EQ(driven.size(), 1u);
    EXPECT_EQ(driven[0], (PinState{{"TE_B", 0}}));
    EXPECT_EQ(keld::sense_from_function("(A)", "A", inputs, "(TE_B)"), keld::TimingSense::positive_unate);

    EXPECT_THROW(keld::side_states("(A)", "A", inputs, keld::TimingSense::positive_unate, "(EN)"), InputError);
    EXPECT_THROW(keld::sense_from_function("(A)", "A", inputs, "(TE_B|!TE_B)"), InputError);
}

// ---------------------------------------------------------------------------
// Switch-level evaluation
// ---------------------------------------------------------------------------

TEST(StressSwitch, EvaluatesMadeUpAnd) {
    const keld::SwitchNetwork network(and_netlist());

    const auto low_low = network.evaluate({{"A", 0}, {"B", 0}});
    EXPECT_EQ(low_low.at("n"), Logic::one);
    EXPECT_EQ(low_low.at("m"), Logic::floating);
    EXPECT_EQ(low_low.at("X"), Logic::zero);

    const auto high_low = network.evaluate({{"A", 1}, {"B", 0}});
    EXPECT_EQ(high_low.at("m"), Logic::one);
    EXPECT_EQ(high_low.at("X"), Logic::zero);

    const auto low_high = network.evaluate({{"A", 0}, {"B", 1}});
    EXPECT_EQ(low_high.at("m"), Logic::zero);
    EXPECT_EQ(low_high.at("X"), Logic::zero);

    const auto high_high = network.evaluate({{"A", 1}, {"B", 1}});
    EXPECT_EQ(high_high.at("n"), Logic::zero);
    EXPECT_EQ(high_high.at("m"), Logic::zero);
    EXPECT_EQ(high_high.at("X"), Logic::one);
}

TEST(StressSwitch, ContendedNetFails) {
    const auto netlist = make_netlist("made_up_fight", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"},
                                      {{"XP", "Y", "A", "VPWR", pfet}, {"XN", "Y", "B", "VGND", nfet}});

    EXPECT_EQ(keld::evaluate_switch_level(netlist, {{"A", 0}, {"B", 0}}).at("Y"), Logic::one);
    EXPECT_EQ(keld::evaluate_switch_level(netlist, {{"A", 1}, {"B", 1}}).at("Y"), Logic::zero);
    EXPECT_EQ(keld::evaluate_switch_level(netlist, {{"A", 1}, {"B", 0}}).at("Y"), Logic::floating);

    const std::string message = thrown_message([&] { keld::evaluate_switch_level(netlist, {{"A", 0}, {"B", 1}}); });
    EXPECT_NE(message.find("made_up_fight"), std::string::npos) << message;
    EXPECT_NE(message.find("Y"), std::string::npos) << message;
    EXPECT_NE(message.find("A=0 B=1"), std::string::npos) << message;
}

TEST(StressSwitch, FloatingGateJoinsNothing) {
    const auto netlist = make_netlist("made_up_open", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"},
                                      {{"XP", "Y", "loose", "VPWR", pfet}, {"XN", "Y", "A", "VGND", nfet}});

    const auto values = keld::evaluate_switch_level(netlist, {{"A", 0}});
    EXPECT_EQ(values.at("loose"), Logic::floating);
    EXPECT_EQ(values.at("Y"), Logic::floating);
    EXPECT_EQ(keld::evaluate_switch_level(netlist, {{"A", 1}}).at("Y"), Logic::zero);
}

TEST(StressSwitch, PassLimit) {
    const auto chain = make_netlist("made_up_chain", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"},
                                    {{"XP1", "n1", "A", "VPWR", pfet},
                                     {"XN1", "n1", "A", "VGND", nfet},
                                     {"XP2", "n2", "n1", "VPWR", pfet},
                                     {"XN2", "n2", "n1", "VGND", nfet},
                                     {"XP3", "Y", "n2", "VPWR", pfet},
                                     {"XN3", "Y", "n2", "VGND", nfet}});
    const keld::SwitchNetwork network(chain);

    // Three stages settle in three changing passes
    EXPECT_EQ(network.evaluate({{"A", 1}}, 3).at("Y"), Logic::zero);
    EXPECT_THROW(network.evaluate({{"A", 1}}, 2), InputError);
    EXPECT_EQ(network.evaluate({{"A", 0}}).at("Y"), Logic::one);
}

TEST(StressSwitch, BadInputsFail) {
    const keld::SwitchNetwork network(and_netlist());
    EXPECT_THROW(network.evaluate({{"A", 0}, {"Q", 1}}), InputError);
    EXPECT_THROW(network.evaluate({{"A", 2}, {"B", 0}}), InputError);
    EXPECT_THROW(network.evaluate({{"VPWR", 0}}), InputError);

    const auto odd = make_netlist("made_up_odd", {"A", "VGND", "VPWR", "Y"}, {{"XR", "Y", "A", "VPWR", "resistor"}});
    EXPECT_THROW(keld::SwitchNetwork network_of_odd(odd), InputError);
}

// ---------------------------------------------------------------------------
// Agreement with the function
// ---------------------------------------------------------------------------

TEST(StressAgreement, MatchingCellsPass) {
    EXPECT_NO_THROW(keld::check_agreement(and_netlist(), and_cell("(A&B)")));

    const auto einv = make_netlist("made_up_einv", three_state_ports, three_state_rows());
    EXPECT_NO_THROW(keld::check_agreement(einv, three_state_cell("(TE_B)")));
}

TEST(StressAgreement, WrongFunctionFails) {
    const std::string message = thrown_message([] { keld::check_agreement(and_netlist(), and_cell("(A|B)")); });
    EXPECT_NE(message.find("made_up_and2"), std::string::npos) << message;
    EXPECT_NE(message.find("output X"), std::string::npos) << message;
    EXPECT_NE(message.find("A=0 B=1"), std::string::npos) << message;
}

TEST(StressAgreement, ThreeStateMustFloatExactlyWhereTrue) {
    const auto einv = make_netlist("made_up_einv", three_state_ports, three_state_rows());

    const std::string driven = thrown_message([&] { keld::check_agreement(einv, three_state_cell("(!TE_B)")); });
    EXPECT_NE(driven.find("output Y"), std::string::npos) << driven;
    EXPECT_NE(driven.find("TE_B=0"), std::string::npos) << driven;

    const auto einv_cell_without_three_state =
        make_cell("made_up_einv", {make_pin("A", "input"), make_pin("TE_B", "input"), make_pin("Y", "output", "(!A)")});
    const std::string floating = thrown_message([&] { keld::check_agreement(einv, einv_cell_without_three_state); });
    EXPECT_NE(floating.find("floating"), std::string::npos) << floating;
    EXPECT_NE(floating.find("TE_B=1"), std::string::npos) << floating;
}

TEST(StressAgreement, PinsAndPortsMustMatch) {
    auto extra_pin = and_cell("(A&B)");
    extra_pin.pins.insert(extra_pin.pins.begin(), make_pin("C", "input"));
    EXPECT_THROW(keld::check_agreement(and_netlist(), extra_pin), InputError);

    auto missing_pin = and_cell("(A)");
    missing_pin.pins.erase(missing_pin.pins.begin() + 1);
    EXPECT_THROW(keld::check_agreement(and_netlist(), missing_pin), InputError);

    EXPECT_THROW(keld::check_agreement(and_netlist(), and_cell("")), InputError);
    EXPECT_THROW(keld::check_agreement(and_netlist(), and_cell("(A&C)")), InputError);
    EXPECT_THROW(keld::check_agreement(and_netlist(), and_cell("(A&")), InputError);

    auto renamed = and_cell("(A&B)");
    renamed.name = "made_up_or2";
    EXPECT_THROW(keld::check_agreement(and_netlist(), renamed), InputError);
}

// ---------------------------------------------------------------------------
// Stress probability
// ---------------------------------------------------------------------------

TEST(StressAlpha, UnequalProbabilitiesOnMadeUpAnd) {
    // XPA conducts while A is 0, so its α is 1 - DP(A) = 0.75, and XPB gives
    // 1 - 0.75 = 0.25 in the same way. XPX has its gate on the NAND net n, which
    // is 0 only when A and B are both 1, so its α is 0.25 · 0.75 = 0.1875.
    // These are dyadic fractions, so the enumeration must give them exactly.
    const auto alpha = keld::pmos_alpha(and_netlist(), and_cell("(A&B)"), {{"A", 0.25}, {"B", 0.75}});
    ASSERT_EQ(alpha.size(), 3u);
    EXPECT_EQ(alpha.at("XPA"), 0.75);
    EXPECT_EQ(alpha.at("XPB"), 0.25);
    EXPECT_EQ(alpha.at("XPX"), 0.1875);

    const auto swapped = keld::pmos_alpha(and_netlist(), and_cell("(A&B)"), {{"A", 0.75}, {"B", 0.25}});
    EXPECT_EQ(swapped.at("XPA"), 0.25);
    EXPECT_EQ(swapped.at("XPB"), 0.75);
    EXPECT_EQ(swapped.at("XPX"), 0.1875);
}

TEST(StressAlpha, ProbabilityLimits) {
    const auto at_edges = keld::pmos_alpha(and_netlist(), and_cell("(A&B)"), {{"A", 0.0}, {"B", 1.0}});
    EXPECT_EQ(at_edges.at("XPA"), 1.0);
    EXPECT_EQ(at_edges.at("XPB"), 0.0);
    EXPECT_EQ(at_edges.at("XPX"), 0.0);

    const double above_one = std::nextafter(1.0, 2.0);
    const double below_zero = std::nextafter(0.0, -1.0);
    EXPECT_THROW(keld::pmos_alpha(and_netlist(), and_cell("(A&B)"), {{"A", 0.5}, {"B", above_one}}), InputError);
    EXPECT_THROW(keld::pmos_alpha(and_netlist(), and_cell("(A&B)"), {{"A", below_zero}, {"B", 0.5}}), InputError);
    EXPECT_THROW(keld::pmos_alpha(and_netlist(), and_cell("(A&B)"),
                                  {{"A", std::numeric_limits<double>::quiet_NaN()}, {"B", 0.5}}),
                 InputError);
    EXPECT_THROW(keld::pmos_alpha(and_netlist(), and_cell("(A&B)"), {{"A", 0.5}}), InputError);
    EXPECT_THROW(keld::pmos_alpha(and_netlist(), and_cell("(A&B)"), {{"A", 0.5}, {"B", 0.5}, {"C", 0.5}}),
                 InputError);
}

TEST(StressAlpha, FloatingPmosGateFails) {
    // The spare PMOS hangs off Y, which floats while TE_B is high. Y itself
    // still agrees with the cell, so only the α enumeration can object.
    auto rows = three_state_rows();
    rows.push_back({"XSPARE", "spare", "Y", "VPWR", pfet});
    const auto einv = make_netlist("made_up_einv", three_state_ports, rows);
    const auto cell = three_state_cell("(TE_B)");

    EXPECT_NO_THROW(keld::check_agreement(einv, cell));
    const std::string message = thrown_message([&] { keld::pmos_alpha(einv, cell, {{"A", 0.5}, {"TE_B", 0.5}}); });
    EXPECT_NE(message.find("XSPARE"), std::string::npos) << message;
    EXPECT_NE(message.find("TE_B=1"), std::string::npos) << message;
}

TEST(StressAlpha, DisagreeingNetlistGivesNoAlpha) {
    EXPECT_THROW(keld::pmos_alpha(and_netlist(), and_cell("(!A&!B)"), {{"A", 0.5}, {"B", 0.5}}), InputError);
}

TEST(StressAlpha, WritesCsvInNetlistOrder) {
    const auto folder = std::filesystem::temp_directory_path() / "keld_stress_test";
    std::filesystem::remove_all(folder);
    const std::string path = (folder / "stress" / "made_up_and2.csv").string();

    const auto netlist = and_netlist();
    keld::write_alpha_csv(path, netlist, keld::pmos_alpha(netlist, and_cell("(A&B)"), {{"A", 0.25}, {"B", 0.75}}));
    EXPECT_EQ(keld::read_file_bytes(path), "instance,gate,alpha\nXPA,A,0.75\nXPB,B,0.25\nXPX,n,0.1875\n");
    EXPECT_FALSE(std::filesystem::exists(path + ".tmp"));

    EXPECT_THROW(keld::write_alpha_csv(path, netlist, {{"XPA", 0.75}}), InputError);
    std::filesystem::remove_all(folder);
}

// ---------------------------------------------------------------------------
// Kit netlists and the stress check
// ---------------------------------------------------------------------------

TEST(StressKit, ReleaseCellsAgreeWithTheirFunctions) {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set, so the kit cannot be read";
    const auto kit = keld::kit_paths();

    const std::vector<std::string> cells = {"sky130_fd_sc_hd__a2bb2o_2", "sky130_fd_sc_hd__mux2i_1",
                                            "sky130_fd_sc_hd__fa_1",     "sky130_fd_sc_hd__nor4_4",
                                            "sky130_fd_sc_hd__ebufn_2",  "sky130_fd_sc_hd__clkinv_8"};
    const auto library = keld::read_liberty(kit.liberty_tt, cells);
    for (const auto& name : cells) {
        const auto netlist = keld::read_subckt(kit.spice, name);
        EXPECT_NO_THROW(keld::check_agreement(netlist, library.cells.at(name))) << name;
    }
}

TEST(StressKit, Ebufn2FloatsExactlyWhileTeBIsHigh) {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set, so the kit cannot be read";
    const auto kit = keld::kit_paths();

    const std::string name    = "sky130_fd_sc_hd__ebufn_2";
    const auto        netlist = keld::read_subckt(kit.spice, name);
    const auto        library = keld::read_liberty(kit.liberty_tt, {name});
    const auto&       cell    = library.cells.at(name);
    const keld::SwitchNetwork network(netlist);

    // Z and the inner nets per state
    struct Row {
        int   a;
        int   te_b;
        Logic z;
        Logic inverted_a;
        Logic inverted_te_b;
    };
    const std::vector<Row> table = {
        {0, 0, Logic::zero,     Logic::one,  Logic::one},
        {1, 0, Logic::one,      Logic::zero, Logic::one},
        {0, 1, Logic::floating, Logic::one,  Logic::zero},
        {1, 1, Logic::floating, Logic::zero, Logic::zero},
    };
    for (const auto& row : table) {
        const PinState    state  = {{"A", row.a}, {"TE_B", row.te_b}};
        const auto        values = network.evaluate(state);
        const std::string label  = keld::format_state(state);
        EXPECT_EQ(values.at("Z"), row.z) << label;
        EXPECT_EQ(values.at("a_27_47#"), row.inverted_a) << label;
        EXPECT_EQ(values.at("a_214_47#"), row.inverted_te_b) << label;
    }

    const auto z =
        std::find_if(cell.pins.begin(), cell.pins.end(), [](const keld::Pin& pin) { return pin.name == "Z"; });
    ASSERT_NE(z, cell.pins.end());
    EXPECT_EQ(z->function, "(A)");
    EXPECT_EQ(z->three_state, "(TE_B)");
    EXPECT_NO_THROW(keld::check_agreement(netlist, cell));
}

TEST(StressKit, Ebufn2AgainstInvertedThreeStateFails) {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set, so the kit cannot be read";
    const auto kit = keld::kit_paths();

    const std::string name    = "sky130_fd_sc_hd__ebufn_2";
    const auto        netlist = keld::read_subckt(kit.spice, name);
    auto              cell    = keld::read_liberty(kit.liberty_tt, {name}).cells.at(name);
    for (auto& pin : cell.pins)
        if (pin.name == "Z") pin.three_state = "(!TE_B)";

    // The first state, A=0 TE_B=0, drives Z where "(!TE_B)" says it floats
    const std::string message = thrown_message([&] { keld::check_agreement(netlist, cell); });
    EXPECT_NE(message.find("output Z is 0 in state A=0 TE_B=0"), std::string::npos) << message;
    EXPECT_NE(message.find("three_state \"(!TE_B)\" says it floats"), std::string::npos) << message;
    EXPECT_THROW(keld::pmos_alpha(netlist, cell, {{"A", 0.5}, {"TE_B", 0.5}}), InputError);
}

TEST(StressCheck, KitCasesPass) {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set, so the kit cannot be read";

    std::ostringstream out;
    const int status = keld::run_check_stress({case_path("clkinv_8.toml"), case_path("nor4_4.toml"),
                                               case_path("a2bb2o_2.toml"), case_path("mux2i_1.toml"),
                                               case_path("fa_1.toml"), case_path("ebufn_2.toml")},
                                              out);
    EXPECT_EQ(status, 0) << out.str();

    // PMOS: 12 in clkinv_8, 16 in nor4_4, 7 in a2bb2o_2, 5 in mux2i_1 and
    // 14 in fa_1, two cases each, and 6 in ebufn_2, five cases
    const std::string report = out.str();
    std::size_t passes = 0;
    for (std::size_t at = report.find("limit exact  pass"); at != std::string::npos;
         at = report.find("limit exact  pass", at + 1))
        ++passes;
    EXPECT_EQ(passes, 138u) << report;
    EXPECT_NE(report.find("sky130_fd_sc_hd__nor4_4 mixed X7  expected 0.875  computed 0.875"), std::string::npos)
        << report;

    // An internal node of a multi-stage cell: X19's gate is !COUT
    EXPECT_NE(report.find("sky130_fd_sc_hd__fa_1 mixed X19  expected 0.2265625  computed 0.2265625"),
              std::string::npos)
        << report;

    // A three-state cell: X4's gate is !A, so α = DP(A), exact at 0.1
    EXPECT_NE(report.find("sky130_fd_sc_hd__ebufn_2 a_dp10 X4  expected 0.1  computed 0.1  limit exact  pass"),
              std::string::npos)
        << report;
}

TEST(StressCheck, WrongAlphaFails) {
    std::ostringstream out;
    EXPECT_NE(keld::run_check_stress({case_path("bad/nor4_4_wrong_alpha.toml")}, out), 0);
    EXPECT_NE(out.str().find("mixed X7  expected 0.125  computed 0.875  limit exact  fail"), std::string::npos)
        << out.str();
}

TEST(StressCheck, SwappedAlphaOfThreeStateFails) {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set, so the kit cannot be read";

    std::ostringstream out;
    EXPECT_NE(keld::run_check_stress({case_path("bad/ebufn_2_inverted_alpha.toml")}, out), 0);
    const std::string report = out.str();
    EXPECT_NE(report.find("a_dp10 X3  expected 0.1  computed 0.9  limit exact  fail"), std::string::npos) << report;
    EXPECT_NE(report.find("a_dp10 X4  expected 0.9  computed 0.1  limit exact  fail"), std::string::npos) << report;
    EXPECT_NE(report.find("a_dp10 X8  expected 0.9  computed 0.1  limit exact  fail"), std::string::npos) << report;
    EXPECT_NE(report.find("stress: 6 items, 3 failed"), std::string::npos) << report;
}

TEST(StressCheck, MissingAndExtraInstancesFail) {
    std::ostringstream missing;
    EXPECT_NE(keld::run_check_stress({case_path("bad/clkinv_8_missing_instance.toml")}, missing), 0);
    EXPECT_NE(missing.str().find("X19  expected none"), std::string::npos) << missing.str();

    std::ostringstream extra;
    EXPECT_NE(keld::run_check_stress({case_path("bad/clkinv_8_extra_instance.toml")}, extra), 0);
    EXPECT_NE(extra.str().find("X1  expected 0.5  computed none"), std::string::npos) << extra.str();
}

TEST(StressCheck, GarbledAndMissingCaseFilesFail) {
    const std::string message = thrown_message([] { keld::read_stress_cases(case_path("bad/garbled.toml")); });
    EXPECT_NE(message.find("garbled.toml:9"), std::string::npos) << message;

    std::ostringstream garbled;
    EXPECT_NE(keld::run_check_stress({case_path("bad/garbled.toml")}, garbled), 0);

    std::ostringstream missing;
    EXPECT_NE(keld::run_check_stress({case_path("no_such_cell.toml")}, missing), 0);
    EXPECT_NE(missing.str().find("no_such_cell.toml"), std::string::npos) << missing.str();

    std::ostringstream none;
    EXPECT_NE(keld::run_check_stress({}, none), 0);
}

TEST(StressCheck, OneBadFileFailsTheRun) {
    std::ostringstream out;
    EXPECT_NE(keld::run_check_stress({case_path("clkinv_8.toml"), case_path("bad/garbled.toml")}, out), 0);
    EXPECT_NE(out.str().find("limit exact  pass"), std::string::npos) << out.str();
}
