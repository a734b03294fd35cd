// ---------------------------------------------------------------------------
// wiring.h  Stages run in order, from netlists to Liberty
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/file_guard.h"
#include "base/library_config.h"
#include "base/selection.h"
#include "char/characterise.h"

namespace keld {

// Writes the netlist of every chosen cell at each corner that it runs at
// (and at an aged corner its α table), keeping each file in the guard
// before it is replaced
CornerNetlists write_netlists(const LibraryConfig& config, const KitInputs& kit, const Chosen& chosen,
                              const BuildPaths& build, FileGuard& guard);

// Kit inputs and netlist checks, the corners' temperatures checked in
// ngspice, the run lock, then netlists, characterisation, one Liberty file
// per corner, the refinement report and the cost report, all in the set's
// own folders (options.build.set). Nothing is written before the lock is
// held. When any step fails or a stop signal arrives, every file that the
// run replaced is put back as it was. Every corner's Liberty text is made
// before the first Liberty file is replaced. Returns the refinement report
// lines.
std::vector<std::string> characterise_and_write(const LibraryConfig& config, const Chosen& chosen,
                                                const CharacteriseOptions& options);

}  // namespace keld
