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

// The step study's reference tightens the relative tolerance; a run keeps ngspice's
std::string options_text(const DeckSettings& settings);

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

// A deck's KELD lines, parsed, once their count is the planned one
std::vector<MeasureLine> planned_lines(const std::vector<std::string>& lines, std::size_t planned,
                                       const std::string& name);

}  // namespace keld
