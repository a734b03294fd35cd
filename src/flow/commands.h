// ---------------------------------------------------------------------------
// commands.h  Commands that wire the stages together
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld characterise: netlists, characterisation, Liberty and reports
Command add_characterise_command(CLI::App& app);

// keld study step: netlists and the step divisor study
Command add_study_command(CLI::App& app);

// keld netlists: the kit inputs checked, then the fresh and aged netlists
// (and α tables) of a selection, put back when any fails
Command add_netlists_command(CLI::App& app);

}  // namespace keld
