// ---------------------------------------------------------------------------
// cell_decks_test.cpp  Value checks and time-point limits of cell decks
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "base/errors.h"
#include "base/files.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/netlist_writer.h"
#include "sim/cap_deck.h"
#include "sim/comb_deck.h"
#include "sim/deck_kinds.h"
#include "sim/measure.h"
#include "sim/runner.h"
#include "test_support.h"

namespace {

using namespace keld;

// ---------------------------------------------------------------------------
// An inverter arc with two points, as the planner gives it
// ---------------------------------------------------------------------------

const LibHeader header = deck_test_header();

LibCell inverter() {
    LibCell cell;
    cell.name = "sky130_fd_sc_hd__clkinv_8";
    Pin input;
    input.name      = "A";
    input.direction = "input";
    Pin output;
    output.name            = "Y";
    output.direction       = "output";
    output.max_capacitance = 1.38154;
    cell.pins = {input, output};
    return cell;
}

const LibCell kit_cell = inverter();

Subckt ports() {
    Subckt subckt;
    subckt.name  = "sky130_fd_sc_hd__clkinv_8";
    subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    return subckt;
}

const Subckt subckt = ports();

DeckSettings settings() {
    DeckSettings result;
    result.vdd          = 1.8;
    result.step_divisor = 20;
    result.header       = &header;
    result.slew_span    = 0.6;
    result.run_dir      = scratch_folder("cell_decks/run");
    result.templates[DeckKind::combinational] =
        read_file_bytes(std::string(KELD_SOURCE_DIR) + "/decks/comb_arc.sp");
    result.templates[DeckKind::pin_capacitance] =
        read_file_bytes(std::string(KELD_SOURCE_DIR) + "/decks/pin_cap.sp");
    return result;
}

DeckPlan inverter_deck(double pilot_load_pf = 0.0005) {
    DeckPlan deck;
    deck.cell            = {"sky130_fd_sc_hd__clkinv_8", 25.0, "/tmp/clkinv_8.sp", &subckt, &kit_cell};
    deck.related_pin     = "A";
    deck.output          = "Y";
    deck.timing_sense    = TimingSense::negative_unate;
    deck.side_states     = {PinState{}};
    deck.largest_load_pf = 1.38154;
    deck.points          = {{0, 0.01, pilot_load_pf, true}, {0, 0.1, pilot_load_pf, false}};
    return deck;
}

// Two lines a point, each edge from its own operating point: the input rise
// gives an output fall, then the reverse.
// The read-back fields follow the planned ramp (slew over 0.6) and VDD.
std::vector<std::string> good_lines() {
    const std::string read_0 = " runs=2 time_points=1425 pwl_values=44 ramp_s=1.66667e-11 high_v=1.8 before=0";
    const std::string read_1 = " runs=1 time_points=1819 pwl_values=44 ramp_s=1.66667e-10 high_v=1.8 before=0";
    return {
        "KELD arc=A-Y point=0 state=0 slew_s=1e-11 load_f=5e-16 edge=fall delay_s=1.10729e-11 "
        "transition_s=1.5e-11 start_v=1.8 settle_v=0 step_s=8e-13" + read_0,
        "KELD arc=A-Y point=0 state=0 slew_s=1e-11 load_f=5e-16 edge=rise delay_s=1.3e-11 "
        "transition_s=1.8e-11 start_v=0 settle_v=1.8 step_s=8e-13" + read_0,
        "KELD arc=A-Y point=1 state=0 slew_s=1e-10 load_f=5e-16 edge=fall delay_s=2.1e-11 "
        "transition_s=2.5e-11 start_v=1.8 settle_v=0 step_s=8e-13" + read_1,
        "KELD arc=A-Y point=1 state=0 slew_s=1e-10 load_f=5e-16 edge=rise delay_s=2.3e-11 "
        "transition_s=2.8e-11 start_v=0 settle_v=1.8 step_s=8e-13" + read_1,
    };
}

std::vector<std::string> with(std::size_t line, const std::string& key, const std::string& value) {
    auto lines = good_lines();
    auto& text = lines[line];
    const std::size_t start = text.find(" " + key + "=") + key.size() + 2;
    const std::size_t end   = text.find(' ', start);
    text.replace(start, end == std::string::npos ? std::string::npos : end - start, value);
    return lines;
}

std::string arc_error(const std::vector<std::string>& lines) {
    return run_error_of([&] { read_comb_lines(settings(), inverter_deck(), lines, "tt/inv/deck0"); });
}

}  // namespace

