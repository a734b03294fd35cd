// ---------------------------------------------------------------------------
// selection.cpp  Cells and corners chosen on the command line
// ---------------------------------------------------------------------------
#include "base/selection.h"

#include <memory>

#include "base/names.h"

namespace keld {

void add_selection(CLI::App& command, Selection& selection) {
    command.add_option("--config", selection.config_path, "library configuration")->capture_default_str();
    command.add_flag("--sample", selection.sample, "the CI sample of the configuration");
    command.add_option("--cells", selection.cells, "cells by short or full name");
    command.add_option("--corners", selection.corners, "corners by name");
}

Command add_selection_command(CLI::App& parent, const std::string& name, const std::string& description,
                              std::function<int(const Selection&)> run) {
    auto selection = std::make_shared<Selection>();
    CLI::App* command = parent.add_subcommand(name, description);
    add_selection(*command, *selection);
    return {command, [selection, run] { return run(*selection); }};
}

Chosen resolve_selection(const LibraryConfig& config, const Selection& selection) {
    Chosen chosen;
    chosen.cells = selection.sample ? config.sample_cells : config.cells;
    if (selection.sample) chosen.corners = config.sample_corners;
    else
        for (const auto& corner : config.corners) chosen.corners.push_back(corner.name);

    if (!selection.cells.empty()) {
        chosen.cells.clear();
        for (const auto& cell : selection.cells) chosen.cells.push_back(full_cell_name(cell));
    }
    if (!selection.corners.empty()) chosen.corners = selection.corners;

    for (const auto& cell : chosen.cells) config.require_cell(cell);
    for (const auto& corner : chosen.corners) config.corner(corner);
    return chosen;
}

}  // namespace keld
