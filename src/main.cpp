// ---------------------------------------------------------------------------
// main.cpp  keld command line
// ---------------------------------------------------------------------------
#include <iostream>
#include <vector>

#include <CLI/CLI.hpp>

#include "ageing/commands.h"
#include "base/command.h"
#include "base/stop.h"
#include "check/commands.h"
#include "derate/commands.h"
#include "flow/commands.h"
#include "report/commands.h"
#include "stress/commands.h"

int main(int argc, char** argv) {
    // Before any other thread starts, so that every thread inherits the mask
    try {
        keld::start_stop_signals();
    } catch (const std::exception& error) {
        std::cerr << "keld: " << error.what() << "\n";
        return 1;
    }

    CLI::App app{"KELD, Kit for End-of-Life Derates"};
    app.require_subcommand(1);

    // Commands of each stage
    std::vector<keld::Command> commands = {
        keld::add_characterise_command(app),
        keld::add_netlists_command(app),
        keld::add_study_command(app),
        keld::add_derates_command(app),
        keld::add_derate_command(app),
    };
    CLI::App* report = app.add_subcommand("report", "reports of sign-off and derate runs");
    report->require_subcommand(1);
    for (auto add : {keld::add_report_library_command, keld::add_report_derates_command})
        commands.push_back(add(*report));
    CLI::App* check = app.add_subcommand("check", "KELD's own checks");
    check->require_subcommand(1);
    for (auto add : {keld::add_check_model_command, keld::add_check_stress_command, keld::add_check_netlist_command,
                     keld::add_check_sense_command, keld::add_check_disable_command,
                     keld::add_check_net_load_command, keld::add_check_derates_command})
        commands.push_back(add(*check));

    CLI11_PARSE(app, argc, argv);
    const int status = keld::dispatch(commands, std::cerr);

    // A run stopped by a signal ends by that signal, once its files are put
    // back, so that a shell loop that ran it stops too
    const int signal_number = keld::stop_signal();
    if (signal_number != 0 && status == 128 + signal_number) {
        std::cerr.flush();
        std::cout.flush();
        keld::end_by_stop_signal(signal_number);
    }
    return status;
}
