// ---------------------------------------------------------------------------
// arc_work.h  Work items, point planning and refinement passes
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "base/library_config.h"
#include "char/arcs.h"
#include "char/refine.h"
#include "char/run_plans.h"
#include "char/tables.h"
#include "sim/deck_plan.h"

namespace keld {

// ---------------------------------------------------------------------------
// Work items
// ---------------------------------------------------------------------------

// One timing group of one cell at one corner, with its own index per table
struct ArcWork {
    DeckCell cell;
    const Corner* corner = nullptr;
    ArcPlan arc;
    std::map<std::string, std::vector<double>> index_1;
    std::map<std::string, std::vector<double>> index_2;
    ArcResults results;
    PinCapacitance own;                 // the output's own, left off each load's capacitor
};

// The kit's index on every table
ArcWork arc_work(const DeckCell& cell, const Corner& corner, const ArcPlan& arc);

// One input pin of one cell at one corner, as a pin capacitance deck
struct CapWork {
    DeckPlan deck;
    const Corner* corner = nullptr;
    PinCapacitance measured;
};

// At the middle slew of the first arc's index and its smallest load, one
// point under each side state of the first arc that the pin drives. Throws
// InputError for an input that drives no arc.
CapWork cap_work(const DeckCell& cell, const Corner& corner, const std::string& pin,
                 const std::vector<ArcPlan>& arcs);

// A three-state output with its driver off: one point under each input
// state in which the three_state expression is true, at the middle slew of
// the first arc's index. Throws InputError for an expression that no state
// makes true.
CapWork three_state_cap_work(const DeckCell& cell, const Corner& corner, const Pin& output,
                             const std::vector<ArcPlan>& arcs);

// ---------------------------------------------------------------------------
// Decks of an arc
// ---------------------------------------------------------------------------

// Groups of (state, load), each led by its pilot at the kit's smallest slew,
// packed into decks of about points_per_deck points, of the arc's deck kind
std::vector<DeckPlan> plan_decks(const ArcWork& work, const std::vector<GridPoint>& needed, int points_per_deck);

// Stores every measured edge of a deck of the arc in its results
void store_arc_results(ArcWork& work, const DeckPlan& plan, const std::vector<DeckMeasure>& measures);

// The decks of plan_decks at the settings given, each storing into the work
// item. Decks are named CORNER/CELL/ARC/RUN/deckN, numbered within their arc
// and run, so that a deck's text and cache key do not depend on which other
// cells and corners run.
std::vector<PlannedDeck> arc_decks(ArcWork& work, const std::vector<GridPoint>& needed, int points_per_deck,
                                   const DeckSettings& settings, const std::string& run);

// ---------------------------------------------------------------------------
// Passes
// ---------------------------------------------------------------------------

std::vector<GridPoint> grid_points(const std::vector<double>& index_1, const std::vector<double>& index_2);

// Points that the arc still needs in this pass, each not yet simulated in
// every side state. Pass 0 takes the kit grid and, when refinement runs, its
// probes. A later pass checks every table's probes, inserts midpoints where
// one misses and adds one report line per table; on the last pass only the
// probes that became grid points are kept.
std::vector<GridPoint> points_needed(ArcWork& work, int pass, int max_passes, std::vector<std::string>& report);

}  // namespace keld
