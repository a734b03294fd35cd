// ---------------------------------------------------------------------------
// deck_settings.h  Settings and templates shared by every deck kind
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

#include "base/build_paths.h"
#include "base/library_config.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "sim/deck_plan.h"

namespace keld {

// Time points (window over step) that one transient may plan
inline constexpr double max_time_points = 1000000;

// The step divisor has no default: library.toml gives each cell's rule, or
// the step study gives each candidate's
struct DeckSettings {
    double vdd       = 0.0;
    int step_divisor = 0;
    bool step_from_ramp = false;    // the step is also held under the ramp over the divisor
    double reltol = 0.0;            // .option reltol when positive; ngspice's default at 0
    const LibHeader* header = nullptr;
    std::string model_lib;
    std::map<DeckKind, std::string> templates;   // text of each built kind's template
    double slew_span = 0.0;         // share of the swing between the slew thresholds
    std::string run_dir;
    std::string kit_version_file;   // keys the cache to the kit's release, where the kit has one
};

// Reads the template of every built kind from the project root. Throws
// InputError naming the kit Liberty when its rise and fall slew thresholds
// differ, and naming the setting for a divisor or VDD that is not positive.
DeckSettings deck_settings(double vdd, const StepRule& rule, const LibHeader& header, const KitPaths& kit,
                           const std::string& root, const BuildPaths& build);

// The settings of each cell at its own step rule of library.toml. Throws
// InputError naming a cell without one.
std::map<std::string, DeckSettings> cell_settings(const LibraryConfig& config, const std::vector<std::string>& cells,
                                                  const LibHeader& header, const KitPaths& kit,
                                                  const std::string& root, const BuildPaths& build);

}  // namespace keld
