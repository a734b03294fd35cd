// ---------------------------------------------------------------------------
// net_load_check_test.cpp  Net-load judgement, case files, tables and direct runs
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <sstream>
#include <tuple>
#include <utility>

#include "base/files.h"
#include "base/text.h"
#include "check/net_load_check.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace keld;

namespace {

const std::string source_dir = KELD_SOURCE_DIR;
const std::string cases      = source_dir + "/tests/cases/net_load";
const std::string inputs     = cases + "/inputs";
const std::string written    = inputs + "/written.lib";

NetLoadRow row_of(TimingType kind, const std::string& related_pin, double external_pf = 0.001) {
    NetLoadRow row;
    row.kind        = kind;
    row.related_pin = related_pin;
    row.output      = "Z";
    row.slew_ns     = 0.05;
    row.external_pf = external_pf;
    return row;
}

// Reading of one table of the row from written.lib
NetLoadReading reading_of(const std::string& cell, const NetLoadRow& row, const std::string& table) {
    const KitLibrary library = read_liberty(written, {cell});
    for (const auto& reading : read_net_load_tables(library, written, cell, row))
        if (reading.table == table) return reading;
    ADD_FAILURE() << "no " << table << " reading";
    return {};
}

bool holds(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

const char* const ebufn = "sky130_fd_sc_hd__ebufn_2";
constexpr double vdd    = 1.8;

const KitLibrary& kit_library() {
    static const KitLibrary library = read_liberty(kit_paths().liberty_tt, {ebufn});
    return library;
}

// ebufn_2's kit arc of the row
ArcPlan ebufn_arc(const NetLoadRow& row) { return row_arc(plan_arcs(kit_library().cells.at(ebufn)), row, ebufn); }

// A row of ebufn_2 at the kit's second slew and 0.5 fF
NetLoadRow ebufn_row(TimingType kind) {
    NetLoadRow row  = row_of(kind, kind == TimingType::combinational ? "A" : "TE_B", 0.0005);
    row.slew_ns     = 0.0230506;
    return row;
}

// The derate check's deck of a row of ebufn_2
DerateDeck ebufn_derate_deck(const NetLoadRow& row) {
    const LibCell& cell = kit_library().cells.at(ebufn);
    DerateDeck deck;
    deck.name          = "net_load_check_test/" + row.arc();
    deck.cell          = ebufn;
    deck.netlist       = "/nokit/ebufn_2.sp";
    deck.inputs        = cell.input_pins();
    deck.outputs       = {"Z"};
    deck.temperature_c = 25.0;
    deck.ports         = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    deck.points        = net_load_derate_points(cell, row, "here");
    return deck;
}

// A KELD line of the derate check's deck that holds its point exactly
std::string derate_line(std::size_t k, const DeratePoint& point, bool held) {
    const bool enable = point.timing_type == TimingType::three_state_enable;
    std::string line  = "KELD point=" + std::to_string(k) + " arc=" + point.arc() + " edge=" + point.edge() +
                       " slew_s=" + formatted("%.6g", point.slew_ns * 1e-9) +
                       " delay_s=4.1e-11 transition_s=2.4e-11 start_v=" + (point.output_rises ? "0" : "1.8") +
                       " settle_v=" + (point.output_rises ? "1.8" : "0") +
                       " step_s=1.9e-13 window_s=1e-09 runs=1 time_points=5600";
    for (const char* pin : {"A", "TE_B"}) {
        const bool related = pin == point.related_pin;
        const int from     = related ? (point.input_rises ? 0 : 1) : point.side.at(pin);
        const int to       = related ? 1 - from : from;
        line += std::string(" from_") + pin + "=" + (from ? "1.8" : "0") + " to_" + pin + "=" + (to ? "1.8" : "0");
    }
    line += " load_Z=" + formatted("%.6g", point.load_pf * 1e-12);
    if (held)
        line += std::string(" hold_on_Z=") + (enable ? "1" : "0") + " hold_off_s_Z=1e-11 hold_end_Z=0 hold_v_Z=" +
                (point.output_rises ? "0" : "1.8");
    return line;
}

std::string replaced(std::string line, const std::string& from, const std::string& to) {
    const std::size_t at = line.find(from);
    EXPECT_NE(at, std::string::npos) << from << " in " << line;
    return at == std::string::npos ? line : line.replace(at, from.size(), to);
}

DirectEdge edge_of(int state, bool rise, double delay_ns, double transition_ns) {
    return {state, rise, EdgeResult{delay_ns, transition_ns}};
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

// 5% of 100 ps is 5 ps, over the 2 ps floor
TEST(NetLoadJudgement, RelativeLimitInBothDirections) {
    EXPECT_DOUBLE_EQ(judge_net_load(0.1, 0.1).limit_ns, 0.005);
    EXPECT_TRUE(judge_net_load(0.1 + 0.00499, 0.1).pass);
    EXPECT_TRUE(judge_net_load(0.1 - 0.00499, 0.1).pass);
    EXPECT_FALSE(judge_net_load(0.1 + 0.00501, 0.1).pass);
    EXPECT_FALSE(judge_net_load(0.1 - 0.00501, 0.1).pass);
    EXPECT_NEAR(judge_net_load(0.1 + 0.00501, 0.1).error_ns, 0.00501, 1e-12);
    EXPECT_NEAR(judge_net_load(0.1 - 0.00501, 0.1).error_ns, -0.00501, 1e-12);
}

// 5% of 20 ps is 1 ps, under the 2 ps floor
TEST(NetLoadJudgement, AbsoluteFloorInBothDirections) {
    EXPECT_DOUBLE_EQ(judge_net_load(0.02, 0.02).limit_ns, 0.002);
    EXPECT_TRUE(judge_net_load(0.02 + 0.00199, 0.02).pass);
    EXPECT_TRUE(judge_net_load(0.02 - 0.00199, 0.02).pass);
    EXPECT_FALSE(judge_net_load(0.02 + 0.00201, 0.02).pass);
    EXPECT_FALSE(judge_net_load(0.02 - 0.00201, 0.02).pass);
}

TEST(NetLoadJudgement, ValueNotFiniteFails) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    EXPECT_FALSE(judge_net_load(nan, 0.1).pass);
    EXPECT_FALSE(judge_net_load(0.1, nan).pass);
    EXPECT_FALSE(judge_net_load(inf, 0.1).pass);
    EXPECT_FALSE(judge_net_load(0.1, inf).pass);
}

// ---------------------------------------------------------------------------
// Case files
// ---------------------------------------------------------------------------

TEST(NetLoadCase, Ebufn2ReadsItsNinePoints) {
    const NetLoadCase file = read_net_load_case(cases + "/ebufn_2.toml");
    EXPECT_EQ(file.cell, "sky130_fd_sc_hd__ebufn_2");
    ASSERT_EQ(file.rows.size(), 9u);
    EXPECT_EQ(file.rows[0].kind, TimingType::combinational);
    EXPECT_EQ(file.rows[1].kind, TimingType::three_state_enable);
    EXPECT_EQ(file.rows[2].kind, TimingType::three_state_disable);
    EXPECT_EQ(file.rows[1].arc(), "TE_B-Z");
    EXPECT_DOUBLE_EQ(file.rows[0].slew_ns, 0.0230506);
    EXPECT_DOUBLE_EQ(file.rows[0].external_pf, 0.0005);
    EXPECT_DOUBLE_EQ(file.rows[5].slew_ns, 0.122474);
    EXPECT_DOUBLE_EQ(file.rows[5].external_pf, 0.005);
    EXPECT_EQ(file.rows[8].kind, TimingType::three_state_disable);
    EXPECT_DOUBLE_EQ(file.rows[8].external_pf, 0.0003);
}

TEST(NetLoadCase, MissingFileFails) {
    const std::string path    = inputs + "/nokit_cell.toml";
    const std::string message = error_of([&] { read_net_load_case(path); });
    EXPECT_TRUE(holds(message, path)) << message;
}

TEST(NetLoadCase, UnknownKindFails) {
    const std::string message = error_of([] { read_net_load_case(inputs + "/unknown_kind.toml"); });
    EXPECT_TRUE(holds(message, "unknown_kind.toml:7")) << message;
    EXPECT_TRUE(holds(message, "unknown kind 'setup_rising'")) << message;
}

TEST(NetLoadCase, MissingKeyFails) {
    const std::string message = error_of([] { read_net_load_case(inputs + "/missing_output.toml"); });
    EXPECT_TRUE(holds(message, "missing_output.toml")) << message;
    EXPECT_TRUE(holds(message, "no output")) << message;
}

TEST(NetLoadCase, SlewOrLoadNotPositiveFails) {
    const std::string slew = error_of([] { read_net_load_case(inputs + "/zero_slew.toml"); });
    EXPECT_TRUE(holds(slew, "zero_slew.toml:10")) << slew;
    EXPECT_TRUE(holds(slew, "point.slew_ns 0 is not positive")) << slew;
    const std::string load = error_of([] { read_net_load_case(inputs + "/negative_load.toml"); });
    EXPECT_TRUE(holds(load, "negative_load.toml:11")) << load;
    EXPECT_TRUE(holds(load, "point.external_pf -0.0005 is not positive")) << load;
}

// A selection whose cells have no case file judges nothing, and fails
TEST(NetLoadCase, SelectionWithoutCaseFileFails) {
    NetLoadCheckSetup setup;
    setup.cells       = {"sky130_fd_sc_hd__nor4_4"};
    setup.case_folder = cases;
    std::ostringstream out;
    EXPECT_NE(run_check_net_load(setup, out), 0);
    EXPECT_TRUE(holds(out.str(), "no chosen cell (nor4_4) has a case file in " + cases)) << out.str();
    EXPECT_TRUE(holds(out.str(), "fail")) << out.str();
    EXPECT_FALSE(holds(out.str(), "net-load check: pass")) << out.str();
}

// ---------------------------------------------------------------------------
// Own capacitance of the output
// ---------------------------------------------------------------------------

TEST(NetLoadCapacitance, RiseTableTakesRiseAndFallTableFall) {
    for (const auto& [rise, fall] : {std::pair{0.003, 0.002}, std::pair{0.002, 0.003}}) {
        Pin output;
        output.name             = "Z";
        output.three_state      = "(TE_B)";
        output.rise_capacitance = rise;
        output.fall_capacitance = fall;
        EXPECT_DOUBLE_EQ(table_own_capacitance(output, "cell_rise", "here"), rise);
        EXPECT_DOUBLE_EQ(table_own_capacitance(output, "rise_transition", "here"), rise);
        EXPECT_DOUBLE_EQ(table_own_capacitance(output, "cell_fall", "here"), fall);
        EXPECT_DOUBLE_EQ(table_own_capacitance(output, "fall_transition", "here"), fall);
    }
}

// An output without three_state has no capacitance in a written Liberty,
// and a timing tool adds none of its own to the net
TEST(NetLoadCapacitance, OutputWithoutThreeStateAddsNone) {
    Pin output;
    output.name = "Y";
    EXPECT_EQ(table_own_capacitance(output, "cell_rise", "here"), 0.0);
    EXPECT_EQ(table_own_capacitance(output, "fall_transition", "here"), 0.0);
    EXPECT_NE(error_of([&] { table_own_capacitance(output, "cell_slope", "here"); }).find("not a timing table"),
              std::string::npos);
}

// Every table is 10 ns/pF of the load it is read at, so a reading gives its net capacitance
TEST(NetLoadCapacitance, TablesAreReadAtTheirEdgesCapacitance) {
    const NetLoadRow row = row_of(TimingType::combinational, "A");
    const NetLoadReading rise_first = reading_of("netload_rise_larger", row, "cell_rise");
    EXPECT_DOUBLE_EQ(rise_first.own_pf, 0.003);
    EXPECT_NEAR(rise_first.net_pf, 0.004, 1e-15);
    EXPECT_NEAR(rise_first.table_ns, 0.04, 1e-12);
    EXPECT_NEAR(reading_of("netload_rise_larger", row, "cell_fall").table_ns, 0.03, 1e-12);
    EXPECT_NEAR(reading_of("netload_rise_larger", row, "rise_transition").table_ns, 0.04, 1e-12);
    EXPECT_NEAR(reading_of("netload_rise_larger", row, "fall_transition").table_ns, 0.03, 1e-12);

    EXPECT_NEAR(reading_of("netload_fall_larger", row, "cell_rise").table_ns, 0.03, 1e-12);
    EXPECT_NEAR(reading_of("netload_fall_larger", row, "cell_fall").table_ns, 0.04, 1e-12);
    EXPECT_NEAR(reading_of("netload_fall_larger", row, "rise_transition").table_ns, 0.03, 1e-12);
    EXPECT_NEAR(reading_of("netload_fall_larger", row, "fall_transition").table_ns, 0.04, 1e-12);
}

// A disable cell_rise is the 0-to-Z edge and takes rise_capacitance
TEST(NetLoadCapacitance, DisableCellRiseTakesRise) {
    const NetLoadRow row = row_of(TimingType::three_state_disable, "TE_B");
    const KitLibrary library = read_liberty(written, {"netload_rise_larger", "netload_fall_larger"});
    for (const auto& [cell, rise, fall] :
         {std::tuple{"netload_rise_larger", 0.003, 0.002}, std::tuple{"netload_fall_larger", 0.002, 0.003}}) {
        const std::vector<NetLoadReading> readings = read_net_load_tables(library, written, cell, row);
        ASSERT_EQ(readings.size(), 2u);
        EXPECT_EQ(readings[0].table, "cell_rise");
        EXPECT_DOUBLE_EQ(readings[0].own_pf, rise);
        EXPECT_EQ(readings[1].table, "cell_fall");
        EXPECT_DOUBLE_EQ(readings[1].own_pf, fall);
    }
}

TEST(NetLoadCapacitance, LibertyWithoutOwnCapacitanceFails) {
    const KitLibrary library = read_liberty(written, {"netload_no_own"});
    const std::string message = error_of(
        [&] { read_net_load_tables(library, written, "netload_no_own", row_of(TimingType::combinational, "A")); });
    EXPECT_TRUE(holds(message, written)) << message;
    EXPECT_TRUE(holds(message, "netload_no_own")) << message;
    EXPECT_TRUE(holds(message, "pin Z has no positive rise_capacitance")) << message;
}

TEST(NetLoadCapacitance, MissingTableFails) {
    const std::string cell   = "netload_no_fall_transition";
    const KitLibrary library = read_liberty(written, {cell});
    const std::string message =
        error_of([&] { read_net_load_tables(library, written, cell, row_of(TimingType::three_state_enable, "TE_B")); });
    EXPECT_TRUE(holds(message, written + ": " + cell + " TE_B-Z three_state_enable: no fall_transition table"))
        << message;
}

TEST(NetLoadCapacitance, GroupNotFoundOrNotOneFails) {
    const KitLibrary library = read_liberty(written, {"netload_rise_larger"});
    const std::string none = error_of([&] {
        read_net_load_tables(library, written, "netload_rise_larger", row_of(TimingType::three_state_enable, "A"));
    });
    EXPECT_TRUE(holds(none, "has 0 three_state_enable groups related to A, not one")) << none;

    Pin doubled = library.cells.at("netload_rise_larger").pins.back();
    doubled.timing.push_back(doubled.timing.front());
    const std::string two = error_of([&] { row_group(doubled, row_of(TimingType::combinational, "A"), "here"); });
    EXPECT_TRUE(holds(two, "has 2 combinational groups related to A, not one")) << two;
}

// ---------------------------------------------------------------------------
// Planning of the direct runs
// ---------------------------------------------------------------------------

// A-Z is positive unate with TE_B low: both edges of that one state
TEST(NetLoadDirect, CombinationalRowTakesBothEdgesAtTheExternalLoad) {
    const NetLoadRow row = ebufn_row(TimingType::combinational);
    const std::vector<DeratePoint> points = net_load_derate_points(kit_library().cells.at(ebufn), row, "here");
    ASSERT_EQ(points.size(), 2u);
    for (const auto& point : points) {
        EXPECT_EQ(point.arc(), "A-Z");
        EXPECT_EQ(point.timing_type, TimingType::combinational);
        EXPECT_EQ(point.side, (PinState{{"TE_B", 0}}));
        EXPECT_EQ(point.output_rises, point.input_rises);
        EXPECT_DOUBLE_EQ(point.slew_ns, 0.0230506);
        EXPECT_DOUBLE_EQ(point.load_pf, 0.0005);
    }
    EXPECT_NE(points[0].output_rises, points[1].output_rises);

    const std::vector<DirectEdge> edges = derate_point_edges(ebufn_arc(row), points, "here");
    ASSERT_EQ(edges.size(), 2u);
    for (std::size_t k = 0; k < 2; ++k) {
        EXPECT_EQ(edges[k].state, 0);
        EXPECT_EQ(edges[k].rise, points[k].output_rises);
    }
}

// TE_B falls to enable Z, which goes to A's level
TEST(NetLoadDirect, EnableRowTakesTheEnablingEdgeOfEachState) {
    const NetLoadRow row = ebufn_row(TimingType::three_state_enable);
    const std::vector<DeratePoint> points = net_load_derate_points(kit_library().cells.at(ebufn), row, "here");
    ASSERT_EQ(points.size(), 2u);
    for (const auto& point : points) {
        EXPECT_EQ(point.arc(), "TE_B-Z");
        EXPECT_EQ(point.timing_type, TimingType::three_state_enable);
        EXPECT_FALSE(point.input_rises);
        EXPECT_EQ(point.output_rises, point.side.at("A") == 1);
        EXPECT_DOUBLE_EQ(point.slew_ns, 0.0230506);
        EXPECT_DOUBLE_EQ(point.load_pf, 0.0005);
    }
    EXPECT_NE(points[0].side, points[1].side);

    const ArcPlan arc = ebufn_arc(row);
    const std::vector<DirectEdge> edges = derate_point_edges(arc, points, "here");
    ASSERT_EQ(edges.size(), 2u);
    for (std::size_t k = 0; k < 2; ++k) {
        EXPECT_EQ(arc.side_states.at(edges[k].state), points[k].side);
        EXPECT_EQ(edges[k].rise, points[k].output_rises);
    }
}

// A 0-to-Z edge is cell_rise, run with A low; 1 to Z is cell_fall with A high
TEST(NetLoadDirect, DisableRowTakesOnePointPerState) {
    const NetLoadRow row = ebufn_row(TimingType::three_state_disable);
    const ArcPlan arc    = ebufn_arc(row);
    const std::vector<DisablePoint> points = net_load_disable_points(arc, "A", row, "here");
    ASSERT_EQ(points.size(), arc.side_states.size());
    ASSERT_EQ(points.size(), 2u);
    for (std::size_t k = 0; k < points.size(); ++k) {
        EXPECT_EQ(points[k].table, arc.driven_levels[k] == 0 ? "cell_rise" : "cell_fall");
        EXPECT_EQ(points[k].data_level, arc.side_states[k].at("A"));
        EXPECT_EQ(points[k].data_level, arc.driven_levels[k]);
        EXPECT_DOUBLE_EQ(points[k].slew_ns, 0.0230506);
        EXPECT_DOUBLE_EQ(points[k].load_pf, 0.0005);
    }
    EXPECT_NE(points[0].table, points[1].table);

    const std::string message = error_of([&] { net_load_disable_points(arc, "B", row, "here"); });
    EXPECT_TRUE(holds(message, "gives no level to the data input B alone")) << message;
}

TEST(NetLoadDirect, KitArcNotOneOrPointOfAnotherStateFails) {
    NetLoadRow row = ebufn_row(TimingType::three_state_enable);
    row.related_pin = "A";
    const std::vector<ArcPlan> arcs = plan_arcs(kit_library().cells.at(ebufn));
    const std::string none = error_of([&] { row_arc(arcs, row, "here"); });
    EXPECT_TRUE(holds(none, "the kit gives 0 three_state_enable arcs A-Z, not one")) << none;
    const std::string no_point =
        error_of([&] { net_load_derate_points(kit_library().cells.at(ebufn), row, "here"); });
    EXPECT_TRUE(holds(no_point, "no three_state_enable point of A-Z")) << no_point;

    const NetLoadRow enable = ebufn_row(TimingType::three_state_enable);
    std::vector<DeratePoint> points = net_load_derate_points(kit_library().cells.at(ebufn), enable, "here");
    points[1].side = {{"A", 0}, {"B", 1}};
    const std::string state = error_of([&] { derate_point_edges(ebufn_arc(enable), points, "here"); });
    EXPECT_TRUE(holds(state, "which the kit arc TE_B-Z lacks")) << state;
}

// ---------------------------------------------------------------------------
// Line checks of the direct runs
// ---------------------------------------------------------------------------

// The derate check's deck holds each line to the row's edge, side levels and
// external capacitor; an edge swapped or the net's capacitance on Z fails
TEST(NetLoadDirect, DerateDeckLinesHoldTheRowsEdgesAndCapacitor) {
    const std::string template_text = read_file_bytes(source_dir + "/" + derate_check_template);
    for (TimingType kind : {TimingType::combinational, TimingType::three_state_enable}) {
        const DerateDeck deck = ebufn_derate_deck(ebufn_row(kind));
        const DeckJob job     = check_derate_job(deck, template_text, vdd, "/nokit/models.lib", {});
        const bool held       = kind == TimingType::three_state_enable;
        ASSERT_EQ(job.planned_lines, 2u);
        const std::vector<std::string> lines = {derate_line(0, deck.points[0], held),
                                                derate_line(1, deck.points[1], held)};
        job.check_values(lines);

        const std::string first = deck.points[0].edge(), other = first == "rise" ? "fall" : "rise";
        const std::string edge = run_error_of(
            [&] { job.check_values({replaced(lines[0], "edge=" + first, "edge=" + other), lines[1]}); });
        EXPECT_TRUE(holds(edge, "edge " + other)) << edge;
        const std::string load =
            run_error_of([&] { job.check_values({lines[0], replaced(lines[1], "load_Z=5e-16", "load_Z=3.67528e-15")}); });
        EXPECT_TRUE(holds(load, "load_Z reads 3.67528e-15, planned 5e-16")) << load;
        const std::string pin   = kind == TimingType::combinational ? "TE_B" : "A";
        const bool high         = deck.points[0].side.at(pin) == 1;
        const std::string level = " from_" + pin + "=" + (high ? "1.8" : "0") + " ";
        const std::string side  = run_error_of(
            [&] { job.check_values({replaced(lines[0], level, " from_" + pin + "=" + (high ? "0 " : "1.8 ")), lines[1]}); });
        EXPECT_TRUE(holds(side, "from_" + pin + " reads")) << side;
        const std::string transition =
            run_error_of([&] { job.check_values({replaced(lines[0], " transition_s=2.4e-11", ""), lines[1]}); });
        EXPECT_TRUE(holds(transition, "transition_s")) << transition;
    }
}

// The disable check's deck holds each line to the state's edge and the
// external capacitor
TEST(NetLoadDirect, DisableDeckLinesHoldTheRowsEdgesAndCapacitor) {
    const NetLoadRow row = ebufn_row(TimingType::three_state_disable);
    DisableDeck deck;
    deck.name        = "net_load_check_test/disable";
    deck.cell        = ebufn;
    deck.related_pin = "TE_B";
    deck.data_pin    = "A";
    deck.output_pin  = "Z";
    deck.netlist     = "/nokit/ebufn_2.sp";
    deck.ports       = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    deck.points      = net_load_disable_points(ebufn_arc(row), "A", row, "here");
    const DeckJob job = check_disable_job(deck, read_file_bytes(source_dir + "/" + disable_template), vdd,
                                         "/nokit/models.lib", {});
    ASSERT_EQ(job.planned_lines, 2u);

    std::vector<std::string> lines;
    for (std::size_t k = 0; k < 2; ++k) {
        const DisablePoint& point = deck.points[k];
        lines.push_back("KELD arc=TE_B-Z point=" + std::to_string(k) + " edge=" + (point.rises() ? "rise" : "fall") +
                        " slew_s=2.30506e-11 high_v=1.8 load_f=5e-16 data_v=" + (point.data_level ? "1.8" : "0") +
                        " pull_v=" + (point.rises() ? "1.8" : "0") + " step_s=1e-13 time_points=9000 delay_s=3e-11" +
                        " driven_v=" + (point.rises() ? "0.2" : "1.6"));
    }
    job.check_values(lines);
    const std::string edge = run_error_of([&] { job.check_values({lines[1], lines[0]}); });
    EXPECT_TRUE(holds(edge, "point 0")) << edge;
    const std::string load =
        run_error_of([&] { job.check_values({lines[0], replaced(lines[1], "load_f=5e-16", "load_f=3.49067e-15")}); });
    EXPECT_TRUE(holds(load, "load_f reads 3.49067e-15, planned 5e-16")) << load;
}

// ---------------------------------------------------------------------------
// Direct values
// ---------------------------------------------------------------------------

// The largest value over the states, as a table entry takes it, in both orders
TEST(NetLoadDirect, LargestOverSideStatesInBothOrders) {
    const NetLoadRow row = ebufn_row(TimingType::combinational);
    for (const auto& [first, second] : {std::pair{0.05, 0.07}, std::pair{0.07, 0.05}}) {
        const std::vector<DirectEdge> edges = {edge_of(0, true, first, 2 * first), edge_of(0, false, second, 2 * second),
                                               edge_of(1, true, second, 2 * second), edge_of(1, false, first, 2 * first)};
        EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "cell_rise"), 0.07);
        EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "cell_fall"), 0.07);
        EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "rise_transition"), 0.14);
        EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "fall_transition"), 0.14);
    }
}

