// ---------------------------------------------------------------------------
// commands.cpp  Netlist, sense, disable, net-load and derate checks
// ---------------------------------------------------------------------------
#include "check/commands.h"

#include <iostream>
#include <memory>
#include <string>

#include "ageing/scenario.h"
#include "base/build_paths.h"
#include "base/run_lock.h"
#include "check/derate_check.h"
#include "check/disable_check.h"
#include "check/net_load_check.h"
#include "check/netlist_check.h"
#include "check/sense_check.h"

namespace keld {

Command add_check_netlist_command(CLI::App& check) {
    const char* const help = "offset sources of every aged netlist";
    return add_selection_command(check, "netlist", help, [](const Selection& selection) {
        const CheckedSelection run = read_checked_selection(selection);
        BuildPaths build;
        build.set = run.chosen.library_set;
        std::vector<NetlistExpectation> expected;
        for (const auto& corner : run.chosen.corners)
            for (auto& item : aged_netlist_expectations(run.config, run.chosen.cells_at(corner), {corner}, build))
                expected.push_back(std::move(item));
        return run_check_netlist(expected, std::cout);
    });
}

Command add_check_sense_command(CLI::App& check) {
    struct State {
        std::string liberty_folder = BuildPaths().liberty_folder();
        std::string config_path = "library.toml";
    };
    auto state = std::make_shared<State>();
    CLI::App* command = check.add_subcommand("sense", "clkinv_8 A-Y aged over fresh at 125 C");
    command->add_option("--liberty", state->liberty_folder)->capture_default_str();
    command->add_option("--config", state->config_path)->capture_default_str();

    // The configuration is read for its start-up checks only
    return {command, [state] {
                read_checked_config(state->config_path);
                return run_check_sense_on_libraries(state->liberty_folder, std::cout);
            }};
}

Command add_check_disable_command(CLI::App& check) {
    const char* const help = "three_state_disable tables against direct ngspice runs";
    return add_selection_command(check, "disable", help, [](const Selection& selection) {
        const CheckedSelection run = read_checked_selection(selection);
        BuildPaths build;
        build.set = run.chosen.library_set;
        return run_check_disable(disable_check_setup(run.config, run.chosen, build), std::cout);
    });
}

Command add_check_net_load_command(CLI::App& check) {
    struct State {
        Selection selection;
        unsigned jobs = 0;
    };
    auto state = std::make_shared<State>();
    CLI::App* command = check.add_subcommand("net-load", "output tables read at the net's load against direct runs");
    add_selection(*command, state->selection);
    command->add_option("-j,--jobs", state->jobs, "workers (default: every core)");
    return {command, [state] {
                const CheckedSelection run = read_checked_selection(state->selection);
                BuildPaths build;
                build.set = run.chosen.library_set;

                // No characterisation may rewrite the set's Liberty or netlists while they are read
                const RunLock lock(build.run());
                return run_check_net_load(net_load_check_setup(run.config, run.chosen, build, state->jobs), std::cout);
            }};
}

Command add_check_derates_command(CLI::App& check) {
    struct State {
        Selection selection;
        std::string report;
    };
    auto state = std::make_shared<State>();
    CLI::App* command = check.add_subcommand("derates", "derate tables and class derates against direct ngspice runs");
    add_selection(*command, state->selection);
    command->add_option("--report", state->report, "also write the items as a Markdown table to this file");
    return {command, [state] {
                const CheckedSelection run = read_checked_selection(state->selection);
                BuildPaths build;
                build.set = run.chosen.library_set;

                // the check writes its own netlists under the set's folder
                const RunLock lock(build.run());
                return run_check_derates(derate_check_setup(run.config, run.chosen, build), std::cout, state->report);
            }};
}

}  // namespace keld
