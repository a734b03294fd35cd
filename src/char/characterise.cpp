// ---------------------------------------------------------------------------
// characterise.cpp  Characterisation of cells at corners
// ---------------------------------------------------------------------------
#include "char/characterise.h"

#include <chrono>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <optional>

#include "ageing/nbti.h"
#include "base/files.h"
#include "base/names.h"
#include "base/text.h"
#include "char/arc_work.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "liberty/cell_model.h"
#include "liberty/writer.h"
#include "netlist/corner_netlist.h"
#include "stress/switch_level.h"

namespace keld {

namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// Plan
// ---------------------------------------------------------------------------

// Kit files, cells and the assumed parameter set, read once
struct KitInputs {
    KitPaths paths;
    KitLibrary library;
    NbtiParams params;
    std::map<std::string, Subckt> subckts;
};

KitInputs read_inputs(const LibraryConfig& config, const std::vector<std::string>& cells) {
    KitInputs kit;
    kit.paths   = kit_paths();
    kit.library = read_liberty(kit.paths.liberty_tt, cells);
    kit.params  = read_nbti_params(config.parameters);
    check_calibration(kit.params);
    for (const auto& cell : cells) {
        config.require_cell(cell);
        kit.subckts[cell] = read_subckt(kit.paths.spice, cell);
    }

    // Every cell's function before any netlist is written
    for (const auto& cell : cells) check_agreement(kit.subckts.at(cell), kit.library.cells.at(cell));
    return kit;
}

// Files that a run replaces, put back as they were when the run fails, so
// that a failed run leaves neither new netlists beside an old Liberty nor a
// part of a library set
class OutputGuard {
public:
    OutputGuard() = default;
    OutputGuard(const OutputGuard&) = delete;
    OutputGuard& operator=(const OutputGuard&) = delete;

    void keep(const std::string& path) {
        if (kept_.count(path)) return;
        std::error_code error;
        if (fs::is_regular_file(path, error)) kept_[path] = read_file_bytes(path);
        else kept_[path] = std::nullopt;
    }

