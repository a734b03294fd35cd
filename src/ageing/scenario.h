// ---------------------------------------------------------------------------
// scenario.h  Start-up checks and header lines of corners
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "ageing/nbti.h"
#include "base/library_config.h"
#include "base/selection.h"

namespace keld {

// Reads library.toml and checks it before any stage runs: the kit name, the
// calibration of the assumed parameter set, and the model's long-time slope
// at every aged corner's stress temperature. Throws InputError.
LibraryConfig read_checked_config(const std::string& path);

// The checked configuration of a selection, with its cells and corners
struct CheckedSelection {
    LibraryConfig config;
    Chosen chosen;
};
CheckedSelection read_checked_selection(const Selection& selection);

// Lines that name a corner's netlist: the kit subcircuit unchanged for a
// fresh corner, and for an aged one its scenario, the exponent, the parameter
// file with its hash and the line that the values are assumed
std::vector<std::string> scenario_lines(const LibraryConfig& config, const Corner& corner,
                                        const NbtiParams& params);

}  // namespace keld
