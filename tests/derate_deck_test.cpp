// ---------------------------------------------------------------------------
// derate_deck_test.cpp  Offset schedules of derate plans
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

#include "base/files.h"
#include "base/text.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/netlist_writer.h"
#include "sim/comb_deck.h"
#include "sim/deck_builder.h"
#include "sim/deck_kinds.h"
#include "sim/deck_text.h"
#include "sim/measure.h"
#include "sim/runner.h"
#include "test_support.h"

namespace {

using namespace keld;

// ---------------------------------------------------------------------------
// clkinv_8 with its offset netlist in a scratch build folder
// ---------------------------------------------------------------------------

struct OffsetCell {
    KitPaths kit;
    KitLibrary library;
    Subckt netlist;
    BuildPaths build;
    std::string netlist_path;
    DeckSettings settings;
    RunnerOptions run;

    explicit OffsetCell(const std::string& folder)
        : kit(kit_paths()),
          library(read_liberty(kit.liberty_tt, {"sky130_fd_sc_hd__clkinv_8"})),
          netlist(read_subckt(kit.spice, "sky130_fd_sc_hd__clkinv_8")),
          build{scratch_folder(folder)} {
        std::filesystem::remove_all(build.root);
        netlist_path = build.owner() + "/derates/netlists/sky130_fd_sc_hd__clkinv_8.sp";
        write_offset_netlist(netlist_path, netlist, {"offset netlist for the test " + folder});
        settings      = deck_settings(1.8, StepRule{20, 0.0}, library.header, kit, KELD_SOURCE_DIR, build);
        run.cache_dir = build.cache();
        run.run_dir   = build.run();
        run.model_lib = kit.model_lib;
        run.jobs      = 1;
        run.progress  = false;
    }

    // A-Y at the reference point (0.122474 ns, 0.0262825 pF) at 125 C, one
    // point a set, the first a pilot
    DeckPlan plan(const std::vector<double>& offsets) const {
        const LibCell& cell = library.cells.begin()->second;
        DeckPlan plan;
        plan.cell            = {cell.name, 125.0, netlist_path, &netlist, &cell};
        plan.related_pin     = "A";
        plan.output          = "Y";
        plan.timing_sense    = TimingSense::negative_unate;
        plan.side_states     = {PinState{}};
        plan.largest_load_pf = cell.find_pin("Y")->max_capacitance;
        for (const auto& device : netlist.devices)
            if (device.is_pfet()) plan.offset_instances.push_back(device.name);
        for (std::size_t set = 0; set < offsets.size(); ++set) {
            plan.offset_sets.push_back(std::vector<double>(plan.offset_instances.size(), offsets[set]));
            plan.points.push_back({0, 0.122474, 0.0262825, set == 0, "", static_cast<int>(set)});
        }
        return plan;
    }
};

MeasureLine line_of(const std::string& text) { return parse_measure_lines({text}, "derate_deck_test").at(0); }

}  // namespace

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

// A plan without a schedule fills the offset placeholders with nothing, so
// its deck is the text of the template without them, and the cache entries
// of the characterisation stay valid
TEST(OffsetSchedule, PlanWithoutScheduleLeavesTheDeckAsItWas) {
    const OffsetCell cell("offset_plain");
    DeckPlan plan = cell.plan({0.0});
    plan.offset_instances.clear();
    plan.offset_sets.clear();
    plan.points[0].offsets = -1;
    const std::string deck = comb_deck_job(cell.settings, plan, "plain").text;
    EXPECT_EQ(deck.find("offset"), std::string::npos);

    std::vector<std::string> labels;
    std::map<std::string, std::string> values = arc_values(cell.settings, plan, "plain", labels);
    for (const std::string key : {"OFFSET_VECTORS", "OFFSET_ALTER", "OFFSET_READ"}) {
        EXPECT_EQ(values.at(key), "");
    }
}

TEST(OffsetSchedule, EverySourceIsAlteredAndReadBack) {
    const OffsetCell cell("offset_text");
    const std::string deck = comb_deck_job(cell.settings, cell.plan({0.0, 0.04}), "text").text;
    EXPECT_NE(deck.find("compose p_offsets values 0 1 0"), std::string::npos);
    EXPECT_NE(deck.find("compose o_x19 values 0 0.04 0"), std::string::npos);
    EXPECT_NE(deck.find("alter v.xdut.vx19_age dc = offset_now"), std::string::npos);
    EXPECT_NE(deck.find("offset_X19=$&offset_read_x19"), std::string::npos);
    for (const auto& line : split_lines(deck)) EXPECT_FALSE(starts_with(trim(line), "alterparam")) << line;
}

