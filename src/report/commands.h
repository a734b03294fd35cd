// ---------------------------------------------------------------------------
// commands.h  Report commands
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld report library
Command add_report_library_command(CLI::App& app);

}  // namespace keld
