// ---------------------------------------------------------------------------
// commands.cpp  Report commands
// ---------------------------------------------------------------------------
#include "report/commands.h"

#include <iostream>
#include <memory>
#include <string>

#include "base/build_paths.h"
#include "base/selection.h"
#include "report/derate_report.h"
#include "report/library_reports.h"

namespace keld {

Command add_report_library_command(CLI::App& report) {
    struct State {
        LibraryReportInputs inputs{"signoff/keld_library.toml", "build/signoff/keld_library"};
        std::string out_folder = BuildPaths().root + "/reports";
    };
    auto state = std::make_shared<State>();
    CLI::App* command = report.add_subcommand("library", "library and kit comparison reports of a sign-off run");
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

Command add_report_derates_command(CLI::App& report) {
    struct State {
        DerateReportInputs inputs;
    };
    auto state = std::make_shared<State>();
    state->inputs.check_report = BuildPaths().report("derate_check.md");
    state->inputs.out          = BuildPaths().report("derates.md");
    CLI::App* command = report.add_subcommand("derates", "report of the derates and their check");
    add_selection(*command, state->inputs.selection);
    command->add_option("--check", state->inputs.check_report, "report of keld check derates --report")
        ->capture_default_str();
    command->add_option("--out", state->inputs.out, "report written")->capture_default_str();

    return {command, [state] {
                DerateReportInputs inputs = state->inputs;
                inputs.command = "keld report derates --check " + inputs.check_report + " --out " + inputs.out +
                                 (inputs.selection.sample ? " --sample" : "");
                std::cout << "wrote " << write_derate_report(inputs) << "\n";
                return 0;
            }};
}

}  // namespace keld
