// ---------------------------------------------------------------------------
// own_load_test.cpp  Output's own capacitance left off the capacitor
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "base/text.h"
#include "char/arcs.h"
#include "char/tables.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/netlist_writer.h"
#include "sim/deck_builder.h"
#include "sim/deck_kinds.h"
#include "sim/deck_text.h"
#include "sim/measure.h"
#include "sim/runner.h"
#include "test_support.h"

namespace {

using namespace keld;

const char* const ebufn = "sky130_fd_sc_hd__ebufn_2";

// Unequal own capacitances, so that a swapped edge shows
constexpr double own_rise = 0.003;
constexpr double own_fall = 0.002;

// ---------------------------------------------------------------------------
// ebufn_2 with a plain netlist in a scratch build folder
// ---------------------------------------------------------------------------

struct EbufnCell {
    KitPaths kit;
    KitLibrary library;
    Subckt netlist;
    BuildPaths build;
    std::string netlist_path;
    DeckSettings settings;
    RunnerOptions run;
    std::vector<ArcPlan> arcs;

    explicit EbufnCell(const std::string& folder)
        : kit(kit_paths()),
          library(read_liberty(kit.liberty_tt, {ebufn})),
          netlist(read_subckt(kit.spice, ebufn)),
          build{scratch_folder(folder)} {
        std::filesystem::remove_all(build.root);
        netlist_path = build.owner() + "/netlists/" + ebufn + ".sp";
        write_offset_netlist(netlist_path, netlist, {"netlist for the test " + folder});
        settings      = deck_settings(1.8, StepRule{20, 0.0}, library.header, kit, KELD_SOURCE_DIR, build);
        run.cache_dir = build.cache();
        run.run_dir   = build.run();
        run.model_lib = kit.model_lib;
        run.jobs      = 1;
        run.progress  = false;
        arcs          = plan_arcs(library.cells.at(ebufn));
    }

    // One point a side state at (slew, load) of the first arc of the kind
    DeckPlan plan(TimingType type, double slew_ns, double load_pf, bool with_own) const {
        const LibCell& cell = library.cells.at(ebufn);
        for (const auto& arc : arcs) {
            if (arc.timing_type != type) continue;
            DeckPlan plan;
            plan.kind            = arc.deck_kind;
            plan.cell            = {cell.name, 25.0, netlist_path, &netlist, &cell};
            plan.related_pin     = arc.related_pin;
            plan.output          = arc.output;
            plan.timing_sense    = arc.timing_sense;
            plan.side_states     = arc.side_states;
            plan.driven_levels   = arc.driven_levels;
            plan.largest_load_pf = arc.index_2.back();
            if (with_own) {
                plan.own_rise_pf = own_rise;
                plan.own_fall_pf = own_fall;
            }
            for (std::size_t state = 0; state < arc.side_states.size(); ++state)
                plan.points.push_back({static_cast<int>(state), slew_ns, load_pf, true});
            return plan;
        }
        throw InputError("no arc of the kind");
    }
};

MeasureLine line_of(const std::string& text) { return parse_measure_lines({text}, "own_load_test").at(0); }

}  // namespace

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

// A plan without an own capacitance fills the placeholders with nothing, so
// the decks of every other output are the templates' text as before
TEST(OwnLoad, PlanWithoutOwnCapacitanceLeavesTheDeckAsItWas) {
    const EbufnCell cell("own_load_plain");
    for (TimingType type : {TimingType::combinational, TimingType::three_state_enable, TimingType::three_state_disable}) {
        const DeckPlan plan = cell.plan(type, 0.122474, 0.0106732, false);
        for (const auto& [key, text] : own_load_values(plan, "plain")) EXPECT_EQ(text, "") << key;
        EXPECT_EQ(deck_job(cell.settings, plan, "plain").text.find("own_"), std::string::npos);
    }
}

