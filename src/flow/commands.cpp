// ---------------------------------------------------------------------------
// commands.cpp  Commands that wire the stages together
// ---------------------------------------------------------------------------
#include "flow/commands.h"

#include <algorithm>
#include <iostream>
#include <memory>
#include <set>
#include <string>

#include "ageing/scenario.h"
#include "base/files.h"
#include "base/names.h"
#include "base/run_lock.h"
#include "char/characterise.h"
#include "char/step_study.h"
#include "flow/wiring.h"
#include "sim/temperature_probe.h"

namespace keld {

namespace {

// The folder of the step study's netlists, under build/liberty as every set's
const char* const step_study_set = "step_study";

// Where a subset's Liberty goes, and that the library's own files stay
std::string subset_notice(const CheckedSelection& run, const BuildPaths& build) {
    const std::set<std::string> cells(run.chosen.cells.begin(), run.chosen.cells.end());
    std::string kept;
    BuildPaths library = build;
    library.set.clear();
    for (const auto& corner : run.chosen.corners)
        kept += (kept.empty() ? "" : ", ") + library.liberty(corner);
    const bool one = run.chosen.corners.size() == 1;
    return "keld characterise: the selection (" + std::to_string(cells.size()) + " of the " +
           std::to_string(run.config.cells.size()) + " cells of " + run.config.path +
           "'s library.cells) is written as set " + build.set + " to " + build.owner() + "/ with its netlists; " +
           kept + (one ? " is left as it is" : " are left as they are");
}

}  // namespace

// ---------------------------------------------------------------------------
// keld characterise
// ---------------------------------------------------------------------------

Command add_characterise_command(CLI::App& app) {
    struct State {
        Selection selection;
        unsigned jobs = 0;
        int passes = kRefineMaxPasses;
    };
    auto state = std::make_shared<State>();
    CLI::App* command = app.add_subcommand("characterise", "characterise cells and write Liberty");
    add_selection(*command, state->selection);
    command->add_option("-j,--jobs", state->jobs, "workers (default: every core)");
    const std::string passes_help = "grid refinement passes, at most " + std::to_string(kRefineMaxPasses);
    command->add_option("--passes", state->passes, passes_help)
        ->check(CLI::Range(0, kRefineMaxPasses))
        ->capture_default_str();

    return {command, [state] {
                const CheckedSelection run = read_checked_selection(state->selection);
                CharacteriseOptions options;
                options.jobs        = state->jobs;
                options.max_passes  = state->passes;
                options.build.set   = run.chosen.library_set;
                if (!options.build.set.empty()) std::cerr << subset_notice(run, options.build) << "\n";

                for (const auto& line : characterise_and_write(run.config, run.chosen, options))
                    std::cout << line << "\n";
                for (const auto& corner : run.chosen.corners)
                    std::cout << "wrote " << options.build.liberty(corner) << "\n";
                return 0;
            }};
}

// ---------------------------------------------------------------------------
// keld study step
// ---------------------------------------------------------------------------

Command add_study_command(CLI::App& app) {
    struct State {
        std::string config_path = "library.toml";
        std::vector<std::string> cells;
        std::vector<std::string> corners = {"tt_025C_1v80", "tt_125C_1v80_10y_dp50"};
        std::string report = BuildPaths().report("step_study.md");
        unsigned jobs = 0;
    };
    auto state = std::make_shared<State>();
    CLI::App* study = app.add_subcommand("study", "convergence studies");
    study->require_subcommand(1);
    CLI::App* command = study->add_subcommand("step", "step rule study at the four table corners");
    command->add_option("--cells", state->cells, "cells to study (default: every cell of library.cells)");
    command->add_option("--corners", state->corners)->capture_default_str();
    command->add_option("--report", state->report)->capture_default_str();
    command->add_option("--config", state->config_path)->capture_default_str();
    command->add_option("-j,--jobs", state->jobs, "workers (default: every core)");

    return {command, [state] {
                const LibraryConfig config = read_checked_config(state->config_path);
                std::vector<std::string> cells;
                for (const auto& cell : state->cells.empty() ? config.cells : state->cells) {
                    cells.push_back(full_cell_name(cell));
                    config.require_cell(cells.back());
                }
                const KitInputs kit = read_kit_inputs(config, cells);
                std::vector<Corner> chosen;
                for (const auto& corner : state->corners) chosen.push_back(config.corner(corner));
                check_corner_temperatures(kit.paths, kit.subckts, chosen, "ngspice");

                // The study's netlists are a set of its own, so that it replaces no run's files
                BuildPaths build;
                build.set = step_study_set;
                const RunLock lock(build.run());
                Chosen study;
                study.cells   = cells;
                study.corners = state->corners;
                std::string line = "keld study step --report " + state->report + " --cells";
                for (const auto& cell : cells) line += " " + short_name(cell);
                return run_guarded([&](FileGuard& guard) {
                    const CornerNetlists netlists = write_netlists(config, kit, study, build, guard);
                    std::vector<StepStudyResult> results;
                    int status = 0;
                    for (const auto& cell : cells) {
                        results.push_back(run_step_study(config, kit, cell, state->corners, netlists, state->jobs,
                                                         std::cout));
                        status = std::max(status, results.back().status);
                    }
                    guard.keep(state->report);
                    replace_file(state->report, step_study_report(results, line));
                    return status;
                });
            }};
}

// ---------------------------------------------------------------------------
// keld netlists
// ---------------------------------------------------------------------------

Command add_netlists_command(CLI::App& app) {
    const char* const help = "write fresh and aged netlists only";
    return add_selection_command(app, "netlists", help, [](const Selection& selection) {
        const CheckedSelection run = read_checked_selection(selection);
        BuildPaths build;
        build.set = run.chosen.library_set;
        const KitInputs kit = read_kit_inputs(run.config, run.chosen.cells);
        const RunLock lock(build.run());
        const CornerNetlists netlists =
            run_guarded([&](FileGuard& guard) { return write_netlists(run.config, kit, run.chosen, build, guard); });
        for (const auto& corner : run.chosen.corners)
            for (const auto& cell : run.chosen.cells_at(corner))
                std::cout << "wrote " << netlists.at({corner, cell}) << "\n";
        return 0;
    });
}

}  // namespace keld
