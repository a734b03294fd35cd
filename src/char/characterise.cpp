// ---------------------------------------------------------------------------
// characterise.cpp  Characterisation of cells at corners
// ---------------------------------------------------------------------------
#include "char/characterise.h"

#include <chrono>
#include <iomanip>
#include <sstream>

#include "base/markdown.h"
#include "base/names.h"
#include "kit/liberty_reader.h"
#include "kit/net_check.h"
#include "kit/spice_reader.h"
#include "sim/cap_deck.h"
#include "sim/deck_kinds.h"
#include "stress/switch_level.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Plan
// ---------------------------------------------------------------------------

// Plans the arcs and input capacitances of every cell at every corner
void plan_work(Characterisation& run, const LibraryConfig& config, const KitInputs& kit, const Chosen& chosen,
               const CornerNetlists& netlists) {
    for (const auto& corner_name : chosen.corners) {
        const Corner& corner = config.corner(corner_name);
        for (const auto& cell : chosen.cells_at(corner_name)) {
            const LibCell& kit_cell = kit.library.cells.at(cell);
            const auto netlist = netlists.find({corner.name, cell});
            if (netlist == netlists.end())
                throw InputError("characterise: no netlist of " + cell + " at " + corner.name + " was written");
            DeckCell deck_cell{cell, corner.temperature_c, netlist->second, &kit.subckts.at(cell), &kit_cell};
            std::vector<ArcPlan> arcs = plan_arcs(kit_cell);
            for (const auto& arc : arcs)
                run.arcs.push_back(std::make_unique<ArcWork>(arc_work(deck_cell, corner, arc)));
            for (const auto& pin : kit_cell.input_pins())
                run.caps.push_back(std::make_unique<CapWork>(cap_work(deck_cell, corner, pin, arcs)));
            for (const auto& pin : kit_cell.pins)
                if (pin.direction == "output" && !pin.three_state.empty())
                    run.caps.push_back(
                        std::make_unique<CapWork>(three_state_cap_work(deck_cell, corner, pin, arcs)));
        }
    }
}

// ---------------------------------------------------------------------------
// Passes
// ---------------------------------------------------------------------------

// The capacitance decks run before any arc, because an arc of a three-state
// output leaves that output's own capacitance off its loads
void run_capacitances(Characterisation& run, const std::map<std::string, DeckSettings>& settings,
                      const RunnerOptions& runner) {
    std::vector<PlannedDeck> decks;
    for (auto& cap : run.caps) {
        CapWork* work = cap.get();
        decks.push_back({cap->deck, &settings.at(cap->deck.cell.cell),
                         cap->corner->name + "/" + short_name(cap->deck.cell.cell) + "/cap_" + cap->deck.related_pin,
                         cap->corner->name, [work](const DeckPlan&, const std::vector<DeckMeasure>& measures) {
                             work->measured = largest_capacitance(measures);
                         }});
    }
    if (decks.empty()) return;
    RunnerOptions cap_runner = runner;
    cap_runner.label         = "capacitances";
    run_plans(decks, cap_runner, &run.costs);

    // A three-state output's measured capacitance is the one that its
    // Liberty gives and that a timing tool adds to its net
    for (auto& arc : run.arcs) {
        const Pin* output = arc->cell.kit_cell->find_pin(arc->arc.output);
        if (!output || output->three_state.empty()) continue;
        bool found = false;
        for (const auto& cap : run.caps)
            if (cap->corner == arc->corner && cap->deck.cell.cell == arc->cell.cell &&
                cap->deck.related_pin == arc->arc.output) {
                arc->own = cap->measured;
                found    = true;
            }
        if (!found)
            throw InputError("characterise: " + arc->cell.cell + " at " + arc->corner->name + ": three-state output " +
                             arc->arc.output + " has no capacitance deck");
    }
}

// Runs the arc decks of one pass. Returns false when the pass has nothing
// left to run.
bool run_pass(Characterisation& run, int pass, const CharacteriseOptions& options, const LibraryConfig& config,
              const std::map<std::string, DeckSettings>& settings, const RunnerOptions& runner) {
    std::vector<PlannedDeck> decks;

    for (auto& arc : run.arcs) {
        std::vector<GridPoint> needed = points_needed(*arc, pass, options.max_passes, run.refinement);
        if (needed.empty()) continue;
        for (auto& deck : arc_decks(*arc, needed, config.points_per_deck, settings.at(arc->cell.cell),
                                    "pass" + std::to_string(pass)))
            decks.push_back(std::move(deck));
    }
    if (decks.empty()) return false;

    RunnerOptions pass_runner = runner;
    pass_runner.label = "pass " + std::to_string(pass);
    run_plans(decks, pass_runner, &run.costs);
    return true;
}

}  // namespace

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------