// ---------------------------------------------------------------------------
// Arc values
// ---------------------------------------------------------------------------

TEST(CellDecksArc, GoodLinesAreRead) {
    const auto measures = read_comb_lines(settings(), inverter_deck(), good_lines(), "tt/inv/deck0");
    ASSERT_EQ(measures.size(), 4u);
    EXPECT_FALSE(measures[0].rise);
    EXPECT_NEAR(measures[0].value.delay_ns, 0.0110729, 1e-12);
    EXPECT_TRUE(measures[3].rise);
    EXPECT_EQ(measures[3].point, 1u);
}

TEST(CellDecksArc, SettleJustPastLimitFails) {
    // 0.1% of 1.8 V is 1.8 mV, on either side of either rail
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(0, "settle_v", "0.00179"), "d"));
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(1, "settle_v", "1.79821"), "d"));
    const auto message = arc_error(with(0, "settle_v", "0.00181"));
    EXPECT_NE(message.find("deck tt/inv/deck0, point 0 (slew 0.01 ns, load 0.0005 pF): output fall settled at "
                           "0.00181 V, not within 0.1% of VDD of its rail (0 V)"),
              std::string::npos)
        << message;
    EXPECT_NE(arc_error(with(3, "settle_v", "1.79819")).find("point 1 (slew 0.1 ns"), std::string::npos);
    EXPECT_NE(arc_error(with(2, "settle_v", "-0.00181")).find("settled at -0.00181 V"), std::string::npos);
}

TEST(CellDecksArc, StartJustPastLimitFails) {
    // Each edge starts from its operating point on the other rail, within 1.8 mV
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(0, "start_v", "1.79821"), "d"));
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(1, "start_v", "0.00179"), "d"));
    const auto message = arc_error(with(1, "start_v", "0.00181"));
    EXPECT_NE(message.find("deck tt/inv/deck0, point 0 (slew 0.01 ns, load 0.0005 pF): output rise started at "
                           "0.00181 V, not within 0.1% of VDD of the other rail (0 V)"),
              std::string::npos)
        << message;
    EXPECT_NE(arc_error(with(2, "start_v", "1.79819")).find("point 1 (slew 0.1 ns"), std::string::npos);

    // A state that does not move the output starts and ends on one rail
    EXPECT_NE(arc_error(with(0, "start_v", "0")).find("output fall started at 0 V"), std::string::npos);
    EXPECT_NE(arc_error(with(3, "start_v", "")).find("start_v"), std::string::npos);
}

TEST(CellDecksArc, WaveformMustReadBackAsPlanned) {
    // The ramp within 1e-5 of the slew over 0.6, every PWL value there, the high level at VDD
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(0, "ramp_s", "1.66668e-11"), "d"));
    EXPECT_NE(arc_error(with(0, "ramp_s", "1.6667e-11")).find("point 0 (slew 0.01 ns, load 0.0005 pF): the input "
                                                             "ramp read back is 1.6667e-11 s, not 1.666666667e-11 s"),
              std::string::npos);
    EXPECT_NE(arc_error(with(2, "pwl_values", "10")).find("the input waveform read back holds 10 values, not 44"),
              std::string::npos);
    EXPECT_NE(arc_error(with(1, "high_v", "0")).find("the input waveform read back reaches 0 V, not 1.8 V"),
              std::string::npos);
    EXPECT_NE(arc_error(with(0, "load_f", "1e-15")).find("is not the planned point"), std::string::npos);
}

