// ---------------------------------------------------------------------------
// wiring.cpp  Stages run in order, from netlists to Liberty
// ---------------------------------------------------------------------------
#include "flow/wiring.h"

#include "base/files.h"
#include "base/run_lock.h"
#include "base/text.h"
#include "liberty/cell_model.h"
#include "liberty/writer.h"
#include "netlist/corner_netlist.h"
#include "sim/runner.h"
#include "sim/temperature_probe.h"

namespace keld {

namespace {

// Every corner's text before the first file is replaced
void write_libraries(const Characterisation& run, const LibraryConfig& config, const KitInputs& kit,
                     const Chosen& chosen, const CharacteriseOptions& options, FileGuard& guard) {
    const LibHeader& header = kit.library.header;
    std::vector<std::pair<std::string, std::string>> files;
    for (const auto& corner_name : chosen.corners) {
        const Corner& corner = config.corner(corner_name);
        std::vector<LibCell> written;
        for (const auto& cell : chosen.cells_at(corner_name)) {
            const CellMeasures measures = cell_measures(run, corner, cell);
            written.push_back(measured_cell(kit.library.cells.at(cell), measures.capacitance, measures.timing,
                                            header.default_max_transition));
        }
        LibertyCorner liberty = corner_header(config, corner, header, kit.params, options.build, kit.paths.spice,
                                              kit.paths.pdk_root);
        if (has_three_state_output(written))
            for (const auto& line : three_state_header_lines()) liberty.comment_lines.push_back(line);
        files.emplace_back(liberty_path(options, corner.name), format_liberty(liberty, header, written));
    }
    for (const auto& [path, text] : files) {
        guard.keep(path);
        replace_file(path, text);
    }
}

}  // namespace

CornerNetlists write_netlists(const LibraryConfig& config, const KitInputs& kit, const Chosen& chosen,
                              const BuildPaths& build, FileGuard& guard) {
    CornerNetlists netlists;
    for (const auto& corner_name : chosen.corners) {
        const Corner& corner = config.corner(corner_name);
        for (const auto& cell : chosen.cells_at(corner_name)) {
            guard.keep(build.netlist(corner.name, cell));
            if (corner.aged()) guard.keep(build.stress_table(corner.scenario->name, cell));
            netlists[{corner.name, cell}] =
                write_corner_netlist(config, corner, kit.subckts.at(cell), kit.library.cells.at(cell), build);
        }
    }
    return netlists;
}

std::vector<std::string> characterise_and_write(const LibraryConfig& config, const Chosen& chosen,
                                                const CharacteriseOptions& options) {
    // Inputs, netlist checks and temperatures first, then the lock, then the first file
    const KitInputs kit = read_kit_inputs(config, chosen.cells);
    std::vector<Corner> temperatures;
    for (const auto& corner : chosen.corners) temperatures.push_back(config.corner(corner));
    check_corner_temperatures(kit.paths, kit.subckts, temperatures, options.ngspice);
    const RunLock lock(options.build.run());

    return run_guarded([&](FileGuard& guard) {
        const CornerNetlists netlists = write_netlists(config, kit, chosen, options.build, guard);
        const Characterisation run = characterise(config, kit, chosen, netlists, options);

        write_libraries(run, config, kit, chosen, options, guard);
        const std::string report_path = refinement_report_path(options);
        guard.keep(report_path);
        replace_file(report_path, joined_lines(run.refinement));
        const std::string cost_path = cost_report_path(options);
        guard.keep(cost_path);
        replace_file(cost_path, cost_text(run.costs, run.wall_seconds, worker_count(options.jobs)));
        return run.refinement;
    });
}

}  // namespace keld
