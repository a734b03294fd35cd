// ---------------------------------------------------------------------------
// deck_text.h  Template values and line checks of every kind
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "sim/deck_plan.h"
#include "sim/deck_settings.h"
#include "sim/measure.h"
#include "sim/runner.h"

namespace keld {

// ---------------------------------------------------------------------------
// Template values
// ---------------------------------------------------------------------------

// The kit, the cell and its netlist at the corner, the driven pin and the
// side inputs, which every template holds
std::map<std::string, std::string> common_values(const DeckSettings& settings, const DeckCell& cell,
                                                 const std::vector<PinState>& states, const std::string& pin,
                                                 const std::string& name);

// Output edge per unit load (s/F) of a pilot's guess, the one input of the
// arc decks' window rule that keld gives them: the largest load is taken to
// give about the library's default maximum transition
double transition_per_load(const DeckSettings& settings, const DeckPlan& plan);

// The step study's reference tightens the relative tolerance; a run keeps ngspice's
std::string options_text(const DeckSettings& settings);

// OFFSET_VECTORS, OFFSET_ALTER and OFFSET_READ of an arc template: the
// plan's offset schedule, each point's set altered on the flattened source
// names (v.xdut.vx0_age) and read back into its line. Each is empty for a
// plan without a schedule, so that such a deck's text is unchanged. Throws
// InputError naming the deck for a point without a set, a set of the wrong
// size or a value that is not finite.
std::map<std::string, std::string> offset_values(const DeckPlan& plan, const std::string& name);

// The output's own capacitance of a plan, for each output edge, which the
// capacitor leaves out of every point's load: OWN_LOAD, OWN_READ and, for
// the combinational kind, OWN_LOAD_EDGE and OWN_READ_EDGE. Each is empty for
// a plan without one, so that such a deck's text is unchanged. A
// combinational deck sets its capacitor before each input edge from the
// output edge that follows it; a three-state deck once a point, from the
// level that its side state drives. Throws InputError for an own
// capacitance that is negative, not finite or given for one edge alone.
std::map<std::string, std::string> own_load_values(const DeckPlan& plan, const std::string& name);

// The own capacitance of an output edge
double own_capacitance_pf(const DeckPlan& plan, bool output_rise);

// The capacitor of a load: the load less the output's own capacitance, or
// none where the load is not larger. A kit index can lie under a measured
// own capacitance (ebufn_2's first, 3.2537 fF, under Z's 3.51 fF rise at
// 125 C), and ngspice's time step stalls on a negative capacitor, so such
// a point runs the output alone and its table entry is extended
// (extend_under_own of char/tables).
double capacitor_pf(double load_pf, double own_pf);

// ---------------------------------------------------------------------------
// Jobs
// ---------------------------------------------------------------------------

using ValueCheck = std::function<void(const DeckSettings& settings, const std::vector<std::string>& lines)>;

// A job of lines_per_point lines for each labelled point. The value check
// keeps the settings without the template texts.
DeckJob job_of(const DeckSettings& settings, const DeckCell& cell, const std::string& name, std::string text,
               std::vector<std::string> point_labels, std::size_t lines_per_point, ValueCheck check);

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

[[noreturn]] void point_fault(const std::string& name, std::size_t index, const std::string& label,
                              const std::string& cause);

// "side B=1, " or nothing for a cell without side inputs
std::string side_label(const PinState& state);

// A slew or load that is not a positive number never reaches a deck
void check_positive(double slew_ns, double load_pf, const std::string& name, std::size_t index,
                    const std::string& label);

// A transient's planned time points must be a positive count within the limit
void check_time_points(double planned, const std::string& name, std::size_t index, const std::string& label,
                       const std::string& what);

// Every side source read back at its state's level, and the high level of
// the input waveform, where the line holds one, at VDD
void check_readback(const MeasureLine& line, const std::string& name, std::size_t index, const std::string& label,
                    double vdd, const PinState& state);

// Every offset source read back at the value of the point's set, and the
// set's number; a plan without a schedule wants no offset fields
void check_offset_readback(const MeasureLine& line, const DeckPlan& plan, const DeckPoint& point,
                           const std::string& name, std::size_t index, const std::string& label);

// The capacitor read back at the point's load less the own capacitance of
// the line's output edge, and that capacitance printed as planned; a plan
// without one wants no such fields
void check_own_load(const MeasureLine& line, const DeckPlan& plan, const DeckPoint& point, bool output_rise,
                    const std::string& name, std::size_t index, const std::string& label);

// Line `line_number` (1-based) must be of point `index` at its planned state,
// slew and load, and hold the output edge expected
void check_planned_point(const MeasureLine& line, std::size_t line_number, std::size_t index, const DeckPoint& point,
                         const std::string& edge, const std::string& name, const std::string& label);

// The input ramp read back: its value count, its length (the slew over the
// slew span) within the printing's six digits
void check_ramp_readback(const MeasureLine& line, double pwl_values, double slew_ns, double slew_span,
                         const std::string& name, std::size_t index, const std::string& label);

// "side B=1, slew 0.01 ns, load 0.0005 pF"
std::string point_label(const DeckPlan& plan, const DeckPoint& point);

// A deck's KELD lines, parsed, once their count is the planned one
std::vector<MeasureLine> planned_lines(const std::vector<std::string>& lines, std::size_t planned,
                                       const std::string& name);

}  // namespace keld
