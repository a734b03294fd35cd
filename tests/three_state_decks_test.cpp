// ---------------------------------------------------------------------------
// three_state_decks_test.cpp  Start rules of the enable and disable kinds
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "base/errors.h"
#include "base/files.h"
#include "sim/deck_kinds.h"
#include "sim/three_state_decks.h"
#include "stress/logic_function.h"
#include "test_support.h"

namespace {

using namespace keld;

// ---------------------------------------------------------------------------
// A buffer whose Z follows A while TE_B is low
// ---------------------------------------------------------------------------

const LibHeader header = deck_test_header();

LibCell buffer() {
    LibCell cell;
    cell.name = "sky130_fd_sc_hd__ebufn_2";
    Pin data;
    data.name      = "A";
    data.direction = "input";
    Pin enable;
    enable.name      = "TE_B";
    enable.direction = "input";
    Pin output;
    output.name            = "Z";
    output.direction       = "output";
    output.function        = "(A)";
    output.three_state     = "(TE_B)";
    output.max_capacitance = 0.128191;
    cell.pins = {data, enable, output};
    return cell;
}

const LibCell kit_cell = buffer();

Subckt ports() {
    Subckt subckt;
    subckt.name  = "sky130_fd_sc_hd__ebufn_2";
    subckt.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    return subckt;
}

const Subckt subckt = ports();

DeckSettings settings() {
    DeckSettings result;
    result.vdd          = 1.8;
    result.step_divisor = 20;
    result.header       = &header;
    result.slew_span    = 0.6;
    result.run_dir      = scratch_folder("three_state_decks/run");
    for (const auto& entry : deck_kinds())
        result.templates[entry.kind] = read_file_bytes(std::string(KELD_SOURCE_DIR) + "/" + entry.template_file);
    return result;
}

// Side state 0 holds A = 0 (drives 0), state 1 A = 1 (drives 1); one point each
DeckPlan plan(DeckKind kind, TimingSense sense) {
    DeckPlan deck;
    deck.kind            = kind;
    deck.cell            = {"sky130_fd_sc_hd__ebufn_2", 25.0, "/tmp/ebufn_2.sp", &subckt, &kit_cell};
    deck.related_pin     = "TE_B";
    deck.output          = "Z";
    deck.timing_sense    = sense;
    deck.side_states     = {PinState{{"A", 0}}, PinState{{"A", 1}}};
    deck.driven_levels   = {0, 1};
    deck.largest_load_pf = 0.128191;
    deck.points          = {{0, 0.01, 0.0032537, true}, {1, 0.01, 0.0032537, true}};
    return deck;
}

const DeckPlan enable  = plan(DeckKind::three_state_enable, TimingSense::negative_unate);
const DeckPlan disable = plan(DeckKind::three_state_disable, TimingSense::positive_unate);

// Lines as ngspice printed them for ebufn_2 at 25 C
std::vector<std::string> enable_lines() {
    const std::string read = " step_s=1.16768E-12 runs=2 time_points=537 pwl_values=44 ramp_s=1.66667E-11 high_v=1.8";
    return {
        "KELD arc=TE_B-Z point=0 state=0 slew_s=1E-11 load_f=3.2537E-15 edge=fall delay_s=6.3717E-11 "
        "transition_s=2.33017E-11 start_v=1.8 hold_v=0 hold_level_v=1.8 settle_v=0.000211927" + read + " side_A=0",
        "KELD arc=TE_B-Z point=1 state=1 slew_s=1E-11 load_f=3.2537E-15 edge=rise delay_s=5.81279E-11 "
        "transition_s=5.36097E-11 start_v=0 hold_v=0 hold_level_v=0 settle_v=1.79981" + read + " side_A=1.8",
    };
}

std::vector<std::string> disable_lines() {
    const std::string read = " step_s=6.56713E-13 runs=1 time_points=288 pwl_values=44 ramp_s=1.66667E-11 high_v=1.8";
    return {
        "KELD arc=TE_B-Z point=0 state=0 slew_s=1E-11 load_f=3.2537E-15 edge=rise delay_s=3.03965E-11 "
        "driven_v=0.24998 target_v=0.42998 end_v=1.47092 pull_v=1.8" + read + " side_A=0",
        "KELD arc=TE_B-Z point=1 state=1 slew_s=1E-11 load_f=3.2537E-15 edge=fall delay_s=2.40197E-11 "
        "driven_v=1.02747 target_v=0.847467 end_v=0.149182 pull_v=0" + read + " side_A=1.8",
    };
}

std::vector<std::string> with(std::vector<std::string> lines, std::size_t line, const std::string& key,
                              const std::string& value) {
    auto& text = lines[line];
    const std::size_t start = text.find(" " + key + "=") + key.size() + 2;
    const std::size_t end   = text.find(' ', start);
    text.replace(start, end == std::string::npos ? std::string::npos : end - start, value);
    return lines;
}

std::string enable_error(const std::vector<std::string>& lines) {
    return run_error_of([&] { read_enable_lines(settings(), enable, lines, "tt/ebufn_2/enable"); });
}

std::string disable_error(const std::vector<std::string>& lines) {
    return run_error_of([&] { read_disable_lines(settings(), disable, lines, "tt/ebufn_2/disable"); });
}

}  // namespace

// ---------------------------------------------------------------------------
// Arc sides
// ---------------------------------------------------------------------------