// A three-state state gives one edge: each table takes the states that give its edge
TEST(NetLoadDirect, OneEdgeAStateTakesItsOwnStates) {
    const NetLoadRow row = ebufn_row(TimingType::three_state_enable);
    const std::vector<DirectEdge> edges = {edge_of(0, false, 0.09, 0.2), edge_of(1, true, 0.04, 0.1)};
    EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "cell_fall"), 0.09);
    EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "cell_rise"), 0.04);
    EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "rise_transition"), 0.1);
    EXPECT_DOUBLE_EQ(direct_value(edges, 2, row, "fall_transition"), 0.2);
}

TEST(NetLoadDirect, StateWithoutEdgeOrOutsideTheArcFails) {
    const NetLoadRow row = ebufn_row(TimingType::three_state_enable);
    const std::string missing = error_of([&] { direct_value({edge_of(0, true, 0.05, 0.1)}, 2, row, "cell_rise"); });
    EXPECT_TRUE(holds(missing, "side state 1 was not simulated")) << missing;
    const std::string outside = error_of([&] {
        direct_value({edge_of(0, true, 0.05, 0.1), edge_of(2, false, 0.05, 0.1)}, 2, row, "cell_rise");
    });
    EXPECT_TRUE(holds(outside, "a direct edge of side state 2, which the arc does not hold")) << outside;
    const std::string no_edge = error_of(
        [&] { direct_value({edge_of(0, true, 0.05, 0.1), edge_of(1, true, 0.05, 0.1)}, 2, row, "cell_fall"); });
    EXPECT_TRUE(holds(no_edge, "no side state gives its edge")) << no_edge;
}

