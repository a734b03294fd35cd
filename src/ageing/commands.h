// ---------------------------------------------------------------------------
// commands.h  Model check command
// ---------------------------------------------------------------------------
#pragma once

#include "base/command.h"

namespace keld {

// keld check model, under the check command
Command add_check_model_command(CLI::App& check);

}  // namespace keld