TEST(CellDecksArc, SideSourcesMustReadBack) {
    DeckPlan deck = inverter_deck();
    deck.side_states = {PinState{{"B", 1}}};
    auto lines = good_lines();
    for (auto& line : lines) line += " side_B=1.8 side_from_B=1.8";
    EXPECT_NO_THROW(read_comb_lines(settings(), deck, lines, "d"));
    lines[2].replace(lines[2].find("side_B=1.8"), 10, "side_B=0");
    const auto message = run_error_of([&] { read_comb_lines(settings(), deck, lines, "tt/inv/side"); });
    EXPECT_NE(message.find("point 1 (side B=1, slew 0.1 ns, load 0.0005 pF): side source B read back at 0 V, not "
                           "1.8 V"),
              std::string::npos)
        << message;
    lines[2].replace(lines[2].find("side_B=0"), 8, "side_B=1.8");
    lines.back().erase(lines.back().find(" side_B="));
    EXPECT_NE(run_error_of([&] { read_comb_lines(settings(), deck, lines, "d"); }).find("no key 'side_B'"),
              std::string::npos);
}

// A point that plans an edge of side input B first starts with B at the
// other level; a flat B, or an earlier edge that the deck did not run, fails
TEST(CellDecksArc, EarlierEdgeMustReadBackAsPlanned) {
    DeckPlan deck = inverter_deck();
    deck.side_states     = {PinState{{"B", 1}}};
    deck.points[1].before = "B";
    auto lines = good_lines();
    for (std::size_t i = 0; i < lines.size(); ++i) {
        lines[i] += i < 2 ? " side_B=1.8 side_from_B=1.8" : " side_B=1.8 side_from_B=0";
        if (i >= 2) lines[i].replace(lines[i].find("before=0"), 8, "before=2");
    }
    EXPECT_NO_THROW(read_comb_lines(settings(), deck, lines, "d"));

    auto flat = lines;
    flat[3].replace(flat[3].find("side_from_B=0"), 13, "side_from_B=1.8");
    const auto message = run_error_of([&] { read_comb_lines(settings(), deck, flat, "tt/inv/side"); });
    EXPECT_NE(message.find("point 1 (after an edge of B, side B=1, slew 0.1 ns, load 0.0005 pF): side source B "
                           "starts at 1.8 V, not 0 V"),
              std::string::npos)
        << message;

    auto skipped = lines;
    skipped[2].replace(skipped[2].find("before=2"), 8, "before=0");
    EXPECT_NE(run_error_of([&] { read_comb_lines(settings(), deck, skipped, "d"); }).find("ran earlier edge 0, not 2"),
              std::string::npos);

    deck.points[1].before = "Q";
    EXPECT_NE(run_error_of([&] { read_comb_lines(settings(), deck, lines, "d"); })
                  .find("the earlier edge of Q is on no input of the arc"),
              std::string::npos);
}

TEST(CellDecksArc, DelayBeforeInputMovesFails) {
    // The input at 0.01 ns slew crosses 50% 0.5 * 0.01 / 0.6 = 0.0083333 ns after it starts
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(0, "delay_s", "-8.33e-12"), "d"));
    const auto message = arc_error(with(0, "delay_s", "-8.34e-12"));
    EXPECT_NE(message.find("point 0 (slew 0.01 ns, load 0.0005 pF): output fall delay -0.00834 ns crosses "
                           "before the input began to move (-0.008333333333 ns)"),
              std::string::npos)
        << message;

    // The value of the issue's changed cache entry
    EXPECT_NE(arc_error(with(1, "delay_s", "-1.10729e-11")).find("delay -0.0110729 ns"), std::string::npos);

    // At point 1 the slew and so the earliest crossing are ten times point 0's
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(2, "delay_s", "-8.33e-11"), "d"));
    EXPECT_NE(arc_error(with(2, "delay_s", "-8.34e-11")).find("point 1"), std::string::npos);
}

TEST(CellDecksArc, TransitionMustBePositive) {
    EXPECT_NE(arc_error(with(1, "transition_s", "0")).find("output rise transition 0 ns is not positive"),
              std::string::npos);
    EXPECT_NO_THROW(read_comb_lines(settings(), inverter_deck(), with(1, "transition_s", "1e-15"), "d"));
}

