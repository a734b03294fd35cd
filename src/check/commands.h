// ---------------------------------------------------------------------------
// commands.h  Netlist, sense, disable and derate check commands
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld check netlist, sense, disable and derates, under the check command
Command add_check_netlist_command(CLI::App& check);
Command add_check_sense_command(CLI::App& check);
Command add_check_disable_command(CLI::App& check);
Command add_check_derates_command(CLI::App& check);

}  // namespace keld
