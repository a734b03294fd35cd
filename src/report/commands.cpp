// ---------------------------------------------------------------------------
// commands.cpp  Report commands
// ---------------------------------------------------------------------------
#include "report/commands.h"

#include <iostream>
#include <memory>
#include <string>

#include "base/build_paths.h"
#include "report/library_reports.h"

namespace keld {

Command add_report_library_command(CLI::App& app) {
    struct State {
        LibraryReportInputs inputs{"signoff/keld_library.toml", "build/signoff/keld_library"};
        std::string out_folder = BuildPaths().root + "/reports";
    };
    auto state = std::make_shared<State>();
    CLI::App* report = app.add_subcommand("report", "reports of sign-off runs");
    report->require_subcommand(1);
    CLI::App* command = report->add_subcommand("library", "library and kit comparison reports of a sign-off run");
    command->add_option("--config", state->inputs.config_path, "sign-off configuration")->capture_default_str();
    command->add_option("--signoff", state->inputs.signoff_folder, "sign-off out folder")->capture_default_str();
    command->add_option("--out", state->out_folder, "folder of the reports")->capture_default_str();

    return {command, [state] {
                const std::string line = "keld report library --config " + state->inputs.config_path +
                                         " --signoff " + state->inputs.signoff_folder + " --out " + state->out_folder;
                for (const auto& path : write_library_reports(state->inputs, state->out_folder, current_record(line)))
                    std::cout << "wrote " << path << "\n";
                return 0;
            }};
}

}  // namespace keld
