// ---------------------------------------------------------------------------
// deck_kinds.h  Table of deck kinds and their one dispatch
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "sim/deck_plan.h"
#include "sim/deck_settings.h"
#include "sim/runner.h"

namespace keld {

// One entry a kind: its template, the lines a point prints, how a plan fills
// the template and how its lines are read and checked
struct DeckKindEntry {
    DeckKind kind;
    const char* name;                   // combinational, pin_capacitance
    const char* template_file;          // relative to the project root
    std::size_t lines_per_point;
    DeckJob (*job)(const DeckSettings& settings, const DeckPlan& plan, const std::string& name);
    std::vector<DeckMeasure> (*read)(const DeckSettings& settings, const DeckPlan& plan,
                                     const std::vector<std::string>& lines, const std::string& name);
    std::vector<std::string> tables;    // the Liberty tables it measures; an arc's others are scalar zero
};

// Every built kind, in table order
const std::vector<DeckKindEntry>& deck_kinds();

// The entry of a kind. Throws InputError naming the kind when it has none
// (three_state_enable and three_state_disable are not built yet).
const DeckKindEntry& deck_kind(DeckKind kind);

// The entry of a kind by its name. Throws InputError naming an unknown name.
const DeckKindEntry& deck_kind_named(const std::string& name);

// Name of a kind, built or not
const char* deck_kind_name(DeckKind kind);

// The plan's job and the measures of its lines, through its kind's entry
DeckJob deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name);
std::vector<DeckMeasure> read_deck(const DeckSettings& settings, const DeckPlan& plan, const DeckResult& result);

}  // namespace keld
