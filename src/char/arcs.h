// ---------------------------------------------------------------------------
// arcs.h  Timing arcs of a kit cell and their side states
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "kit/cell.h"
#include "stress/logic_function.h"

namespace keld {

// One timing group of the kit, with the side states that sensitise it
struct ArcPlan {
    std::string output;
    std::string related_pin;
    std::string timing_sense;        // positive_unate or negative_unate
    std::string timing_type;         // combinational
    std::vector<PinState> side_states;
    std::vector<double> index_1;     // kit slews, ns
    std::vector<double> index_2;     // kit loads, pF
    std::string name() const { return related_pin + "-" + output; }
};

// Every timing group of the kit cell. A timing type that KELD cannot build
// yet, or a sense that disagrees with the function, throws InputError naming
// the cell and the arc.
std::vector<ArcPlan> plan_arcs(const LibCell& kit_cell);

}  // namespace keld