// The combinational deck takes the capacitance of the output edge that
// follows each input edge: rise then fall for a positive arc, the other
// order for a negative one
TEST(OwnLoad, CombinationalDeckOrdersTheEdgesBySense) {
    const EbufnCell cell("own_load_comb");
    DeckPlan plan = cell.plan(TimingType::combinational, 0.122474, 0.0106732, true);
    ASSERT_EQ(plan.timing_sense, TimingSense::positive_unate);
    std::string deck = deck_job(cell.settings, plan, "comb").text;
    EXPECT_NE(deck.find("compose own_after values 3e-15 2e-15"), std::string::npos) << deck;
    EXPECT_NE(deck.find("let cload_set = load_now - own_after[e]"), std::string::npos);
    EXPECT_NE(deck.find("own_f=$&own_now cload_f=$&cload_now"), std::string::npos);

    plan.timing_sense = TimingSense::negative_unate;
    EXPECT_NE(own_load_values(plan, "comb").at("OWN_LOAD").find("compose own_after values 2e-15 3e-15"),
              std::string::npos);
}

// An enabled output rises to a driven 1; a disabled output's 0-to-Z edge is
// its rise
TEST(OwnLoad, ThreeStateDecksTakeTheDrivenLevelsEdge) {
    const EbufnCell cell("own_load_three_state");
    const std::string enable =
        own_load_values(cell.plan(TimingType::three_state_enable, 0.122474, 0.0106732, true), "enable").at("OWN_LOAD");
    EXPECT_NE(enable.find("let own_now = 2e-15\n  if level > 0.5\n    let own_now = 3e-15"), std::string::npos)
        << enable;
    const std::string disable =
        own_load_values(cell.plan(TimingType::three_state_disable, 0.122474, 0.0106732, true), "disable")
            .at("OWN_LOAD");
    EXPECT_NE(disable.find("let own_now = 3e-15\n  if level > 0.5\n    let own_now = 2e-15"), std::string::npos)
        << disable;
}

TEST(OwnLoad, BadOwnCapacitanceFails) {
    const EbufnCell cell("own_load_bad");
    DeckPlan plan = cell.plan(TimingType::combinational, 0.122474, 0.0106732, true);
    plan.own_fall_pf = 0.0;
    EXPECT_NE(error_of([&] { own_load_values(plan, "one_edge"); }).find("one edge alone"), std::string::npos);
    plan.own_fall_pf = -0.001;
    EXPECT_NE(error_of([&] { own_load_values(plan, "negative"); }).find("at least zero"), std::string::npos);
    plan.own_fall_pf = std::nan("");
    EXPECT_NE(error_of([&] { own_load_values(plan, "nan"); }).find("at least zero"), std::string::npos);
}

