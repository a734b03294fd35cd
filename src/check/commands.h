// ---------------------------------------------------------------------------
// commands.h  Netlist, sense, disable, net-load and derate checks
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld check netlist, sense, disable, net-load and derates, under the check command
Command add_check_netlist_command(CLI::App& check);
Command add_check_sense_command(CLI::App& check);
Command add_check_disable_command(CLI::App& check);
Command add_check_net_load_command(CLI::App& check);
Command add_check_derates_command(CLI::App& check);

}  // namespace keld
