// ---------------------------------------------------------------------------
// three_state_decks.h  Three-state enable and disable deck kinds
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "sim/deck_plan.h"
#include "sim/deck_settings.h"
#include "sim/runner.h"

namespace keld {

// ---------------------------------------------------------------------------
// Start rules
// ---------------------------------------------------------------------------

// An enable edge starts with the output held at the rail opposite its final
// level by a conductance that falls to zero between these times, within the
// pre-roll; the start level and the hold are read at enable_start_at_s
inline constexpr double hold_siemens         = 1e-3;
inline constexpr double hold_release_from_s  = 2e-12;
inline constexpr double hold_release_to_s    = 8e-12;
inline constexpr double enable_start_at_s    = 1.5e-11;

// A disable edge starts from the level that the operating point drives with
// pull_ohms to the rail opposite it, read at disable_start_at_s, and its
// delay ends when the output has moved move_share of VDD away from it. The
// pilot guesses its delay as decay_share of the pull times the load.
inline constexpr double pull_ohms          = 10000;
inline constexpr double move_share         = 0.1;
inline constexpr double decay_share        = 0.25;
inline constexpr double disable_start_at_s = 1.9e-11;

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

// One line a point: the enabling edge of the related pin, whose output edge
// follows the level that the point's side state drives. Throws RunError
// naming the deck and point for a slew or load that is not positive.
DeckJob enable_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name);

// Every line must be the planned point in order, released from its hold
// before the edge, started within the settle limit of the rail opposite its
// final level and settled on that level, with a positive transition and an
// output that crosses after the input began to move. Throws RunError naming
// the deck, point and value.
std::vector<DeckMeasure> read_enable_lines(const DeckSettings& settings, const DeckPlan& plan,
                                           const std::vector<std::string>& lines, const std::string& name);

// One line a point: the disabling edge of the related pin. cell_fall is the
// 1-to-Z edge, cell_rise the 0-to-Z edge.
DeckJob disable_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name);

// Every line must be the planned point in order, with its driven level on
// its own side of VDD/2, the threshold taken from that printed level, the
// output moved past it by the window's end, the pull at the opposite rail
// and a delay after the input began to move. Throws RunError naming the deck,
// point and value.
std::vector<DeckMeasure> read_disable_lines(const DeckSettings& settings, const DeckPlan& plan,
                                            const std::vector<std::string>& lines, const std::string& name);

}  // namespace keld