TEST(CellDecksArc, LineNotThePlannedPointFails) {
    EXPECT_NE(arc_error(with(2, "point", "0")).find("KELD line 3 is for point 0"), std::string::npos);
    EXPECT_NE(arc_error(with(0, "load_f", "6e-16")).find("KELD line 1 (state 0, slew 0.01 ns, load 0.0006 pF) is "
                                                         "not the planned point"),
              std::string::npos);
    EXPECT_NE(arc_error(with(0, "state", "1")).find("is not the planned point"), std::string::npos);
    EXPECT_NE(arc_error(with(0, "edge", "rise")).find("holds output edge rise, not fall"), std::string::npos);
}

TEST(CellDecksArc, MissingOrGarbledLinesFail) {
    auto lines = good_lines();
    lines.pop_back();
    EXPECT_NE(arc_error(lines).find("deck tt/inv/deck0: 3 KELD lines, 4 planned"), std::string::npos);
    EXPECT_NE(arc_error(with(0, "delay_s", "fast")).find("'delay_s' holds 'fast'"), std::string::npos);
    EXPECT_NE(arc_error(with(0, "settle_v", "nan")).find("'settle_v' holds 'nan'"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Time points
// ---------------------------------------------------------------------------

TEST(CellDecksTimePoints, ZeroOrNegativeSlewOrLoadFails) {
    DeckPlan zero = inverter_deck();
    zero.points[1].slew_ns = 0.0;
    EXPECT_NE(run_error_of([&] { comb_deck_job(settings(), zero, "tt/inv/zero"); })
                  .find("deck tt/inv/zero, point 1 (slew 0 ns, load 0.0005 pF): the slew is not positive"),
              std::string::npos);
    DeckPlan negative = inverter_deck();
    negative.points[0].slew_ns = -0.01;
    EXPECT_NE(run_error_of([&] { comb_deck_job(settings(), negative, "tt/inv/negative"); }).find("slew -0.01 ns"),
              std::string::npos);
    DeckPlan no_load = inverter_deck(0.0);
    EXPECT_NE(run_error_of([&] { comb_deck_job(settings(), no_load, "tt/inv/no_load"); })
                  .find("the load is not positive"),
              std::string::npos);
}

// A pin capacitance plan: one point per side state, all at one slew and load
DeckPlan cap_plan(const std::vector<PinState>& states, double slew_ns) {
    DeckPlan deck;
    deck.kind        = DeckKind::pin_capacitance;
    deck.cell        = inverter_deck().cell;
    deck.related_pin = "A";
    deck.side_states = states;
    for (std::size_t k = 0; k < states.size(); ++k) deck.points.push_back({static_cast<int>(k), slew_ns, 0.0005, false});
    return deck;
}

TEST(CellDecksTimePoints, CapacitanceDeckPastLimitFails) {
    DeckPlan deck = cap_plan({PinState{}}, 0.1);
    EXPECT_NO_THROW(cap_deck_job(settings(), deck, "tt/inv/cap_A"));
    deck = cap_plan({PinState{}}, 0.0);
    const auto message = run_error_of([&] { cap_deck_job(settings(), deck, "tt/inv/cap_A"); });
    EXPECT_NE(message.find("deck tt/inv/cap_A, point 0 (pin A, slew 0 ns, load 0.0005 pF): the slew is not positive"),
              std::string::npos)
        << message;

    // A slow ramp at the step cap of 20 ps over 20: (0.1 + 2 * (1 + 2 * ramp)) ns over 1 ps, a million at 149.69 ns
    deck = cap_plan({PinState{}}, 149.6);
    EXPECT_NO_THROW(cap_deck_job(settings(), deck, "tt/inv/cap_A"));
    deck = cap_plan({PinState{}}, 149.8);
    EXPECT_NE(run_error_of([&] { cap_deck_job(settings(), deck, "tt/inv/cap_A"); }).find("its transient plans"),
              std::string::npos);
}

TEST(CellDecksCapacitance, SideSourcesMustReadBack) {
    const DeckPlan deck = cap_plan({PinState{{"B", 0}}, PinState{{"B", 1}}}, 0.1);
    std::vector<std::string> lines = {
        "KELD pin=A state=0 edge=rise charge_c=-3.2e-14 side_B=0",
        "KELD pin=A state=0 edge=fall charge_c=3.2e-14 side_B=0",
        "KELD pin=A state=1 edge=rise charge_c=-3.3e-14 side_B=1.8",
        "KELD pin=A state=1 edge=fall charge_c=3.3e-14 side_B=1.8",
    };
    const PinCapacitance read = largest_capacitance(read_cap_lines(settings(), deck, lines, "d"));
    EXPECT_NEAR(read.rise_pf, 3.3e-14 / 1.8 * 1e12, 1e-12);
    lines[3] = "KELD pin=A state=1 edge=fall charge_c=3.3e-14 side_B=0";
    const auto message = run_error_of([&] { read_cap_lines(settings(), deck, lines, "tt/inv/cap_A"); });
    EXPECT_NE(message.find("deck tt/inv/cap_A, point 1 (pin A, side B=1, slew 0.1 ns, load 0.0005 pF): side source B read back at 0 V, not "
                           "1.8 V"),
              std::string::npos)
        << message;
}

TEST(CellDecksJob, JobCarriesChecksAndLabels) {
    const DeckJob job = comb_deck_job(settings(), inverter_deck(), "tt/inv/deck0");
    ASSERT_EQ(job.point_labels.size(), 2u);
    EXPECT_EQ(job.point_labels[1], "slew 0.1 ns, load 0.0005 pF");
    EXPECT_EQ(job.planned_lines, 4u);
    ASSERT_TRUE(job.check_values);
    EXPECT_NO_THROW(job.check_values(good_lines()));
    EXPECT_THROW(job.check_values(with(0, "settle_v", "0.0091")), RunError);
}

TEST(CellDecksJob, DeckAimsUnderTheSettleLimit) {
    // 90% of 1.8 mV: a level of 1.79820 V, which the reader fails as printed,
    // makes the deck double its window
    const DeckJob job = comb_deck_job(settings(), inverter_deck(), "tt/inv/deck0");
    EXPECT_NE(job.text.find("if miss > 0.00162\n"), std::string::npos);
    EXPECT_EQ(job.text.find("0.0018"), std::string::npos);
    EXPECT_NE(arc_error(with(1, "settle_v", "1.7982")).find("settled at 1.7982 V"), std::string::npos);
}

// ---------------------------------------------------------------------------
// The arc deck's own guard, in ngspice with the kit's models
// ---------------------------------------------------------------------------

namespace {

// One kit cell with its fresh netlist in a scratch build folder, and a
// runner of one worker there
struct RealCell {
    KitPaths kit;
    KitLibrary library;
    Subckt netlist;
    BuildPaths build;
    std::string netlist_path;
    DeckSettings settings;
    RunnerOptions run;

    RealCell(const std::string& cell, const std::string& folder)
        : kit(kit_paths()),
          library(read_liberty(kit.liberty_tt, {cell})),
          netlist(read_subckt(kit.spice, cell)),
          build{scratch_folder(folder)} {
        std::filesystem::remove_all(build.root);
        netlist_path = build.netlist("tt_025C_1v80", cell);
        write_fresh_netlist(netlist_path, netlist, {"fresh netlist for the test " + folder});
        settings      = deck_settings(1.8, StepRule{20, 0.0}, library.header, kit, KELD_SOURCE_DIR, build);
        run.cache_dir = build.cache();
        run.run_dir   = build.run();
        run.model_lib = kit.model_lib;
        run.jobs      = 1;
        run.progress  = false;
    }

    DeckPlan deck(const std::string& related_pin, const std::string& output, const PinState& side) const {
        const LibCell& kit_cell = library.cells.begin()->second;
        DeckPlan arc;
        arc.cell            = {kit_cell.name, 25.0, netlist_path, &netlist, &kit_cell};
        arc.related_pin     = related_pin;
        arc.output          = output;
        arc.timing_sense    = TimingSense::negative_unate;
        arc.side_states     = {side};
        arc.largest_load_pf = kit_cell.find_pin(output)->max_capacitance;
        return arc;
    }
};

}  // namespace

// The window and step rule is the deck's alone, so its count is checked in
// ngspice. A pilot at 166.3 ns and 0.5 fF guesses its edge at 5 ps + 1.5 ns
// x 0.5 fF / 1.38154 pF = 5.54287 ps. Its first transient runs a 0.02 ns
// pre-roll and a gap of 0.05 ns, one ramp (166.3 / 0.6 ns) and four edges,
// at a step of the edge over 20: 1,000,417 time points, just past the limit.
TEST(CellDecksRealNgspice, PilotJustPastLimitStopsBeforeItsTransient) {
    const RealCell real("sky130_fd_sc_hd__clkinv_8", "cell_decks_pilot_limit");
    DeckPlan deck = real.deck("A", "Y", PinState{});
    deck.points   = {{0, 166.3, 0.0005, true}};
    const DeckJob job = comb_deck_job(real.settings, deck, "tt_025C_1v80/clkinv_8/A-Y/pilot_limit");

    const double edge    = 5e-12 + 1.5e-9 / 1.38154e-12 * 0.5e-15;
    const double planned = (2e-11 + 5e-11 + 166.3e-9 / 0.6 + 4 * edge) / (edge / 20);
    ASSERT_GT(planned, 1000000.0);
    ASSERT_LT(planned, 1000500.0);
    const std::string message = run_error_of([&] { run_decks({job}, real.run); });
    const std::string said    = "Error: KELD point 0 run 1 plans ";
    const std::size_t at      = message.find(said);
    ASSERT_NE(at, std::string::npos) << message;
    EXPECT_NEAR(std::stod(message.substr(at + said.size())), planned, 1e-5 * planned) << message;
}

// A point after the pilot with a far larger slew plans a window that far
// longer at the pilot's step, and the deck must stop it itself
TEST(CellDecksRealNgspice, DeckStopsTransientOverLimit) {
    const RealCell real("sky130_fd_sc_hd__clkinv_8", "cell_decks_guard");
    DeckPlan deck = real.deck("A", "Y", PinState{});
    deck.points  = {{0, 0.01, 0.0005, true}, {0, 300.0, 0.0005, false}};
    const DeckJob job = comb_deck_job(real.settings, deck, "tt_025C_1v80/clkinv_8/A-Y/guard");

    const std::string message = run_error_of([&] { run_decks({job}, real.run); });
    EXPECT_EQ(message.rfind("deck tt_025C_1v80/clkinv_8/A-Y/guard, point 1 (slew 300 ns, load 0.0005 pF): ", 0),
              0u)
        << message;
    EXPECT_NE(message.find("Error: KELD point 1 run 1 plans"), std::string::npos) << message;
    EXPECT_NE(message.find("over the limit of 1000000"), std::string::npos) << message;
    EXPECT_FALSE(std::filesystem::exists(real.build.cache() + "/" +
                                         cache_key(job, real.kit.model_lib, ngspice_version_line("ngspice"))));
}

// a2bb2o_2 A1_N-X is two stages long: at the smallest slew and load its
// 131 ps delay outlasts the pilot's first window, so the output has not
// reached its rail at the window's end. The window must double before any
// edge is measured, because a measurement on the short window fails in
// ngspice and fails the run.
TEST(CellDecksRealNgspice, MultiStagePilotDoublesItsWindow) {
    const RealCell real("sky130_fd_sc_hd__a2bb2o_2", "cell_decks_multi_stage");
    DeckPlan deck = real.deck("A1_N", "X", PinState{{"A2_N", 0}, {"B1", 0}, {"B2", 0}});
    deck.points  = {{0, 0.01, 0.0005, true}};
    const DeckJob job = comb_deck_job(real.settings, deck, "tt_025C_1v80/a2bb2o_2/A1_N-X/pilot");

    const std::vector<DeckResult> results = run_decks({job}, real.run);
    ASSERT_EQ(results.size(), 1u);
    ASSERT_EQ(results[0].lines.size(), 2u);
    const MeasureLine line = parse_measure_lines(results[0].lines, job.name).front();
    EXPECT_GT(line.number("runs"), 1.0) << results[0].lines[0];
    EXPECT_GT(line.number("delay_s"), 5e-11) << results[0].lines[0];
}

// The second edge of a point starts from its own operating point. nor4_4
// A-Y rise at 0.282311 ns and 0.5 fF read 203.7 ps when A fell one window
// after it rose, because the series PMOS nodes were left part-way, against
// 224.5 ps from a settled start. The independent deck in tests/cases/sim
// runs that edge alone at a 0.1 ps step.
TEST(CellDecksRealNgspice, SecondEdgeStartsSettled) {
    const RealCell real("sky130_fd_sc_hd__nor4_4", "cell_decks_settled");

    // Direct run of the edge alone
    std::string direct = read_file_bytes(std::string(KELD_SOURCE_DIR) + "/tests/cases/sim/nor4_4_a_fall.sp");
    direct.replace(direct.find("@MODEL_LIB@"), 11, real.kit.model_lib);
    direct.replace(direct.find("@NETLIST@"), 9, std::filesystem::absolute(real.netlist_path).string());
    replace_file(real.build.root + "/direct.sp", direct);
    ASSERT_EQ(std::system(("cd '" + real.build.root + "' && ngspice -b direct.sp > direct.log 2>&1").c_str()), 0);
    const std::string log = read_file_bytes(real.build.root + "/direct.log");
    const std::size_t at = log.find("DIRECT delay_s=");
    ASSERT_NE(at, std::string::npos) << log;
    const double direct_delay = std::stod(log.substr(at + 15));
    ASSERT_GT(direct_delay, 2e-10) << log;

    // The deck: its pilot, then the point
    DeckPlan deck = real.deck("A", "Y", PinState{{"B", 0}, {"C", 0}, {"D", 0}});
    deck.points  = {{0, 0.01, 0.0005, true}, {0, 0.282311, 0.0005, false}};
    const DeckJob job = comb_deck_job(real.settings, deck, "tt_025C_1v80/nor4_4/A-Y/settled");
    const std::vector<DeckResult> results = run_decks({job}, real.run);
    const std::vector<DeckMeasure> measures = read_deck(real.settings, deck, results.at(0));
    ASSERT_EQ(measures.size(), 4u);
    ASSERT_TRUE(measures[3].rise);
    EXPECT_NEAR(measures[3].value.delay_ns * 1e-9, direct_delay, 0.005 * direct_delay);
}

// A plan over the combinational kind runs an earlier edge before the measured
// one. nor4_4's series PMOS keep charge from an earlier edge, so its Y rise
// transition at 1.5 ns and 0.5 fF reads longer after a return edge of A, and
// after D falls into its state, than from the operating point (178.7 ps
// against about 197 ps and 200 ps in the study of direct runs that the
// method issue gives).
TEST(CellDecksRealNgspice, EarlierEdgeRunsBeforeTheMeasuredEdge) {
    const RealCell real("sky130_fd_sc_hd__nor4_4", "cell_decks_earlier_edge");
    DeckPlan deck = real.deck("A", "Y", PinState{{"B", 0}, {"C", 0}, {"D", 0}});
    deck.points   = {{0, 0.01, 0.0005, true}, {0, 1.5, 0.0005, false}, {0, 1.5, 0.0005, false, "A"},
                     {0, 1.5, 0.0005, false, "D"}};
    const DeckJob job = comb_deck_job(real.settings, deck, "tt_025C_1v80/nor4_4/A-Y/earlier_edge");
    const std::vector<DeckResult> results = run_decks({job}, real.run);
    const std::vector<MeasureLine> lines  = parse_measure_lines(results.at(0).lines, job.name);
    ASSERT_EQ(lines.size(), 8u);

    // The falling input edge of each point gives the Y rise
    EXPECT_EQ(lines[3].number("before"), 0.0);
    EXPECT_EQ(lines[5].number("before"), 1.0);
    EXPECT_EQ(lines[5].number("pwl_values"), 86.0);
    EXPECT_EQ(lines[7].number("before"), 4.0);
    EXPECT_EQ(lines[7].number("side_from_D"), 1.8);
    EXPECT_EQ(lines[7].number("side_D"), 0.0);
    const double settled  = lines[3].number("transition_s");
    const double returned = lines[5].number("transition_s");
    const double side     = lines[7].number("transition_s");
    EXPECT_GT(returned, 1.05 * settled) << results[0].lines[3] << "\n" << results[0].lines[5];
    EXPECT_GT(side, 1.05 * settled) << results[0].lines[3] << "\n" << results[0].lines[7];
    EXPECT_NO_THROW(read_deck(real.settings, deck, results.at(0)));
}
