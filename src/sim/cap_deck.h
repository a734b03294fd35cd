// ---------------------------------------------------------------------------
// cap_deck.h  Pin capacitance deck kind
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "kit/cell.h"
#include "sim/deck_plan.h"
#include "sim/deck_settings.h"
#include "sim/runner.h"

namespace keld {

// One point per side state of the driven pin, every point at one slew and
// load; two lines a point, the rising and the falling input edge. Throws
// RunError naming the deck and point for points of unequal slew or load and
// for a transient over max_time_points.
DeckJob cap_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name);

// One measure per state and input edge, each a positive capacitance. Throws
// RunError naming the deck, pin and state.
std::vector<DeckMeasure> read_cap_lines(const DeckSettings& settings, const DeckPlan& plan,
                                        const std::vector<std::string>& lines, const std::string& name);

// Largest rise and fall capacitance over a deck's measures
PinCapacitance largest_capacitance(const std::vector<DeckMeasure>& measures);

// Pin capacitance in pF from the charge (C) that the input source's current
// integrates to over one edge, divided by the swing (V)
double capacitance_from_charge(double charge_c, const std::string& edge, double vdd);

}  // namespace keld
