// ---------------------------------------------------------------------------
// deck_plan.h  Deck kinds, planned points and measures
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "base/arc_kind.h"
#include "kit/cell.h"
#include "stress/logic_function.h"

namespace keld {

// ---------------------------------------------------------------------------
// Deck kinds
// ---------------------------------------------------------------------------

// An arc kind or the pin capacitance. Each has one template in decks/ and
// one entry in the table of src/sim/deck_kinds.cpp that fills it and reads
// its lines. A study or a derate table is a plan over these kinds, never a
// kind of its own.
enum class DeckKind { combinational, three_state_enable, three_state_disable, pin_capacitance };

// ---------------------------------------------------------------------------
// Plans
// ---------------------------------------------------------------------------

// The cell at one corner, as its corner netlist
struct DeckCell {
    std::string cell;
    double temperature_c = 25.0;
    std::string netlist;
    const Subckt* subckt = nullptr;
    const LibCell* kit_cell = nullptr;
};

// One point of a deck: a side state, an input slew and a load. A pilot
// leads the points of its load and state. A point may plan an earlier edge
// that settles before the measured one: a return edge of the related pin,
// or an edge of one side input into its state. The tables never plan one.
// A derate plan gives each point one set of its offset schedule.
struct DeckPoint {
    int state;
    double slew_ns;
    double load_pf;
    bool pilot;
    std::string before = "";            // empty, the related pin or a side input
    int offsets = -1;                   // index into DeckPlan::offset_sets; -1 without a schedule
};

// One deck: the points of one timing group, or the side states of one input
// pin for the pin capacitance (one point per state, all at one slew and load)
struct DeckPlan {
    DeckKind kind = DeckKind::combinational;
    DeckCell cell;
    std::string related_pin;            // the driven input
    std::string output;                 // the arc's output; empty for the pin capacitance
    TimingSense timing_sense = TimingSense::positive_unate;
    std::vector<PinState> side_states;
    std::vector<int> driven_levels;     // three-state kinds: the level each side state drives
    double largest_load_pf = 0.0;       // the arc's largest index load
    std::vector<DeckPoint> points;

    // A point's load is the net's total capacitance, as the index gives it.
    // The output's own capacitance for each output edge, which a timing
    // tool adds to the net, is taken off it on the capacitor; both are zero
    // for an output that the written Liberty gives no capacitance.
    double own_rise_pf = 0.0;
    double own_fall_pf = 0.0;

    // Offset schedule of a derate plan: the PMOS instances of the netlist's
    // gate offset sources, and sets of their voltages (one value an
    // instance), each set with alter before the points that name it
    std::vector<std::string> offset_instances;
    std::vector<std::vector<double>> offset_sets;
    std::string arc_name() const { return keld::arc_name(related_pin, output); }
};

// ---------------------------------------------------------------------------
// Measures
// ---------------------------------------------------------------------------

struct EdgeResult {
    double delay_ns      = 0.0;
    double transition_ns = 0.0;
};

// One measured edge of one planned point: the output edge of an arc, or the
// input edge of a pin capacitance, whose value is capacitance_pf
struct DeckMeasure {
    std::size_t point = 0;              // index into DeckPlan::points
    bool rise = false;
    EdgeResult value;
    double capacitance_pf = 0.0;
};

}  // namespace keld
