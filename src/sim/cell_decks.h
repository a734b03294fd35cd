// ---------------------------------------------------------------------------
// cell_decks.h  Arc and capacitance decks and their results
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "base/build_paths.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "sim/runner.h"
#include "stress/logic_function.h"

namespace keld {

// ---------------------------------------------------------------------------
// Limits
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

// Window and step of an arc point. Each edge is one transient from its DC
// operating point: a pre-roll of preroll_s, the ramp, then a window of
// window_base_s, the ramp, two delays and window_edges output edges of the
// point before (or the pilot's guess). The output's starting level is read
// at start_at_s. The step is the shorter output edge over the step divisor,
// and each ramp is written as ramp_segments PWL segments so that its
// breakpoints resolve it.
inline constexpr double preroll_s     = 2e-11;
inline constexpr double start_at_s    = 1e-11;
inline constexpr double window_base_s = 5e-11;
inline constexpr int    window_edges  = 4;
inline constexpr int    ramp_segments = 20;

// Time points (window over step) that one transient may plan. The arc deck
// checks every transient before it starts; the planner checks those known
// before a deck runs (each pilot's first run, every capacitance run).
inline constexpr double max_time_points = 1000000;

// ---------------------------------------------------------------------------
// Settings of a run
// ---------------------------------------------------------------------------

struct DeckSettings {
    double vdd       = 1.8;
    int step_divisor = 20;
    bool step_from_ramp = false;    // the step is also held under the ramp over the divisor
    double reltol = 0.0;            // .option reltol when positive (the step study's reference)
    const LibHeader* header = nullptr;
    std::string model_lib;
    std::string arc_template;       // text of decks/comb_arc.sp
    std::string cap_template;       // text of decks/pin_cap.sp
    double slew_span = 0.6;         // share of the swing between the slew thresholds
    std::string run_dir;
    std::string kit_version_file;   // keys the cache to the kit's release, where the kit has one
};

// Reads both templates from the project root. Throws InputError naming the
// kit Liberty when its rise and fall slew thresholds differ.
DeckSettings deck_settings(double vdd, int step_divisor, const LibHeader& header, const KitPaths& kit,
                           const std::string& root, const BuildPaths& build);

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

// The cell at one corner, as its corner netlist
struct DeckCell {
    std::string cell;
    double temperature_c = 25.0;
    std::string netlist;
    const Subckt* subckt = nullptr;
    const LibCell* kit_cell = nullptr;
};

struct DeckPoint {
    int state;
    double slew_ns;
    double load_pf;
    bool pilot;
};

// Points of one timing group in one deck
struct ArcDeck {
    DeckCell cell;
    std::string related_pin;
    std::string output;
    std::string timing_sense;           // positive_unate or negative_unate
    std::vector<PinState> side_states;
    double largest_load_pf = 0.0;       // the arc's largest index load
    std::vector<DeckPoint> points;
    std::string arc_name() const { return related_pin + "-" + output; }
};

// Side states of one input pin, at one slew, with every output loaded
struct CapDeck {
    DeckCell cell;
    std::string pin;
    std::vector<PinState> states;
    double slew_ns = 0.0;
    double load_pf = 0.0;
};

// Each job carries its value checks and point labels. Throws RunError naming
// the deck, point and count when a transient known at planning (a pilot's
// first run, a capacitance run) plans more than max_time_points.
DeckJob arc_deck_job(const DeckSettings& settings, const ArcDeck& deck, const std::string& name);
DeckJob cap_deck_job(const DeckSettings& settings, const CapDeck& deck, const std::string& name);

// Time points of a pilot's first transient, as the arc deck plans it
double pilot_time_points(const DeckSettings& settings, const ArcDeck& deck, const DeckPoint& point);

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

struct EdgeResult {
    double delay_ns      = 0.0;
    double transition_ns = 0.0;
};

// One output edge of one planned point
struct ArcMeasure {
    std::size_t point = 0;              // index into ArcDeck::points
    bool rise = false;                  // output edge
    EdgeResult value;
};

// Every line must be the planned point in order, settled within the limit,
// with a positive transition and with the output crossing after the input
// began to move. Throws RunError naming the deck, point and value.
std::vector<ArcMeasure> read_arc_deck(const DeckSettings& settings, const ArcDeck& deck, const DeckResult& result);
std::vector<ArcMeasure> read_arc_lines(const DeckSettings& settings, const ArcDeck& deck,
                                       const std::vector<std::string>& lines, const std::string& name);

// Largest rise and fall capacitance over the deck's side states. Throws
// RunError naming the deck, pin and state for a value that is not positive.
PinCapacitance read_cap_deck(const DeckSettings& settings, const CapDeck& deck, const DeckResult& result);
PinCapacitance read_cap_lines(const DeckSettings& settings, const CapDeck& deck,
                              const std::vector<std::string>& lines, const std::string& name);

// "side B=1, slew 0.01 ns, load 0.0005 pF"
std::string point_label(const ArcDeck& deck, const DeckPoint& point);

// Pin capacitance in pF from the charge (C) that the input source's current
// integrates to over one edge, divided by the swing (V)
double capacitance_from_charge(double charge_c, const std::string& edge, double vdd);

}  // namespace keld
