// ---------------------------------------------------------------------------
// commands.h  Netlist command
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld netlists
Command add_netlists_command(CLI::App& app);

}  // namespace keld