// TE_B's fall enables and its rise disables; A gives the driven level
TEST(ThreeStateArcs, SidesAndSenseFollowTheThreeStateExpression) {
    const ThreeStateArc on = three_state_arc("(A)", "(TE_B)", "TE_B", {"A", "TE_B"}, true);
    EXPECT_EQ(on.sense, TimingSense::negative_unate);
    ASSERT_EQ(on.sides.size(), 2u);
    EXPECT_EQ(on.sides[0].others.at("A"), 0);
    EXPECT_EQ(on.sides[0].driven_level, 0);
    EXPECT_EQ(on.sides[1].driven_level, 1);
    const ThreeStateArc off = three_state_arc("(A)", "(TE_B)", "TE_B", {"A", "TE_B"}, false);
    EXPECT_EQ(off.sense, TimingSense::positive_unate);

    // An active-high enable swaps both senses
    EXPECT_EQ(three_state_arc("(A)", "(!EN)", "EN", {"A", "EN"}, true).sense, TimingSense::positive_unate);
    EXPECT_EQ(three_state_arc("(A)", "(!EN)", "EN", {"A", "EN"}, false).sense, TimingSense::negative_unate);
    EXPECT_THROW(three_state_arc("(A)", "(TE_B)", "A", {"A", "TE_B"}, true), InputError);
    EXPECT_THROW(three_state_arc("(A)", "", "TE_B", {"A", "TE_B"}, true), InputError);
}

// ---------------------------------------------------------------------------
// Enable start
// ---------------------------------------------------------------------------

TEST(ThreeStateDecks, EnableLinesAreRead) {
    const auto measures = read_enable_lines(settings(), enable, enable_lines(), "d");
    ASSERT_EQ(measures.size(), 2u);
    EXPECT_FALSE(measures[0].rise);
    EXPECT_TRUE(measures[1].rise);
    EXPECT_NEAR(measures[1].value.delay_ns, 0.0581279, 1e-9);
    EXPECT_NEAR(measures[1].value.transition_ns, 0.0536097, 1e-9);
}

// Design review finding 14: a start whose hold was not released fails
TEST(ThreeStateDecks, EnableHoldNotReleasedFails) {
    EXPECT_NE(enable_error(with(enable_lines(), 1, "hold_v", "0.25"))
                  .find("point 1 (side A=1, slew 0.01 ns, load 0.0032537 pF): the hold was not released"),
              std::string::npos);
    EXPECT_NE(enable_error(with(enable_lines(), 0, "hold_level_v", "0")).find("the hold level read back is 0 V"),
              std::string::npos);
}

// Just past the settle limit of 1.8 mV on each side, as the combinational kind
TEST(ThreeStateDecks, EnableStartJustPastLimitFails) {
    EXPECT_NO_THROW(read_enable_lines(settings(), enable, with(enable_lines(), 1, "start_v", "0.00179"), "d"));
    EXPECT_NE(enable_error(with(enable_lines(), 1, "start_v", "0.00181"))
                  .find("output rise started at 0.00181 V, not within 0.1% of VDD of the other rail (0 V)"),
              std::string::npos);
    EXPECT_NE(enable_error(with(enable_lines(), 0, "start_v", "1.79819")).find("output fall started at 1.79819"),
              std::string::npos);
    EXPECT_NE(enable_error(with(enable_lines(), 1, "settle_v", "1.79819")).find("settled at 1.79819 V"),
              std::string::npos);
}

TEST(ThreeStateDecks, EnableEdgeFollowsTheDrivenLevel) {
    EXPECT_NE(enable_error(with(enable_lines(), 0, "edge", "rise")).find("holds output edge rise, not fall"),
              std::string::npos);
    EXPECT_NE(enable_error(with(enable_lines(), 1, "transition_s", "0")).find("transition 0 ns is not positive"),
              std::string::npos);
    auto short_list = enable_lines();
    short_list.pop_back();
    EXPECT_NE(enable_error(short_list).find("1 KELD lines, 2 planned"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Disable start
// ---------------------------------------------------------------------------

TEST(ThreeStateDecks, DisableLinesAreRead) {
    const auto measures = read_disable_lines(settings(), disable, disable_lines(), "d");
    ASSERT_EQ(measures.size(), 2u);
    EXPECT_TRUE(measures[0].rise);        // 0 to Z is cell_rise
    EXPECT_FALSE(measures[1].rise);       // 1 to Z is cell_fall
    EXPECT_NEAR(measures[1].value.delay_ns, 0.0240197, 1e-9);
    EXPECT_EQ(measures[1].value.transition_ns, 0.0);
}

// Design review finding 14: a threshold that is not the printed driven level
// moved by 10% of VDD fails, in either direction
TEST(ThreeStateDecks, DisableThresholdMustFollowThePrintedLevel) {
    EXPECT_NE(disable_error(with(disable_lines(), 1, "target_v", "0.8475")).find("the threshold 0.8475 V is not"),
              std::string::npos);
    EXPECT_NE(disable_error(with(disable_lines(), 1, "driven_v", "1.2")).find("the threshold 0.847467 V is not"),
              std::string::npos);
    EXPECT_NE(disable_error(with(disable_lines(), 0, "target_v", "0.06998")).find("point 0"), std::string::npos);
}

TEST(ThreeStateDecks, DisableLevelsOnTheirOwnSide) {
    EXPECT_NE(disable_error(with(with(disable_lines(), 1, "driven_v", "0.85"), 1, "target_v", "0.67"))
                  .find("the driven level 0.85 V is not on the high side of VDD/2"),
              std::string::npos);
    EXPECT_NE(disable_error(with(disable_lines(), 0, "pull_v", "0")).find("the pull rail read back is 0 V"),
              std::string::npos);
    EXPECT_NE(disable_error(with(disable_lines(), 1, "end_v", "0.85")).find("not 0.18 V away from its driven level"),
              std::string::npos);
    EXPECT_NE(disable_error(with(disable_lines(), 0, "edge", "fall")).find("holds output edge fall, not rise"),
              std::string::npos);
}
