// ---------------------------------------------------------------------------
// commands.h  Characterisation and step study commands
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld characterise
Command add_characterise_command(CLI::App& app);

// keld study step
Command add_study_command(CLI::App& app);

}  // namespace keld