// A load under the own capacitance of its edge gets no capacitor: just
// above, at and just under it
TEST(OwnLoad, LoadUnderTheOwnCapacitanceGetsNoCapacitor) {
    EXPECT_NEAR(capacitor_pf(own_rise * 1.001, own_rise), own_rise * 0.001, 1e-15);
    EXPECT_EQ(capacitor_pf(own_rise, own_rise), 0.0);
    EXPECT_EQ(capacitor_pf(own_rise * 0.999, own_rise), 0.0);

    const EbufnCell cell("own_load_small");
    const DeckPlan plan = cell.plan(TimingType::combinational, 0.122474, 0.0025, true);
    const std::string text = own_load_values(plan, "small").at("OWN_LOAD_EDGE");
    EXPECT_NE(text.find("if cload_set < 0\n        let cload_set = 0"), std::string::npos) << text;
    const DeckPoint& point = plan.points[0];
    check_own_load(line_of("KELD own_f=3e-15 cload_f=0"), plan, point, true, "small", 0, "rise");
    check_own_load(line_of("KELD own_f=2e-15 cload_f=5e-16"), plan, point, false, "small", 0, "fall");
    EXPECT_NE(run_error_of([&] {
                  check_own_load(line_of("KELD own_f=3e-15 cload_f=-5e-16"), plan, point, true, "small", 0, "r");
              }).find("capacitor read back at -5e-16 F"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// Lines
// ---------------------------------------------------------------------------

TEST(OwnLoad, CapacitorReadBackIsChecked) {
    const EbufnCell cell("own_load_lines");
    const DeckPlan plan = cell.plan(TimingType::combinational, 0.122474, 0.0106732, true);
    const DeckPoint& point = plan.points[0];
    check_own_load(line_of("KELD own_f=3e-15 cload_f=7.6732e-15"), plan, point, true, "lines", 0, "rise");
    check_own_load(line_of("KELD own_f=2e-15 cload_f=8.6732e-15"), plan, point, false, "lines", 0, "fall");

    // the index load left on the capacitor, the other edge's capacitance, no fields
    EXPECT_NE(run_error_of([&] {
                  check_own_load(line_of("KELD own_f=3e-15 cload_f=1.06732e-14"), plan, point, true, "lines", 0, "r");
              }).find("capacitor read back at 1.06732e-14 F"),
              std::string::npos);
    EXPECT_NE(run_error_of([&] {
                  check_own_load(line_of("KELD own_f=3e-15 cload_f=7.6732e-15"), plan, point, false, "lines", 0, "f");
              }).find("own capacitance reads 3e-15 F"),
              std::string::npos);
    EXPECT_NE(run_error_of([&] { check_own_load(line_of("KELD point=0"), plan, point, true, "lines", 0, "r"); })
                  .find("no key 'own_f'"),
              std::string::npos);

    const DeckPlan plain = cell.plan(TimingType::combinational, 0.122474, 0.0106732, false);
    check_own_load(line_of("KELD point=0"), plain, plain.points[0], true, "lines", 0, "plain");
    EXPECT_NE(run_error_of([&] {
                  check_own_load(line_of("KELD own_f=3e-15 cload_f=7.6732e-15"), plain, plain.points[0], true,
                                 "lines", 0, "plain");
              }).find("did not set"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// Entries under the own capacitance
// ---------------------------------------------------------------------------

// Index 1, 2, 4, 8 pF with an own capacitance of 2.5 pF: the first two
// entries ran with no capacitor and hold the value at 2.5 pF (10); each
// becomes the line through (2.5, 10) and (4, 14), 6 and 8.6667, so that a
// reading at 2.5 pF between 2 and 4 gives 10 again
TEST(OwnLoad, EntriesUnderTheOwnCapacitanceAreExtended) {
    const std::vector<double> index_2 = {1, 2, 4, 8};
    std::vector<std::vector<double>> values = {{10, 10, 14, 20}, {30, 30, 33, 40}};
    extend_under_own(values, index_2, 2.5);
    EXPECT_NEAR(values[0][0], 6.0, 1e-12);
    EXPECT_NEAR(values[0][1], 10.0 - 0.5 * 4.0 / 1.5, 1e-12);
    EXPECT_EQ(values[0][2], 14.0);
    EXPECT_EQ(values[0][3], 20.0);
    EXPECT_NEAR(values[1][0], 30.0 - 1.5 * 3.0 / 1.5, 1e-12);
    EXPECT_NEAR(values[0][1] + (2.5 - 2.0) / 2.0 * (values[0][2] - values[0][1]), 10.0, 1e-12);

    // an own capacitance on an index value leaves that entry, none leaves all
    std::vector<std::vector<double>> on_index = {{10, 10, 14, 20}};
    extend_under_own(on_index, index_2, 2.0);
    EXPECT_NEAR(on_index[0][0], 8.0, 1e-12);
    EXPECT_EQ(on_index[0][1], 10.0);
    std::vector<std::vector<double>> none = {{10, 11, 14, 20}};
    extend_under_own(none, index_2, 0.0);
    EXPECT_EQ(none[0], (std::vector<double>{10, 11, 14, 20}));
    extend_under_own(none, index_2, 0.5);
    EXPECT_EQ(none[0], (std::vector<double>{10, 11, 14, 20}));

    std::vector<std::vector<double>> over = {{10, 10, 10, 10}};
    EXPECT_NE(error_of([&] { extend_under_own(over, index_2, 8.0); }).find("no load of the index lies above"),
              std::string::npos);
}

TEST(OwnLoad, TableTakesTheOwnCapacitanceOfItsEdge) {
    for (const PinCapacitance own : {PinCapacitance{0.003, 0.002}, PinCapacitance{0.002, 0.003}}) {
        EXPECT_EQ(table_own_pf(own, "cell_rise"), own.rise_pf);
        EXPECT_EQ(table_own_pf(own, "rise_transition"), own.rise_pf);
        EXPECT_EQ(table_own_pf(own, "cell_fall"), own.fall_pf);
        EXPECT_EQ(table_own_pf(own, "fall_transition"), own.fall_pf);
    }
}

// ---------------------------------------------------------------------------
// Written Liberty
// ---------------------------------------------------------------------------

TEST(OwnLoad, WrittenCapacitanceOfAThreeStateOutput) {
    LibCell cell;
    cell.name        = "keld_stand_in";
    cell.source_file = "stand_in.lib";
    Pin y;
    y.name      = "Y";
    y.direction = "output";
    Pin z       = y;
    z.name             = "Z";
    z.three_state      = "(TE_B)";
    z.rise_capacitance = 0.0031;
    z.fall_capacitance = 0.0029;
    cell.pins = {y, z};

    const PinCapacitance own = own_capacitance(cell, "Z");
    EXPECT_DOUBLE_EQ(own.rise_pf, 0.0031);
    EXPECT_DOUBLE_EQ(own.fall_pf, 0.0029);
    EXPECT_DOUBLE_EQ(own_capacitance(cell, "Y").rise_pf, 0.0);
    EXPECT_NE(error_of([&] { own_capacitance(cell, "Q"); }).find("has no output Q"), std::string::npos);
    cell.pins[1].fall_capacitance = 0.0;
    EXPECT_NE(error_of([&] { own_capacitance(cell, "Z"); }).find("no positive rise_capacitance"), std::string::npos);
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

// A-Z at 0.0106732 pF with own capacitances of 3 and 2 fF runs each edge on
// the capacitor that a plain deck holds at 7.6732 fF for the rise and
// 8.6732 fF for the fall: a second simulation of each, within 0.1%
TEST(OwnLoadRealNgspice, EachEdgeRunsOnItsOwnCapacitor) {
    const EbufnCell cell("own_load_real");
    const DeckPlan own = cell.plan(TimingType::combinational, 0.122474, 0.0106732, true);
    DeckPlan plain     = cell.plan(TimingType::combinational, 0.122474, 0.0106732 - own_rise, false);
    ASSERT_EQ(plain.points.size(), 1u);
    plain.points.push_back(plain.points[0]);
    plain.points[1].load_pf = 0.0106732 - own_fall;
    const std::vector<DeckResult> results =
        run_decks({deck_job(cell.settings, own, "tt_025C_1v80/ebufn_2/A-Z/own"),
                   deck_job(cell.settings, plain, "tt_025C_1v80/ebufn_2/A-Z/plain")},
                  cell.run);
    const auto edge = [](const std::vector<DeckMeasure>& measures, std::size_t point, bool rise) {
        for (const auto& measure : measures)
            if (measure.point == point && measure.rise == rise) return measure.value;
        throw InputError("no edge");
    };
    const std::vector<DeckMeasure> with_own = read_deck(cell.settings, own, results.at(0));
    const std::vector<DeckMeasure> direct   = read_deck(cell.settings, plain, results.at(1));
    const EdgeResult rise = edge(direct, 0, true);
    const EdgeResult fall = edge(direct, 1, false);
    EXPECT_NEAR(edge(with_own, 0, true).delay_ns, rise.delay_ns, 1e-3 * rise.delay_ns);
    EXPECT_NEAR(edge(with_own, 0, true).transition_ns, rise.transition_ns, 1e-3 * rise.transition_ns);
    EXPECT_NEAR(edge(with_own, 0, false).delay_ns, fall.delay_ns, 1e-3 * fall.delay_ns);
    EXPECT_NEAR(edge(with_own, 0, false).transition_ns, fall.transition_ns, 1e-3 * fall.transition_ns);

    // the two capacitors differ enough that a swapped edge would miss
    EXPECT_GT(std::fabs(edge(direct, 1, true).delay_ns - rise.delay_ns), 5e-3 * rise.delay_ns);
}

// The same enable deck with its capacitor's alter made a comment keeps the
// index load on Z, and the readback fails it
TEST(OwnLoadRealNgspice, DeckWhoseCapacitorStaysFails) {
    const EbufnCell cell("own_load_stuck");
    const DeckPlan plan = cell.plan(TimingType::three_state_enable, 0.122474, 0.0106732, true);
    DeckJob job         = deck_job(cell.settings, plan, "tt_025C_1v80/ebufn_2/TE_B-Z/stuck");
    const std::size_t at = job.text.find("  alter @cload[capacitance] = cload_set");
    ASSERT_NE(at, std::string::npos);
    job.text.replace(at, 2, "* ");
    const std::string message = run_error_of([&] { run_decks({job}, cell.run); });
    EXPECT_NE(message.find("the capacitor read back at 1.06732E-14 F"), std::string::npos) << message;
}
