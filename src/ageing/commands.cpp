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
    struct State {
        std::string params_path = "params/nbti_assumed.toml";
        std::string report_path;
    };
    auto state = std::make_shared<State>();
    CLI::App* command = check.add_subcommand("model", "NBTI model slope, zero and rise in alpha");
    command->add_option("--params", state->params_path)->capture_default_str();
    command->add_option("--report", state->report_path, "also write the results as a Markdown report");
    return {command, [state] {
                return run_check_model(state->params_path, std::cout, state->report_path, "keld check model --report");
            }};
}

}  // namespace keld
