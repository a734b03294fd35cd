// ---------------------------------------------------------------------------
// comb_deck.h  Combinational arc deck kind
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "sim/deck_plan.h"
#include "sim/deck_settings.h"
#include "sim/runner.h"

namespace keld {

// ---------------------------------------------------------------------------
// Limits and window
// ---------------------------------------------------------------------------

// The output must start within this share of VDD of one rail and end
// within it of the other. A deck doubles a point's window, up to its run
// count, to get there.
inline constexpr double settle_share       = 0.001;
inline constexpr int    max_runs_per_point = 5;

// The deck doubles a window while the output misses this share of the
// limit, so that a level it accepts stays inside the limit when printed to
// six digits
inline constexpr double settle_target = 0.9;

// Each edge is one transient from its DC operating point: a pre-roll of
// preroll_s, the ramp, then a window of window_base_s, the ramp, two delays
// and window_edges output edges of the point before (or the pilot's guess).
// The output's starting level is read at start_at_s. Each ramp is written as
// ramp_segments PWL segments so that its breakpoints resolve it.
inline constexpr double preroll_s     = 2e-11;
inline constexpr double start_at_s    = 1e-11;
inline constexpr double window_base_s = 5e-11;
inline constexpr int    window_edges  = 4;
inline constexpr int    ramp_segments = 20;

// An earlier edge that a point plans (DeckPoint::before) runs one ramp after
// the pre-roll and settles this long before the measured edge begins
inline constexpr double before_settle_s = 1e-9;

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

// Values that every arc kind's template holds: the kit, cell and side
// inputs, the point lists, and the window, step and run limits. One label a
// point is added to labels; a slew or load that is not positive throws
// RunError naming the deck and point.
std::map<std::string, std::string> arc_values(const DeckSettings& settings, const DeckPlan& plan,
                                              const std::string& name, std::vector<std::string>& labels);

// Two lines a point, the rising and the falling input edge. The window and
// step rule of every transient is the deck's own, and the deck stops a
// transient that plans more than max_time_points before it runs. Throws
// RunError naming the deck and point for a slew or load that is not
// positive and for an earlier edge on no input of the arc.
DeckJob comb_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name);

// Every line must be the planned point in order, started on one rail and
// settled on the other within the limit, with a positive transition and with
// the output crossing after the input began to move. Throws RunError naming
// the deck, point and value.
std::vector<DeckMeasure> read_comb_lines(const DeckSettings& settings, const DeckPlan& plan,
                                         const std::vector<std::string>& lines, const std::string& name);

}  // namespace keld
