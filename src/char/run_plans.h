// ---------------------------------------------------------------------------
// run_plans.h  Plan, run and store: the one flow of every stage
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "sim/deck_plan.h"
#include "sim/deck_settings.h"
#include "sim/runner.h"

namespace keld {

// ---------------------------------------------------------------------------
// Decks of a run
// ---------------------------------------------------------------------------

// One deck: its plan, the settings it runs at, its name (which is part of
// its text and so of its cache key), and where its measures go
struct PlannedDeck {
    DeckPlan plan;
    const DeckSettings* settings = nullptr;
    std::string name;
    std::string corner;
    std::function<void(const DeckPlan& plan, const std::vector<DeckMeasure>& measures)> store;
};

// ---------------------------------------------------------------------------
// Cost
// ---------------------------------------------------------------------------

// ngspice work of one cell at one corner, summed over a run's decks
struct Cost {
    int decks          = 0;
    int cache_hits     = 0;
    std::size_t points = 0;
    double cpu_seconds = 0.0;
};

// Keyed by corner, then cell
using CostTable = std::map<std::pair<std::string, std::string>, Cost>;

// ---------------------------------------------------------------------------
// Flow
// ---------------------------------------------------------------------------

// Fills every deck's template through its kind, runs the decks through the
// runner and its cache, then reads each deck's lines through its kind and
// hands the measures to its store. A failure of any deck stores nothing and
// throws. Adds each deck to costs when given; returns the results in order.
std::vector<DeckResult> run_plans(const std::vector<PlannedDeck>& decks, const RunnerOptions& runner,
                                  CostTable* costs = nullptr);

}  // namespace keld
