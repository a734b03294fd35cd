// ---------------------------------------------------------------------------
// cell_model.h  Liberty cells and corner headers from measured data
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "ageing/nbti.h"
#include "base/build_paths.h"
#include "base/library_config.h"
#include "kit/cell.h"
#include "liberty/writer.h"

namespace keld {

// The kit cell's name, area, footprint, supply pins and pin strings, with
// the measured capacitance of every pin that has one and the measured timing
// groups of each output in the order given. An output's max_capacitance is
// its largest index load, and an input's max_transition the library default.
LibCell measured_cell(const LibCell& kit_cell, const std::map<std::string, PinCapacitance>& capacitance,
                      const std::map<std::string, std::vector<TimingGroup>>& timing, double default_max_transition);

// Name, conditions and header comment of one corner's Liberty file, which
// names the set's netlist folder and the kit netlist file with its SHA-256;
// a kit path under pdk_root is written from $PDK_ROOT, so that the header
// names no folder of one machine
LibertyCorner corner_header(const LibraryConfig& config, const Corner& corner, const LibHeader& header,
                            const NbtiParams& params, const BuildPaths& build, const std::string& kit_netlist,
                            const std::string& pdk_root = "");

// True when a cell has an output with a three_state expression
bool has_three_state_output(const std::vector<LibCell>& cells);

// Header lines that define the three-state arcs as KELD measures them
std::vector<std::string> three_state_header_lines();

}  // namespace keld
