// ---------------------------------------------------------------------------
// commands.h  Netlist and sense check commands
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld check netlist and keld check sense, under the check command
Command add_check_netlist_command(CLI::App& check);
Command add_check_sense_command(CLI::App& check);

}  // namespace keld
