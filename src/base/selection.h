// ---------------------------------------------------------------------------
// selection.h  Cells and corners chosen on the command line
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "base/errors.h"
#include "base/command.h"
#include "base/library_config.h"

namespace keld {

struct Selection {
    std::string config_path = "library.toml";
    bool sample = false;
    std::vector<std::string> cells;     // short or full names
    std::vector<std::string> corners;
};

// --config, --sample, --cells and --corners
void add_selection(CLI::App& command, Selection& selection);

// A subcommand with the selection options and nothing else, whose run is
// given the selection as parsed
Command add_selection_command(CLI::App& parent, const std::string& name, const std::string& description,
                              std::function<int(const Selection&)> run);

struct Chosen {
    std::vector<std::string> cells;     // full names
    std::vector<std::string> corners;
    std::string library_set;            // empty for library.cells

    // A cell run at some of the corners only (the sample's cut); every
    // other cell runs at every chosen corner
    std::map<std::string, std::vector<std::string>> corners_of;

    // The chosen cells that run at the corner, in the order chosen
    std::vector<std::string> cells_at(const std::string& corner) const;
};

// Cells and corners named on the command line, else the sample, else every
// one of the configuration. A sample cell of [sample.corners_of] runs at its
// listed corners only. Throws InputError naming the configuration for a cell
// or corner that it does not list, for one chosen twice, and for a chosen
// corner at which no chosen cell runs.
//
// The library set follows the options alone: none for a run without --cells
// and --sample, "sample" for --sample, and for --cells the short cell names
// sorted and joined by '+' (nand2_2+o21ai_1), or "cells-" and a 12-digit hash
// when that is longer than 100 characters. A set's Liberty files never
// replace the library's.
Chosen resolve_selection(const LibraryConfig& config, const Selection& selection);

}  // namespace keld
