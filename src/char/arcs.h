// ---------------------------------------------------------------------------
// arcs.h  Timing arcs of a kit cell and their side states
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/arc_kind.h"
#include "kit/cell.h"
#include "sim/deck_plan.h"
#include "stress/logic_function.h"

namespace keld {

// One timing group of the kit, with the side states that sensitise it and
// the deck kind that measures it
struct ArcPlan {
    std::string output;
    std::string related_pin;
    TimingSense timing_sense = TimingSense::positive_unate;   // positive_unate or negative_unate
    TimingType timing_type   = TimingType::combinational;
    DeckKind deck_kind       = DeckKind::combinational;
    std::vector<PinState> side_states;
    std::vector<int> driven_levels;  // three-state arcs: the level that each side state drives
    std::vector<double> index_1;     // kit slews, ns
    std::vector<double> index_2;     // kit loads, pF
    std::string name() const { return arc_name(related_pin, output); }
};

// Every timing group of the kit cell, planned by its timing type. A timing
// type that KELD cannot build yet, or a sense that disagrees with the
// function, throws InputError naming the cell and the arc.
std::vector<ArcPlan> plan_arcs(const LibCell& kit_cell);

// The capacitance that a timing tool adds to a net for the output pin that
// drives it, as a written Liberty gives it: a three-state output's rise and
// fall capacitance, zero for any other output. Throws InputError naming the
// file's cell and pin when a three-state output has no positive rise and
// fall capacitance.
PinCapacitance own_capacitance(const LibCell& written_cell, const std::string& output);

}  // namespace keld
