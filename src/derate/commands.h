// ---------------------------------------------------------------------------
// commands.h  Derate commands
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld derates: the derate decks, tables, scalar classes, Tcl and report of
// a selection's aged corners
Command add_derates_command(CLI::App& app);

// keld derate: one table reading by the interpolation rule, and with
// --simulate the direct ratio beside it
Command add_derate_command(CLI::App& app);

}  // namespace keld
