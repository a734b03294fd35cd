// ---------------------------------------------------------------------------
// corner_netlist.h  Netlist of a cell at one corner
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

#include "base/build_paths.h"
#include "base/library_config.h"
#include "kit/cell.h"

namespace keld {

// Writes the fresh or aged netlist of one cell at one corner, and at an aged
// corner the α table of the stress analysis, and returns the netlist's path.
// The ΔVth of each PMOS is returned through dvth_v.
std::string write_corner_netlist(const LibraryConfig& config, const Corner& corner, const Subckt& netlist,
                                 const LibCell& kit_cell, const BuildPaths& build,
                                 std::map<std::string, double>* dvth_v = nullptr);

// ΔVth of every PMOS of the cell at an aged corner, from the stress analysis
// and the ageing model; empty at a fresh corner.
std::map<std::string, double> expected_dvth(const LibraryConfig& config, const Corner& corner,
                                            const Subckt& netlist, const LibCell& kit_cell);

}  // namespace keld