KitInputs read_kit_inputs(const LibraryConfig& config, const std::vector<std::string>& cells) {
    KitInputs kit;
    kit.paths   = kit_paths();
    kit.library = read_liberty(kit.paths.liberty_tt, cells);
    kit.params  = read_nbti_params(config.parameters);
    check_calibration(kit.params);
    for (const auto& cell : cells) {
        config.require_cell(cell);
        kit.subckts[cell] = read_subckt(kit.paths.spice, cell);
    }

    // Every cell's nets and function before any netlist is written, at every corner alike
    for (const auto& cell : cells) {
        check_nets(kit.subckts.at(cell));
        check_agreement(kit.subckts.at(cell), kit.library.cells.at(cell));
    }
    return kit;
}

// ---------------------------------------------------------------------------
// Characterisation
// ---------------------------------------------------------------------------

Characterisation characterise(const LibraryConfig& config, const KitInputs& kit, const Chosen& chosen,
                              const CornerNetlists& netlists, const CharacteriseOptions& options) {
    const auto start = std::chrono::steady_clock::now();
    const std::map<std::string, DeckSettings> settings =
        cell_settings(config, chosen.cells, kit.library.header, kit.paths, options.root, options.build);
    const RunnerOptions runner = runner_options(kit.paths, options);

    Characterisation run;
    plan_work(run, config, kit, chosen, netlists);
    run_capacitances(run, settings, runner);
    for (int pass = 0; pass <= options.max_passes; ++pass)
        if (!run_pass(run, pass, options, config, settings, runner)) break;
    run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return run;
}

CellMeasures cell_measures(const Characterisation& run, const Corner& corner, const std::string& cell) {
    CellMeasures measures;
    for (const auto& cap : run.caps)
        if (cap->corner == &corner && cap->deck.cell.cell == cell)
            measures.capacitance[cap->deck.related_pin] = cap->measured;

    for (const auto& arc : run.arcs) {
        if (arc->corner != &corner || arc->cell.cell != cell) continue;
        TimingGroup group;
        group.related_pin  = arc->arc.related_pin;
        group.timing_sense = arc->arc.timing_sense;
        group.timing_type  = arc->arc.timing_type;
        // A table that the kind does not measure is scalar zero, as the kit writes a disable arc's transitions
        for (const char* table : table_names) {
            if (!arc->index_1.count(table)) {
                group.tables[table] = Table{table, "", {}, {}, {{0.0}}};
                continue;
            }
            group.tables[table] = measured_table(arc->results, arc->arc.side_states.size(), table,
                                                 arc->index_1.at(table), arc->index_2.at(table),
                                                 table_own_pf(arc->own, table));
        }
        measures.timing[arc->arc.output].push_back(group);
    }
    return measures;
}

// ---------------------------------------------------------------------------
// Paths and settings
// ---------------------------------------------------------------------------

std::string liberty_path(const CharacteriseOptions& options, const std::string& corner) {
    return options.build.liberty(corner);
}

std::string refinement_report_path(const CharacteriseOptions& options) {
    return options.build.set_report("refinement.txt");
}

std::string cost_report_path(const CharacteriseOptions& options) {
    return options.build.set_report("cost.md");
}

std::string cost_text(const CostTable& table, double wall_seconds, unsigned workers) {
    auto fixed = [](double value) {
        std::ostringstream text;
        text << std::fixed << std::setprecision(1) << value;
        return text.str();
    };
    MarkdownTable rows({"Corner", "Cell", "Decks", "Cache hits", "Points", "ngspice cpu (s)"});
    Cost total;
    for (const auto& [key, cost] : table) {
        rows.add_row({key.first, key.second, std::to_string(cost.decks), std::to_string(cost.cache_hits),
                      std::to_string(cost.points), fixed(cost.cpu_seconds)});
        total.decks += cost.decks;
        total.cache_hits += cost.cache_hits;
        total.points += cost.points;
        total.cpu_seconds += cost.cpu_seconds;
    }
    rows.add_row({"total", "", std::to_string(total.decks), std::to_string(total.cache_hits),
                  std::to_string(total.points), fixed(total.cpu_seconds)});

    std::ostringstream out;
    out << "# ngspice cost of a characterisation\n\n";
    out << "The table below gives the ngspice processor time of this run by corner and cell, summed over its decks, "
           "as the runner read it from each finished ngspice. A cache hit costs 0 s. The run had "
        << workers << " workers and took " << fixed(wall_seconds) << " s of wall time.\n\n";
    out << rows.text();
    return out.str();
}

RunnerOptions runner_options(const KitPaths& kit, const CharacteriseOptions& options) {
    RunnerOptions runner = build_runner(options.build, kit.model_lib, "");
    runner.ngspice       = options.ngspice;
    runner.jobs          = options.jobs;
    return runner;
}

}  // namespace keld