TEST(OffsetSchedule, PointWithoutASetFails) {
    const OffsetCell cell("offset_no_set");
    DeckPlan plan = cell.plan({0.0, 0.04});
    plan.points[1].offsets = 2;
    EXPECT_NE(run_error_of([&] { offset_values(plan, "no_set"); }).find("names no set"), std::string::npos);
    plan.offset_sets[1].pop_back();
    plan.points[1].offsets = 1;
    EXPECT_NE(error_of([&] { offset_values(plan, "short_set"); }).find("holds 11 values for 12"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Lines
// ---------------------------------------------------------------------------

// Offsets that stay at the first set's values while the plan moves on, as
// alterparam without a reset leaves them, fail the deck
TEST(OffsetSchedule, OffsetsThatDidNotChangeFailTheDeck) {
    const OffsetCell cell("offset_lines");
    const DeckPlan plan = cell.plan({0.0, 0.04});
    std::string first = "KELD offsets=0", second = "KELD offsets=1", stuck = "KELD offsets=1";
    for (const auto& instance : plan.offset_instances) {
        first += " offset_" + instance + "=0";
        second += " offset_" + instance + "=0.04";
        stuck += " offset_" + instance + "=0";
    }
    check_offset_readback(line_of(first), plan, plan.points[0], "lines", 0, "set 0");
    check_offset_readback(line_of(second), plan, plan.points[1], "lines", 1, "set 1");
    EXPECT_NE(run_error_of([&] { check_offset_readback(line_of(stuck), plan, plan.points[1], "lines", 1, "set 1"); })
                  .find("read back at 0 V, not the set's 0.04 V"),
              std::string::npos);
    EXPECT_NE(run_error_of([&] { check_offset_readback(line_of(first), plan, plan.points[1], "lines", 1, "set 1"); })
                  .find("ran offset set 0, not 1"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

// clkinv_8 A-Y at 125 C, every PMOS offset by 0, 40 and 80 mV: the rise
// (pull-up) delay grows with the offset, by about 7% at 40 mV (design review
// finding 10 saw 26.34, 27.49 and 28.74 ps at 26 fF and another slew), and
// the fall stays within 1%
TEST(OffsetScheduleRealNgspice, AlterChangesTheOffsetsBetweenSets) {
    const OffsetCell cell("offset_real");
    const DeckPlan plan = cell.plan({0.0, 0.04, 0.08});
    const DeckJob job   = comb_deck_job(cell.settings, plan, "tt_125C_1v80/clkinv_8/A-Y/offsets");
    const std::vector<DeckResult> results   = run_decks({job}, cell.run);
    const std::vector<DeckMeasure> measures = read_deck(cell.settings, plan, results.at(0));
    ASSERT_EQ(measures.size(), 6u);
    double rise[3] = {0, 0, 0}, fall[3] = {0, 0, 0};
    for (const auto& measure : measures) (measure.rise ? rise : fall)[measure.point] = measure.value.delay_ns;
    EXPECT_GT(rise[1] / rise[0], 1.03);
    EXPECT_LT(rise[1] / rise[0], 1.12);
    EXPECT_GT(rise[2] / rise[1], 1.03);
    EXPECT_NEAR(fall[1] / fall[0], 1.0, 0.01);
    EXPECT_NEAR(fall[2] / fall[0], 1.0, 0.02);
}

// The same deck with its alter lines made comments keeps every offset at the
// netlist's 0 V, and the readback fails it at the first aged set
TEST(OffsetScheduleRealNgspice, DeckWhoseOffsetsStayFails) {
    const OffsetCell cell("offset_stuck");
    const DeckPlan plan = cell.plan({0.0, 0.04});
    DeckJob job         = comb_deck_job(cell.settings, plan, "tt_125C_1v80/clkinv_8/A-Y/stuck");
    std::size_t at = 0, count = 0;
    while ((at = job.text.find("  alter v.xdut.", at)) != std::string::npos) {
        job.text.replace(at, 2, "* ");
        ++count;
    }
    ASSERT_EQ(count, plan.offset_instances.size());
    const std::string message = run_error_of([&] { run_decks({job}, cell.run); });
    EXPECT_NE(message.find("read back at 0 V, not the set's 0.04 V"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Offset netlist
// ---------------------------------------------------------------------------

// Every PMOS of clkinv_8 (twelve, read from the kit line by line in the
// stress cases) gets a 0 V source on its renamed gate; no α is written
TEST(OffsetNetlist, EveryPmosHasAZeroSource) {
    const OffsetCell cell("offset_netlist");
    const std::string text = read_file_bytes(cell.netlist_path);
    std::size_t sources = 0;
    for (const auto& line : split_lines(text)) {
        if (!starts_with(line, "VX")) continue;
        ++sources;
        EXPECT_EQ(line.substr(line.rfind(' ') + 1), "0") << line;
    }
    EXPECT_EQ(sources, 12u);
    EXPECT_EQ(text.find("alpha"), std::string::npos);
    EXPECT_NE(text.find("X19 Y X19_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt"), std::string::npos);
    EXPECT_NE(text.find("VX19_age X19_aged_gate A 0\n"), std::string::npos);
}
