// ---------------------------------------------------------------------------
// netlist_check.h  Gate offset sources of aged netlists
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "base/build_paths.h"
#include "base/library_config.h"
#include "kit/cell.h"

namespace keld {

// One written aged netlist, the kit subcircuit it came from and the shift
// each PMOS instance must carry, recomputed apart from the file.
struct NetlistExpectation {
    std::string path;
    Subckt kit;
    std::map<std::string, double> dvth_v;
};

// Offset tolerance: 1e-6 of the expected shift, at least 1e-9 V
constexpr double netlist_offset_relative = 1e-6;
constexpr double netlist_offset_floor_v  = 1e-9;

// One item per aged corner and cell, at the path the netlist writer uses,
// with each PMOS shift recomputed from the stress analysis and the model.
// Fresh corners are passed over. Throws InputError for a kit file or cell
// that cannot be read.
std::vector<NetlistExpectation> aged_netlist_expectations(const LibraryConfig& config,
                                                          const std::vector<std::string>& cells,
                                                          const std::vector<std::string>& corners,
                                                          const BuildPaths& build);

// Prints one line per instance and returns non-zero on any miss or on any
// netlist that cannot be read or parsed.
int run_check_netlist(const std::vector<NetlistExpectation>& items, std::ostream& out);

}  // namespace keld