// A run's transitions are read only where every line gives a positive one
TEST(NetLoadDirect, TransitionNotPositiveFails) {
    DeckResult result;
    result.name  = "check_net_load/tt_025C_1v80/ebufn_2/point0_A-Z_combinational";
    result.lines = {"KELD point=0 delay_s=6.3e-11 transition_s=2.4e-11", "KELD point=1 delay_s=8.8e-11 transition_s=1.7e-11"};
    const std::vector<double> transitions = derate_deck_transitions(result, 2);
    EXPECT_NEAR(transitions[1], 0.017, 1e-12);

    result.lines[1] = "KELD point=1 delay_s=8.8e-11 transition_s=-1.7e-11";
    const std::string message = run_error_of([&] { derate_deck_transitions(result, 2); });
    EXPECT_TRUE(holds(message, result.name + ": point 1 gives a transition of -0.017 ns")) << message;
    result.lines[1] = "KELD point=1 delay_s=8.8e-11";
    EXPECT_TRUE(holds(run_error_of([&] { derate_deck_transitions(result, 2); }), "transition_s"));
}

// ---------------------------------------------------------------------------
// Direct runs in ngspice
// ---------------------------------------------------------------------------

// A ramp of T = 16.67 ps (slew 10 ps) through 1 kOhm into 50 fF (tau 50 ps)
// has reached 15% of its swing when the ramp ends, and then closes the rest
// as K exp(-(t - T)/tau) with K = (tau/T)(1 - exp(-T/tau)). The 20% to 80%
// time is tau ln 4 and the delay from 50% to 50% is T/2 + tau ln 2K, on
// either edge. The step is T/200, so linear reading is exact to 1e-5 ps.
TEST(NetLoadRealNgspice, DerateDeckTransitionMatchesHandCalculation) {
    const std::string folder = scratch_folder("net_load_check/linear_buf");
    fs::remove_all(folder);
    const double slew_ns = 0.01, load_pf = 0.05, resistance = 1e3;
    const double ramp_s  = slew_ns * 1e-9 / 0.6;
    const double tau_s   = resistance * load_pf * 1e-12;
    const double share   = tau_s / ramp_s * (1 - std::exp(-ramp_s / tau_s));
    const double hand_transition_s = tau_s * std::log(4.0);
    const double hand_delay_s      = ramp_s / 2 + tau_s * std::log(2 * share);
    ASSERT_GT(share, 0.8);

    DerateDeck deck;
    deck.name          = "net_load_check_test/linear_buf";
    deck.cell          = "keld_linear_buf";
    deck.netlist       = inputs + "/keld_linear_buf.sp";
    deck.inputs        = {"A"};
    deck.outputs       = {"Y"};
    deck.temperature_c = 25.0;
    deck.ports         = {"A", "VGND", "VGND", "VPWR", "VPWR", "Y"};
    for (bool rises : {true, false}) {
        DeratePoint point;
        point.related_pin  = "A";
        point.output       = "Y";
        point.input_rises  = rises;
        point.output_rises = rises;
        point.slew_ns      = slew_ns;
        point.load_pf      = load_pf;
        deck.points.push_back(point);
    }

    RunnerOptions options;
    options.cache_dir = folder + "/cache";
    options.run_dir   = folder + "/run";
    options.model_lib = source_dir + "/tests/cases/char/empty_models.lib";
    options.jobs      = 1;
    options.progress  = false;
    const DeckJob job = check_derate_job(deck, read_file_bytes(source_dir + "/" + derate_check_template), vdd,
                                         options.model_lib, {});
    const DeckResult result = run_decks({job}, options).front();
    const std::vector<double> transitions = derate_deck_transitions(result, 2);
    const std::vector<double> delays      = derate_deck_delays(result, 2);
    for (std::size_t k = 0; k < 2; ++k) {
        std::printf("linear buffer %s: transition %.4f ps (hand %.4f ps), delay %.4f ps (hand %.4f ps)\n",
                    deck.points[k].edge().c_str(), 1000 * transitions[k], 1e12 * hand_transition_s,
                    1000 * delays[k], 1e12 * hand_delay_s);
        EXPECT_NEAR(transitions[k] * 1e-9, hand_transition_s, 1e-3 * hand_transition_s);
        EXPECT_NEAR(delays[k] * 1e-9, hand_delay_s, 1e-3 * hand_delay_s);
    }
}
