// ---------------------------------------------------------------------------
// kinds_test.cpp  Arc kinds and deck kinds, each dispatched once
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>

#include "base/arc_kind.h"
#include "base/errors.h"
#include "char/arcs.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "sim/deck_kinds.h"
#include "test_support.h"

namespace {

using namespace keld;

const std::string source_dir = KELD_SOURCE_DIR;

template <typename Call>
std::string input_error_of(Call call) {
    try {
        call();
    } catch (const InputError& error) {
        return error.what();
    }
    return "no InputError";
}

// ---------------------------------------------------------------------------
// Arc kinds
// ---------------------------------------------------------------------------

TEST(ArcKinds, LibertyNamesReadBack) {
    for (TimingType type : {TimingType::combinational, TimingType::three_state_enable, TimingType::three_state_disable})
        EXPECT_EQ(timing_type_named(liberty_name(type), "here"), type);
    for (TimingSense sense : {TimingSense::positive_unate, TimingSense::negative_unate, TimingSense::non_unate})
        EXPECT_EQ(timing_sense_named(liberty_name(sense), "here"), sense);
}

TEST(ArcKinds, UnknownSenseAndEmptyTypeFailNamed) {
    const std::string sense = input_error_of([] { timing_sense_named("binate", "cell inv pin Y"); });
    EXPECT_NE(sense.find("cell inv pin Y: timing_sense \"binate\""), std::string::npos) << sense;
    const std::string type = input_error_of([] { timing_type_named("", "cell inv pin Y"); });
    EXPECT_NE(type.find("cell inv pin Y: timing_type is empty"), std::string::npos) << type;
}

TEST(ArcKinds, OutputEdgeFollowsSense) {
    EXPECT_TRUE(output_rises(TimingSense::positive_unate, true));
    EXPECT_FALSE(output_rises(TimingSense::positive_unate, false));
    EXPECT_FALSE(output_rises(TimingSense::negative_unate, true));
    EXPECT_TRUE(output_rises(TimingSense::negative_unate, false));
    EXPECT_THROW(output_rises(TimingSense::non_unate, true), InputError);
}

// The kit's flip-flop arcs are read as other with their own names kept
TEST(ArcKinds, KitSetupArcReadAsOther) {
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    const KitLibrary kit = read_liberty(kit_paths().liberty_tt, {cell});
    std::set<std::string> others;
    for (const auto& pin : kit.cells.at(cell).pins)
        for (const auto& group : pin.timing)
            if (group.timing_type == TimingType::other) others.insert(group.other_type);
    EXPECT_TRUE(others.count("setup_rising")) << others.size();
    EXPECT_TRUE(others.count("rising_edge")) << others.size();
}

// A timing type that KELD does not characterise stops planning, naming the
// cell, the arc and the kit's own name of the type
TEST(ArcKinds, UnknownTimingTypeFailsPlanningNamed) {
    LibCell cell = read_liberty(source_dir + "/tests/cases/char/three_state.lib", {"sky130_fd_sc_hd__ebufn_1"})
                       .cells.at("sky130_fd_sc_hd__ebufn_1");
    TimingGroup& enable = cell.pins.back().timing.back();
    enable.timing_type  = TimingType::other;
    enable.other_type   = "setup_rising";
    const std::string message = input_error_of([&] { plan_arcs(cell); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__ebufn_1 TE_B-Z: timing_type setup_rising is not one that KELD "
                           "characterises"),
              std::string::npos)
        << message;
}

// ---------------------------------------------------------------------------
// Deck kinds
// ---------------------------------------------------------------------------

TEST(DeckKinds, TableHoldsEachBuiltKindOnceWithItsTemplate) {
    std::set<DeckKind> seen;
    for (const auto& entry : deck_kinds()) {
        EXPECT_TRUE(seen.insert(entry.kind).second) << entry.name;
        EXPECT_EQ(&deck_kind(entry.kind), &entry);
        EXPECT_EQ(&deck_kind_named(entry.name), &entry);
        EXPECT_TRUE(std::filesystem::is_regular_file(source_dir + "/" + entry.template_file)) << entry.template_file;
        EXPECT_GT(entry.lines_per_point, 0u);
    }
    EXPECT_TRUE(seen.count(DeckKind::combinational));
    EXPECT_TRUE(seen.count(DeckKind::pin_capacitance));
}

TEST(DeckKinds, UnknownKindNameFailsNamed) {
    const std::string message = input_error_of([] { deck_kind_named("derate"); });
    EXPECT_NE(message.find("unknown deck kind \"derate\""), std::string::npos) << message;
    EXPECT_NE(message.find("combinational"), std::string::npos) << message;
}

// Every kind of the enum has an entry; a value outside it fails named
TEST(DeckKinds, EveryKindIsBuilt) {
    for (DeckKind kind : {DeckKind::combinational, DeckKind::three_state_enable, DeckKind::three_state_disable,
                          DeckKind::pin_capacitance})
        EXPECT_EQ(deck_kind(kind).kind, kind);
    EXPECT_EQ(deck_kind(DeckKind::three_state_disable).lines_per_point, 1u);
    EXPECT_EQ(deck_kind(DeckKind::three_state_disable).tables, (std::vector<std::string>{"cell_rise", "cell_fall"}));
    const std::string message = input_error_of([] { deck_kind(static_cast<DeckKind>(99)); });
    EXPECT_NE(message.find("deck kind out of range"), std::string::npos) << message;
}

}  // namespace
