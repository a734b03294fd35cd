// ---------------------------------------------------------------------------
// commands.h  Stress check command
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld check stress, under the check command
Command add_check_stress_command(CLI::App& check);

}  // namespace keld
