// ---------------------------------------------------------------------------
// characterise.h  Characterisation of cells at corners
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "ageing/nbti.h"
#include "base/build_paths.h"
#include "base/library_config.h"
#include "base/selection.h"
#include "char/arc_work.h"
#include "char/refine.h"
#include "char/run_plans.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "sim/runner.h"

namespace keld {

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------

// Kit files, cells and the assumed parameter set, read once
struct KitInputs {
    KitPaths paths;
    KitLibrary library;
    NbtiParams params;
    std::map<std::string, Subckt> subckts;
};

// Reads the kit's Liberty and netlists of the cells and the parameter file,
// and checks every cell's function against its netlist before any netlist
// is written. Throws InputError naming the cell.
KitInputs read_kit_inputs(const LibraryConfig& config, const std::vector<std::string>& cells);

// Netlist of each (corner, cell), as the netlist writer wrote it
using CornerNetlists = std::map<std::pair<std::string, std::string>, std::string>;

struct CharacteriseOptions {
    std::string root = ".";              // project root; decks are found from here
    BuildPaths build;
    unsigned jobs = 0;                   // 0: every core
    int max_passes = kRefineMaxPasses;   // grid checks with insertion; 0 keeps the kit grid, unprobed
    std::string ngspice = "ngspice";
};

// ---------------------------------------------------------------------------
// Characterisation
// ---------------------------------------------------------------------------

// Work items of a run, with their measured tables, the refinement report
// lines and the ngspice cost. Work items hold their deck plans by address,
// so each is allocated once.
struct Characterisation {
    std::vector<std::unique_ptr<ArcWork>> arcs;
    std::vector<std::unique_ptr<CapWork>> caps;
    std::vector<std::string> refinement;
    CostTable costs;
    double wall_seconds = 0.0;
};

// Plans the arcs and input capacitances of each chosen cell at the corners
// that it runs at, runs the passes and returns the measured work. Writes no file but the runner's
// cache.
Characterisation characterise(const LibraryConfig& config, const KitInputs& kit, const Chosen& chosen,
                              const CornerNetlists& netlists, const CharacteriseOptions& options);

// Measured timing groups of each output and capacitance of each input of one
// cell at one corner, in the kit's arc order
struct CellMeasures {
    std::map<std::string, PinCapacitance> capacitance;
    std::map<std::string, std::vector<TimingGroup>> timing;
};
CellMeasures cell_measures(const Characterisation& run, const Corner& corner, const std::string& cell);

// ---------------------------------------------------------------------------
// Paths and settings
// ---------------------------------------------------------------------------

// Liberty file of a corner and the refinement report, in the set's own
// folder when the run is not on library.toml's cells (options.build.set)
std::string liberty_path(const CharacteriseOptions& options, const std::string& corner);
std::string refinement_report_path(const CharacteriseOptions& options);

// ngspice processor time by corner and cell, beside the refinement report
std::string cost_report_path(const CharacteriseOptions& options);
std::string cost_text(const CostTable& table, double wall_seconds, unsigned workers);

// Runner settings of a characterisation
RunnerOptions runner_options(const KitPaths& kit, const CharacteriseOptions& options);

}  // namespace keld
