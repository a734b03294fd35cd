// ---------------------------------------------------------------------------
// derate_write.cpp  Derate stage of a selection and its files
// ---------------------------------------------------------------------------
#include "derate/derate_stage.h"

#include <algorithm>
#include <filesystem>
#include <memory>
#include <set>

#include "base/file_guard.h"
#include "base/files.h"
#include "base/names.h"
#include "base/run_lock.h"
#include "derate/tcl_writer.h"
#include "kit/liberty_reader.h"
#include "netlist/netlist_writer.h"
#include "sim/deck_kinds.h"
#include "sim/temperature_probe.h"

namespace keld {

namespace {

const char* const generator = "keld derates";

// ---------------------------------------------------------------------------
// Spread over the written tables
// ---------------------------------------------------------------------------

const TimingGroup* twin_group(const LibCell& cell, const std::string& output, const TimingGroup& group) {
    const Pin* pin = cell.find_pin(output);
    if (!pin) return nullptr;
    for (const auto& candidate : pin->timing)
        if (candidate.related_pin == group.related_pin && candidate.timing_type == group.timing_type &&
            candidate.timing_sense == group.timing_sense)
            return &candidate;
    return nullptr;
}

// Entries of the two tables at index values that both hold, fresh then aged
void common_entries(const Table& fresh, const Table& aged, std::vector<double>& fresh_ns, std::vector<double>& aged_ns) {
    for (std::size_t i = 0; i < fresh.index_1.size(); ++i) {
        const auto slew = std::find(aged.index_1.begin(), aged.index_1.end(), fresh.index_1[i]);
        if (slew == aged.index_1.end()) continue;
        for (std::size_t j = 0; j < fresh.index_2.size(); ++j) {
            const auto load = std::find(aged.index_2.begin(), aged.index_2.end(), fresh.index_2[j]);
            if (load == aged.index_2.end()) continue;
            fresh_ns.push_back(fresh.values.at(i).at(j));
            aged_ns.push_back(aged.values.at(static_cast<std::size_t>(slew - aged.index_1.begin()))
                                  .at(static_cast<std::size_t>(load - aged.index_2.begin())));
        }
    }
}

// Each class's spread over the cell_rise or cell_fall tables of its timing
// groups, at the index values common to the fresh and the aged file
void add_spread(std::vector<ClassDerate>& classes, const std::string& cell, const std::string& fresh_liberty,
                const std::string& aged_liberty) {
    const KitLibrary fresh = read_liberty(fresh_liberty, {cell});
    const KitLibrary aged  = read_liberty(aged_liberty, {cell});
    const LibCell& fresh_cell = fresh.cells.at(cell);
    const LibCell& aged_cell  = aged.cells.at(cell);
    for (auto& item : classes) {
        if (item.cell != cell) continue;
        const std::string table_name = item.edge == "rise" ? "cell_rise" : "cell_fall";
        std::vector<double> fresh_ns, aged_ns;
        for (const auto& pin : aged_cell.pins)
            for (const auto& group : pin.timing) {
                if (group.timing_type != item.timing_type) continue;
                const TimingGroup* twin = twin_group(fresh_cell, pin.name, group);
                if (!twin)
                    throw InputError(fresh_liberty + ": " + cell + " has no " + liberty_name(group.timing_type) +
                                     " group of " + arc_name(group.related_pin, pin.name) + " as " + aged_liberty +
                                     " has");
                const auto aged_table  = group.tables.find(table_name);
                const auto fresh_table = twin->tables.find(table_name);
                if (aged_table == group.tables.end() || fresh_table == twin->tables.end())
                    throw InputError(aged_liberty + ": " + cell + " " + arc_name(group.related_pin, pin.name) +
                                     " has no " + table_name + " in both files");
                common_entries(fresh_table->second, aged_table->second, fresh_ns, aged_ns);
            }
        if (fresh_ns.empty())
            throw InputError(aged_liberty + ": " + cell + " has no " + table_name + " entry of class " +
                             liberty_name(item.timing_type) + " common to " + fresh_liberty);
        set_spread(item, fresh_ns, aged_ns);
    }
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

struct StageRuns {
    std::vector<std::unique_ptr<DerateCellRun>> runs;
    DerateCellRun& at(const std::string& cell, const std::string& fresh_corner) {
        for (auto& run : runs)
            if (run->cell == cell && run->fresh_corner == fresh_corner) return *run;
        throw InputError("derates: " + cell + " was not run at " + fresh_corner);
    }
};

RunnerOptions derate_runner(const KitPaths& kit, const DerateOptions& options) {
    CharacteriseOptions characterise;
    characterise.build   = options.build;
    characterise.jobs    = options.jobs;
    characterise.ngspice = options.ngspice;
    RunnerOptions runner = runner_options(kit, characterise);
    runner.label         = "derates";
    return runner;
}

std::vector<std::string> offset_netlist_header(const std::string& cell) {
    return {"KELD derate netlist of " + cell + ", written by keld.",
            "Each PMOS gate has an offset source, V(aged gate) - V(gate); the derate decks set every source of",
            "every scenario with alter, and each deck line reads the values back."};
}

}  // namespace

// ---------------------------------------------------------------------------
// Stage
// ---------------------------------------------------------------------------

std::vector<std::string> derate_and_write(const LibraryConfig& config, const Chosen& chosen,
                                          const DerateOptions& options) {
    // The aged corners, their cells and the one stress temperature
    const double stress_c = stress_temperature(config, chosen);
    std::vector<const Corner*> aged;
    std::vector<std::string> cells;
    std::vector<DerateScenario> extra;
    for (const auto& name : chosen.corners) {
        const Corner& corner = config.corner(name);
        if (!corner.aged()) continue;
        aged.push_back(&corner);
        extra.push_back({corner.scenario->years, corner.scenario->data_probability});
        const Corner& twin = fresh_twin(config, corner);
        if (std::find(chosen.corners.begin(), chosen.corners.end(), twin.name) == chosen.corners.end())
            throw InputError("derates: aged corner " + corner.name + " is chosen without its fresh twin " + twin.name +
                             ", whose Liberty the spread is read from");
        for (const auto& cell : chosen.cells_at(name)) {
            const std::vector<std::string> twin_cells = chosen.cells_at(twin.name);
            if (std::find(twin_cells.begin(), twin_cells.end(), cell) == twin_cells.end())
                throw InputError("derates: " + cell + " runs at " + corner.name + " but not at its fresh twin " +
                                 twin.name);
            if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
        }
    }

    // Inputs and temperatures first, then the lock, then the first file
    const KitInputs kit = read_kit_inputs(config, cells);
    std::vector<Corner> temperatures;
    for (const Corner* corner : aged) temperatures.push_back(*corner);
    check_corner_temperatures(kit.paths, kit.subckts, temperatures, options.ngspice);
    const std::vector<DerateScenario> scenarios = table_scenarios(extra);
    const RunLock lock(options.build.run());

    return run_guarded([&](FileGuard& guard) {
        std::vector<std::string> printed;
        const std::map<std::string, DeckSettings> settings =
            cell_settings(config, cells, kit.library.header, kit.paths, options.root, options.build);

        // Offset netlists, then one run a cell and temperature
        StageRuns stage;
        std::vector<PlannedDeck> decks;
        for (const auto& cell : cells) {
            const std::string netlist = derate_netlist_path(options.build, cell);
            guard.keep(netlist);
            write_offset_netlist(netlist, kit.subckts.at(cell), offset_netlist_header(cell));
        }
        for (const Corner* corner : aged) {
            const Corner& twin = fresh_twin(config, *corner);
            for (const auto& cell : chosen.cells_at(corner->name)) {
                if (std::any_of(stage.runs.begin(), stage.runs.end(), [&](const auto& run) {
                        return run->cell == cell && run->fresh_corner == twin.name;
                    }))
                    continue;
                auto run           = std::make_unique<DerateCellRun>();
                run->cell          = cell;
                run->fresh_corner  = twin.name;
                run->temperature_c = twin.temperature_c;
                run->schedule = offset_schedule(kit.subckts.at(cell), kit.library.cells.at(cell), kit.params, stress_c,
                                                scenarios);
                const DeckCell deck_cell{cell, twin.temperature_c, derate_netlist_path(options.build, cell),
                                         &kit.subckts.at(cell), &kit.library.cells.at(cell)};
                const KitLibrary written = read_liberty(options.build.liberty(twin.name), {cell});
                for (auto& deck : derate_decks(*run, deck_cell, written.cells.at(cell), settings.at(cell)))
                    decks.push_back(std::move(deck));
                stage.runs.push_back(std::move(run));
            }
        }
        CostTable costs;
        run_plans(decks, derate_runner(kit.paths, options), &costs);

        // Every file's text before the first is replaced
        std::vector<std::pair<std::string, std::string>> files;
        for (const auto& run : stage.runs)
            files.emplace_back(derate_table_path(options.build, run->fresh_corner, run->cell),
                               derate_file_text(derate_tables(*run, kit.params, stress_c), generator));
        for (const Corner* corner : aged) {
            const Corner& twin = fresh_twin(config, *corner);
            std::vector<ClassDerate> classes;
            for (const auto& cell : chosen.cells_at(corner->name)) {
                const DerateCellRun& run = stage.at(cell, twin.name);
                const std::size_t set = set_of(run.schedule, {corner->scenario->years, corner->scenario->data_probability});
                std::vector<ClassDerate> found = class_derates(cell, reference_delays(run, set));
                for (auto& item : found) {
                    item.corner       = corner->name;
                    item.fresh_corner = twin.name;
                    for (const auto& series : run.series)
                        if (series.timing_type == item.timing_type && series.edge == item.edge) {
                            item.reference_slew_ns = series.point.slew_ns;
                            item.reference_load_pf = series.point.load_pf;
                            break;
                        }
                }
                add_spread(found, cell, options.build.liberty(twin.name), options.build.liberty(corner->name));
                classes.insert(classes.end(), found.begin(), found.end());
            }
            files.emplace_back(class_derate_path(options.build, corner->name), class_derate_text(classes, generator));

            // OpenSTA reads the Tcl beside the fresh twin's Liberty, whose arcs give each class its input edges
            const KitLibrary fresh = read_liberty(options.build.liberty(twin.name), chosen.cells_at(corner->name));
            std::vector<LibCell> fresh_cells;
            for (const auto& cell : chosen.cells_at(corner->name)) fresh_cells.push_back(fresh.cells.at(cell));
            files.emplace_back(derate_tcl_path(options.build, corner->name),
                               derate_tcl_text(classes, fresh_cells, corner->name, library_prefix + twin.name,
                                               generator));
        }
        for (const auto& [path, text] : files) {
            guard.keep(path);
            replace_file(path, text);
            printed.push_back("wrote " + path);
        }
        return printed;
    });
}

// ---------------------------------------------------------------------------
// One scenario on request
// ---------------------------------------------------------------------------

std::map<std::string, double> simulate_derate(const LibraryConfig& config, const std::string& cell,
                                              const Corner& corner, const DerateScenario& scenario,
                                              const DerateOptions& options) {
    const Corner& twin = corner.aged() ? fresh_twin(config, corner) : corner;
    Chosen every;
    for (const auto& item : config.corners) every.corners.push_back(item.name);
    const double stress_c = stress_temperature(config, every);

    const KitInputs kit = read_kit_inputs(config, {cell});
    const std::string netlist = derate_netlist_path(options.build, cell);
    if (!std::filesystem::exists(netlist))
        throw InputError(netlist + " is missing: run keld derates on this set first");
    DerateCellRun run;
    run.cell          = cell;
    run.fresh_corner  = twin.name;
    run.temperature_c = twin.temperature_c;
    run.schedule      = offset_schedule(kit.subckts.at(cell), kit.library.cells.at(cell), kit.params, stress_c, {scenario});
    const DeckSettings settings = deck_settings(config.vdd, config.step_rule(cell), kit.library.header, kit.paths,
                                                options.root, options.build);
    const DeckCell deck_cell{cell, twin.temperature_c, netlist, &kit.subckts.at(cell), &kit.library.cells.at(cell)};
    RunnerOptions runner = derate_runner(kit.paths, options);
    runner.progress      = false;
    const KitLibrary written = read_liberty(options.build.liberty(twin.name), {cell});
    run_plans(derate_decks(run, deck_cell, written.cells.at(cell), settings), runner);

    std::map<std::string, double> ratios;
    for (const auto& item : class_derates(cell, reference_delays(run, 1))) {
        if (!item.has_ratio) continue;
        auto found = ratios.find(item.edge);
        if (found == ratios.end() || item.ratio > found->second) ratios[item.edge] = item.ratio;
    }
    return ratios;
}

}  // namespace keld
