// ---------------------------------------------------------------------------
// library_config.h  Cells, corners and scenarios from library.toml
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

struct Scenario {
    std::string name;
    double years                = 0.0;
    double data_probability     = 0.0;
    double stress_temperature_c = 0.0;
};

// The transient step rule of one cell, as its own step study accepted it:
// the maximum step is the output edge (and the ramp where the deck holds it)
// over the divisor, at ngspice's relative tolerance or a tighter one
struct StepRule {
    int divisor   = 0;
    double reltol = 0.0;                // 0: ngspice's default (1e-3)
};

struct Corner {
    std::string name;
    double temperature_c = 25.0;
    std::optional<Scenario> scenario;   // empty for a fresh corner
    bool aged() const { return scenario.has_value(); }
};

struct LibraryConfig {
    std::string path;
    std::string kit;
    std::string parameters;
    // No setting has a default here: the reader requires each one
    double vdd                  = 0.0;
    int points_per_deck         = 0;
    std::map<std::string, StepRule> step_rules;   // by full cell name
    std::vector<std::string> cells;
    std::vector<Corner> corners;
    std::vector<std::string> sample_cells;
    std::vector<std::string> sample_corners;
    // A sample cell run at some of the sample's corners only ([sample.corners_of])
    std::map<std::string, std::vector<std::string>> sample_corners_of;

    // Throws InputError naming the corner or cell and where it would be listed.
    const Corner& corner(const std::string& name) const;
    void require_cell(const std::string& name) const;

    // The cell's step rule. Throws InputError naming the cell when it has
    // none, because a cell runs only at a rule that its study accepted.
    const StepRule& step_rule(const std::string& cell) const;
};

// Throws InputError naming the file and the entry for a missing, garbled,
// unknown or out-of-range entry.
LibraryConfig read_library_config(const std::string& path);

}  // namespace keld
