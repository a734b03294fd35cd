// ---------------------------------------------------------------------------
// commands.cpp  Derate commands
// ---------------------------------------------------------------------------
#include "derate/commands.h"

#include <cmath>
#include <iostream>
#include <map>
#include <memory>

#include "ageing/scenario.h"
#include "base/names.h"
#include "base/selection.h"
#include "base/text.h"
#include "derate/derate_stage.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"

namespace keld {

namespace {

}  // namespace

// ---------------------------------------------------------------------------
// keld derates
// ---------------------------------------------------------------------------

Command add_derates_command(CLI::App& app) {
    struct State {
        Selection selection;
        unsigned jobs = 0;
    };
    auto state = std::make_shared<State>();
    CLI::App* command =
        app.add_subcommand("derates", "derate tables, scalar class derates and Tcl of the chosen aged corners");
    add_selection(*command, state->selection);
    command->add_option("-j,--jobs", state->jobs, "workers (default: every core)");

    return {command, [state] {
                const CheckedSelection run = read_checked_selection(state->selection);
                DerateOptions options;
                options.jobs      = state->jobs;
                options.build.set = run.chosen.library_set;
                for (const auto& line : derate_and_write(run.config, run.chosen, options)) std::cout << line << "\n";
                return 0;
            }};
}

// ---------------------------------------------------------------------------
// keld derate
// ---------------------------------------------------------------------------

Command add_derate_command(CLI::App& app) {
    struct State {
        std::string config_path = "library.toml";
        std::string cell;
        std::string corner;
        std::string set;
        double years       = 0.0;
        double probability = -1.0;
        bool simulate      = false;
    };
    auto state = std::make_shared<State>();
    CLI::App* command = app.add_subcommand("derate", "read a derate table at a lifetime and data probability");
    command->add_option("--cell", state->cell, "cell, short or full name")->required();
    command->add_option("--corner", state->corner, "a corner at the table's temperature")->required();
    command->add_option("--years", state->years, "lifetime in years")->required();
    command->add_option("--dp", state->probability, "data probability on every input")->required();
    command->add_option("--set", state->set, "the set whose tables are read (default: the library's)");
    command->add_option("--config", state->config_path)->capture_default_str();
    command->add_flag("--simulate", state->simulate,
                      "add the ratio of a derate deck run at this scenario, through the cache");

    return {command, [state] {
                const LibraryConfig config = read_checked_config(state->config_path);
                const std::string cell = full_cell_name(state->cell);
                config.require_cell(cell);
                const Corner& corner = config.corner(state->corner);
                const Corner& twin   = corner.aged() ? fresh_twin(config, corner) : corner;
                const std::string scenario =
                    formatted("%.3f", state->years) + " years at DP " + formatted("%.4f", state->probability);
                if (!(state->years > 0) || !std::isfinite(state->years))
                    throw InputError("keld derate: the lifetime of " + scenario + " is not positive");
                if (!(state->probability >= 0 && state->probability <= 1))
                    throw InputError("keld derate: the data probability of " + scenario + " lies outside [0, 1]");

                DerateOptions options;
                options.build.set = state->set;
                const std::string path = derate_table_path(options.build, twin.name, cell);
                std::map<std::string, double> readings;
                for (const auto& table : read_derate_file(path)) {
                    readings[table.edge] = read_derate(table, state->years, state->probability);
                    std::cout << short_name(cell) << " output " << table.edge << " at " << twin.name << ", "
                              << scenario << ": table reading " << formatted("%.4f", readings[table.edge]) << " (" << path
                              << ")\n";
                }
                const KitLibrary kit = read_liberty(kit_paths().liberty_tt, {cell});
                for (const auto& [edge, factor] : input_edge_factors(kit.cells.at(cell), readings))
                    std::cout << short_name(cell) << " input " << edge << ": OpenSTA factor "
                              << "(set_timing_derate -late -cell_delay -" << edge << ") " << formatted("%.4f", factor) << "\n";
                if (!state->simulate) return 0;

                // The same derate deck at this scenario alone: a check of the reading rule, not of the
                // stress analysis, whose α both share (keld check derates takes α from its own cases)
                const auto simulated =
                    simulate_derate(config, cell, corner, {state->years, state->probability}, options);
                for (const auto& [edge, reading] : readings) {
                    const auto found = simulated.find(edge);
                    if (found == simulated.end())
                        throw InputError("keld derate: the derate deck gave no ratio of output edge " + edge);
                    std::cout << short_name(cell) << " output " << edge << " at " << twin.name << ", " << scenario
                              << ": simulated ratio " << formatted("%.4f", found->second) << ", reading less simulated "
                              << formatted("%.4f", reading - found->second) << "\n";
                }
                return 0;
            }};
}

}  // namespace keld
