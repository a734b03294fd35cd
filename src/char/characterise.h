// ---------------------------------------------------------------------------
// characterise.h  Characterisation of cells at corners
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/build_paths.h"
#include "base/library_config.h"
#include "char/refine.h"
#include "kit/kit_paths.h"
#include "sim/runner.h"

namespace keld {

struct CharacteriseOptions {
    std::string root = ".";              // project root; decks are found from here
    BuildPaths build;
    unsigned jobs = 0;                   // 0: every core
    int max_passes = kRefineMaxPasses;   // grid checks with insertion; 0 keeps the kit grid, unprobed
    std::string ngspice = "ngspice";
    std::string library_set;             // empty: library.toml's cells; else the subset's folder name
};

// Characterises the cells at the corners and writes their netlists, α
// tables, one Liberty file per corner and the refinement report under the
// build folder. When any step fails, every file that the run replaced is put
// back as it was. Returns the refinement report lines.
std::vector<std::string> characterise(const LibraryConfig& config, const std::vector<std::string>& cells,
                                      const std::vector<std::string>& corners, const CharacteriseOptions& options);

// Liberty file of a corner and the refinement report, in the library set's
// own folder when the run is not on library.toml's cells
std::string liberty_path(const CharacteriseOptions& options, const std::string& corner);
std::string refinement_report_path(const CharacteriseOptions& options);

// ngspice processor time by corner and cell, beside the refinement report
std::string cost_report_path(const CharacteriseOptions& options);

// Runner settings of a characterisation
RunnerOptions runner_options(const KitPaths& kit, const CharacteriseOptions& options);

}  // namespace keld