    // Called while an exception is under way, so it throws nothing
    void restore() noexcept {
        for (const auto& [path, bytes] : kept_) {
            try {
                if (bytes) replace_file(path, *bytes);
                else fs::remove(path);
            } catch (const std::exception& error) {
                std::cerr << "keld characterise: cannot restore " << path << ": " << error.what() << "\n";
            }
        }
    }

private:
    std::map<std::string, std::optional<std::string>> kept_;
};

// Work items hold their deck plans by address, so each is allocated once
struct Work {
    std::vector<std::unique_ptr<ArcWork>> arcs;
    std::vector<std::unique_ptr<CapWork>> caps;
};

// Writes every corner netlist and plans its arcs and input capacitances
Work plan_work(const LibraryConfig& config, const KitInputs& kit, const std::vector<std::string>& cells,
               const std::vector<std::string>& corners, const BuildPaths& build, OutputGuard& guard) {
    Work work;
    for (const auto& corner_name : corners) {
        const Corner& corner = config.corner(corner_name);
        for (const auto& cell : cells) {
            const LibCell& kit_cell = kit.library.cells.at(cell);
            const Subckt& subckt    = kit.subckts.at(cell);
            guard.keep(build.netlist(corner.name, cell));
            if (corner.aged()) guard.keep(build.stress_table(corner.scenario->name, cell));
            DeckCell deck_cell{cell, corner.temperature_c,
                               write_corner_netlist(config, corner, subckt, kit_cell, build), &subckt, &kit_cell};
            std::vector<ArcPlan> arcs = plan_arcs(kit_cell);
            for (const auto& arc : arcs)
                work.arcs.push_back(std::make_unique<ArcWork>(arc_work(deck_cell, corner, arc)));
            for (const auto& pin : kit_cell.input_pins())
                work.caps.push_back(std::make_unique<CapWork>(cap_work(deck_cell, corner, pin, arcs)));
        }
    }
    return work;
}

// ---------------------------------------------------------------------------
// Cost
// ---------------------------------------------------------------------------

// ngspice work of one cell at one corner, summed over the run's decks
struct Cost {
    int decks        = 0;
    int cache_hits   = 0;
    std::size_t points = 0;
    double cpu_seconds = 0.0;
};

// Keyed by corner, then cell
using CostTable = std::map<std::pair<std::string, std::string>, Cost>;

void add_cost(CostTable& table, const std::string& corner, const std::string& cell, std::size_t points,
              const DeckResult& result) {
    Cost& cost = table[{corner, cell}];
    cost.decks += 1;
    cost.cache_hits += result.cache_hit ? 1 : 0;
    cost.points += points;
    cost.cpu_seconds += result.cpu_seconds;
}

std::string cost_text(const CostTable& table, double wall_seconds, unsigned workers) {
    std::ostringstream out;
    out << "# ngspice processor time of this run by corner and cell; a cache hit costs 0 s\n";
    out << "# workers " << workers << ", wall time of the run " << std::fixed << std::setprecision(1) << wall_seconds
        << " s\n";
    out << std::left << std::setw(24) << "corner" << std::setw(28) << "cell" << std::right << std::setw(7) << "decks"
        << std::setw(7) << "hits" << std::setw(9) << "points" << std::setw(12) << "cpu_s" << "\n";
    Cost total;
    for (const auto& [key, cost] : table) {
        out << std::left << std::setw(24) << key.first << std::setw(28) << key.second << std::right << std::setw(7)
            << cost.decks << std::setw(7) << cost.cache_hits << std::setw(9) << cost.points << std::setw(12)
            << cost.cpu_seconds << "\n";
        total.decks += cost.decks;
        total.cache_hits += cost.cache_hits;
        total.points += cost.points;
        total.cpu_seconds += cost.cpu_seconds;
    }
    out << std::left << std::setw(52) << "total" << std::right << std::setw(7) << total.decks << std::setw(7)
        << total.cache_hits << std::setw(9) << total.points << std::setw(12) << total.cpu_seconds << "\n";
    return out.str();
}

// ---------------------------------------------------------------------------
// Passes
// ---------------------------------------------------------------------------

// Runs the decks of one pass, with the capacitance decks in the first.
// Returns false when the pass has nothing left to run.
bool run_pass(Work& work, int pass, const CharacteriseOptions& options, const LibraryConfig& config,
              const DeckSettings& settings, const RunnerOptions& runner, std::vector<std::string>& report,
              CostTable& costs) {
    std::vector<DeckPlan> plans;
    for (auto& arc : work.arcs) {
        std::vector<GridPoint> needed = points_needed(*arc, pass, options.max_passes, report);
        if (needed.empty()) continue;
        for (auto& deck : plan_decks(*arc, needed, config.points_per_deck)) plans.push_back(deck);
    }

    // Decks are numbered within their arc, so that a deck's text and cache
    // key do not depend on which other cells and corners run
    std::vector<DeckJob> jobs;
    std::map<const ArcWork*, int> numbers;
    for (const auto& plan : plans) {
        const ArcWork& arc = *plan.work;
        std::string name = arc.corner->name + "/" + short_name(arc.cell.cell) + "/" + arc.arc.name() + "/pass" +
                           std::to_string(pass) + "/deck" + std::to_string(numbers[&arc]++);
        jobs.push_back(arc_deck_job(settings, plan.deck, name));
    }
    if (pass == 0)
        for (const auto& cap : work.caps)
            jobs.push_back(cap_deck_job(settings, cap->deck,
                                        cap->corner->name + "/" + short_name(cap->deck.cell.cell) + "/cap_" +
                                            cap->deck.pin));
    if (jobs.empty()) return false;

    RunnerOptions pass_runner = runner;
    pass_runner.label = "pass " + std::to_string(pass);
    std::vector<DeckResult> results = run_decks(jobs, pass_runner);
    for (std::size_t i = 0; i < plans.size(); ++i) {
        store_arc_results(settings, plans[i], results[i]);
        add_cost(costs, plans[i].work->corner->name, plans[i].work->cell.cell, plans[i].deck.points.size(),
                 results[i]);
    }
    if (pass == 0)
        for (std::size_t i = 0; i < work.caps.size(); ++i) {
            const DeckResult& result = results[plans.size() + i];
            work.caps[i]->measured = read_cap_deck(settings, work.caps[i]->deck, result);
            add_cost(costs, work.caps[i]->corner->name, work.caps[i]->deck.cell.cell, 1, result);
        }
    return true;
}

// ---------------------------------------------------------------------------
// Write
// ---------------------------------------------------------------------------

// One cell at one corner from its work items
LibCell written_cell(const Work& work, const Corner& corner, const std::string& cell, const LibCell& kit_cell,
                     const LibHeader& header) {
    std::map<std::string, PinCapacitance> capacitance;
    for (const auto& cap : work.caps)
        if (cap->corner == &corner && cap->deck.cell.cell == cell) capacitance[cap->deck.pin] = cap->measured;

    std::map<std::string, std::vector<TimingGroup>> timing;
    for (const auto& arc : work.arcs) {
        if (arc->corner != &corner || arc->cell.cell != cell) continue;
        TimingGroup group;
        group.related_pin  = arc->arc.related_pin;
        group.timing_sense = arc->arc.timing_sense;
        group.timing_type  = arc->arc.timing_type;
        for (const char* table : table_names)
            group.tables[table] = measured_table(arc->results, arc->arc.side_states.size(), table,
                                                 arc->index_1.at(table), arc->index_2.at(table));
        timing[arc->arc.output].push_back(group);
    }
    return measured_cell(kit_cell, capacitance, timing, header.default_max_transition);
}

// Every corner's text is made before the first file is replaced
void write_libraries(const Work& work, const LibraryConfig& config, const KitInputs& kit,
                     const std::vector<std::string>& cells, const std::vector<std::string>& corners,
                     const CharacteriseOptions& options, OutputGuard& guard) {
    const LibHeader& header = kit.library.header;
    std::vector<std::pair<std::string, std::string>> files;
    for (const auto& corner_name : corners) {
        const Corner& corner = config.corner(corner_name);
        std::vector<LibCell> written;
        for (const auto& cell : cells)
            written.push_back(written_cell(work, corner, cell, kit.library.cells.at(cell), header));
        files.emplace_back(liberty_path(options, corner.name),
                           format_liberty(corner_header(config, corner, header, kit.params, options.build), header,
                                          written));
    }
    for (const auto& [path, text] : files) {
        guard.keep(path);
        replace_file(path, text);
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Characterisation
// ---------------------------------------------------------------------------

std::string liberty_path(const CharacteriseOptions& options, const std::string& corner) {
    return options.build.liberty(corner, options.library_set);
}

std::string refinement_report_path(const CharacteriseOptions& options) {
    return options.build.report(options.library_set.empty() ? "refinement.txt"
                                                            : options.library_set + "/refinement.txt");
}

std::string cost_report_path(const CharacteriseOptions& options) {
    return options.build.report(options.library_set.empty() ? "cost.txt" : options.library_set + "/cost.txt");
}

RunnerOptions runner_options(const KitPaths& kit, const CharacteriseOptions& options) {
    RunnerOptions runner;
    runner.ngspice   = options.ngspice;
    runner.cache_dir = options.build.cache();
    runner.run_dir   = options.build.run();
    runner.model_lib = kit.model_lib;
    runner.jobs      = options.jobs;
    return runner;
}

std::vector<std::string> characterise(const LibraryConfig& config, const std::vector<std::string>& cells,
                                      const std::vector<std::string>& corners, const CharacteriseOptions& options) {
    // plan
    const KitInputs kit = read_inputs(config, cells);
    const DeckSettings settings =
        deck_settings(config.vdd, config.step_divisor, kit.library.header, kit.paths, options.root, options.build);
    const RunnerOptions runner = runner_options(kit.paths, options);
    OutputGuard guard;
    const auto start = std::chrono::steady_clock::now();
    try {
        Work work = plan_work(config, kit, cells, corners, options.build, guard);

        // run passes
        std::vector<std::string> report;
        CostTable costs;
        for (int pass = 0; pass <= options.max_passes; ++pass)
            if (!run_pass(work, pass, options, config, settings, runner, report, costs)) break;

        // write
        write_libraries(work, config, kit, cells, corners, options, guard);
        const std::string report_path = refinement_report_path(options);
        guard.keep(report_path);
        replace_file(report_path, joined_lines(report));
        const std::string cost_path = cost_report_path(options);
        guard.keep(cost_path);
        const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        replace_file(cost_path, cost_text(costs, wall, worker_count(options.jobs)));
        return report;
    } catch (...) {
        guard.restore();
        throw;
    }
}

}  // namespace keld
