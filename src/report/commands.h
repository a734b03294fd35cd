// ---------------------------------------------------------------------------
// commands.h  Report commands
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld report library, under the report command
Command add_report_library_command(CLI::App& report);

// keld report derates, under the report command
Command add_report_derates_command(CLI::App& report);

}  // namespace keld
