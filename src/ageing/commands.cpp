// ---------------------------------------------------------------------------
// commands.cpp  Model check command
// ---------------------------------------------------------------------------
#include "ageing/commands.h"

#include <iostream>
#include <memory>
#include <string>

#include "ageing/check_model.h"

namespace keld {

Command add_check_model_command(CLI::App& check) {
    auto params_path = std::make_shared<std::string>("params/nbti_assumed.toml");
    CLI::App* command = check.add_subcommand("model", "NBTI model slope, zero and rise in alpha");
    command->add_option("--params", *params_path)->capture_default_str();
    return {command, [params_path] { return run_check_model(*params_path, std::cout); }};
}

}  // namespace keld
