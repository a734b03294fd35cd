// ---------------------------------------------------------------------------
// selection.cpp  Cells and corners chosen on the command line
// ---------------------------------------------------------------------------
#include "base/selection.h"

#include <algorithm>
#include <memory>

#include "base/hash.h"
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

namespace {

// Longest set name used as a folder name; longer sets are named by a hash
constexpr std::size_t max_set_name = 100;

// A cell as the command line named it
std::string selection_name(const Selection& selection, std::size_t index) {
    return index < selection.cells.size() ? selection.cells[index] : std::string("a sample cell");
}

}  // namespace

std::vector<std::string> Chosen::cells_at(const std::string& corner) const {
    std::vector<std::string> at;
    for (const auto& cell : cells) {
        const auto limited = corners_of.find(cell);
        if (limited == corners_of.end() ||
            std::find(limited->second.begin(), limited->second.end(), corner) != limited->second.end())
            at.push_back(cell);
    }
    return at;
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
    for (std::size_t i = 0; i < chosen.cells.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (chosen.cells[i] == chosen.cells[j])
                throw InputError("cell " + chosen.cells[i] + " is chosen twice (as " + selection_name(selection, j) +
                                 " and " + selection_name(selection, i) + ")");
    for (std::size_t i = 0; i < chosen.corners.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (chosen.corners[i] == chosen.corners[j])
                throw InputError("corner " + chosen.corners[i] + " is chosen twice");
    for (const auto& corner : chosen.corners) config.corner(corner);

    // the sample's cut, for the sample's cells
    if (selection.sample)
        for (const auto& [cell, corners] : config.sample_corners_of)
            if (std::find(chosen.cells.begin(), chosen.cells.end(), cell) != chosen.cells.end())
                chosen.corners_of[cell] = corners;
    for (const auto& corner : chosen.corners)
        if (chosen.cells_at(corner).empty())
            throw InputError(config.path + ": no chosen cell runs at corner " + corner +
                             " ([sample.corners_of] leaves it empty)");

    // library set, from the options alone, so that a reader of the sample or
    // of a cell's files finds them whatever library.cells lists
    if (!selection.cells.empty()) {
        std::vector<std::string> short_names;
        for (const auto& cell : chosen.cells) short_names.push_back(short_name(cell));
        std::sort(short_names.begin(), short_names.end());
        for (const auto& name : short_names) chosen.library_set += (chosen.library_set.empty() ? "" : "+") + name;
        if (chosen.library_set.size() > max_set_name)
            chosen.library_set = "cells-" + sha256_hex(chosen.library_set).substr(0, 12);
    } else if (selection.sample) {
        chosen.library_set = "sample";
    }
    return chosen;
}

}  // namespace keld
