// ---------------------------------------------------------------------------
// library_config.cpp  Cells, corners and scenarios from library.toml
// ---------------------------------------------------------------------------
#include "base/library_config.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "base/errors.h"
#include "base/toml_input.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Entry access
// ---------------------------------------------------------------------------

[[noreturn]] void fail(const std::string& path, const std::string& entry, const std::string& what) {
    throw InputError(path + ": " + entry + ": " + what);
}

double number(const toml::table& table, const std::string& key, const std::string& path,
              const std::string& where) {
    const toml::node* node = table.get(key);
    if (!node) fail(path, where + key, "missing");
    if (auto value = node->value<double>()) {
        if (!std::isfinite(*value)) fail(path, where + key, "not a finite number");
        return *value;
    }
    fail(path, where + key, "not a number");
}

std::string text(const toml::table& table, const std::string& key, const std::string& path,
                 const std::string& where) {
    const toml::node* node = table.get(key);
    if (!node) fail(path, where + key, "missing");
    if (auto value = node->value<std::string>()) return *value;
    fail(path, where + key, "not a string");
}

std::vector<std::string> names(const toml::table& table, const std::string& key,
                               const std::string& path, const std::string& where) {
    const toml::array* array = table.get_as<toml::array>(key);
    if (!array) fail(path, where + key, "missing or not a list");
    std::vector<std::string> out;
    for (const auto& item : *array) {
        auto value = item.value<std::string>();
        if (!value) fail(path, where + key, "holds a non-string");
        for (const auto& earlier : out)
            if (earlier == *value) fail(path, where + key, "lists " + *value + " twice");
        out.push_back(*value);
    }
    if (out.empty()) fail(path, where + key, "is empty");
    return out;
}

}  // namespace

// ---------------------------------------------------------------------------
// Lookups
// ---------------------------------------------------------------------------

const Corner& LibraryConfig::corner(const std::string& name) const {
    for (const auto& item : corners)
        if (item.name == name) return item;
    throw InputError(path + ": corner " + name + " is not listed as a [[corner]] name");
}

void LibraryConfig::require_cell(const std::string& name) const {
    for (const auto& item : cells)
        if (item == name) return;
    throw InputError(path + ": cell " + name + " is not listed in library.cells");
}

const StepRule& LibraryConfig::step_rule(const std::string& cell) const {
    const auto found = step_rules.find(cell);
    if (found == step_rules.end())
        throw InputError(path + ": cell " + cell + " has no step rule in [step_rule], so none of its step study's "
                                                   "rules is accepted; run keld study step --cell " + cell);
    return found->second;
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

LibraryConfig read_library_config(const std::string& path) {
    toml::table root = read_toml_file(path);
    reject_unknown_keys(path, root, {"library", "step_rule", "scenario", "corner", "sample"}, "");

    LibraryConfig config;
    config.path = path;

    // library
    const toml::table* library = root.get_as<toml::table>("library");
    if (!library) fail(path, "library", "missing");
    reject_unknown_keys(path, *library, {"kit", "parameters", "vdd", "points_per_deck", "cells"}, "library.");
    config.kit        = text(*library, "kit", path, "library.");
    config.parameters = text(*library, "parameters", path, "library.");
    config.vdd        = number(*library, "vdd", path, "library.");
    config.cells      = names(*library, "cells", path, "library.");
    auto per_deck     = (*library)["points_per_deck"].value<int64_t>();
    if (!per_deck || *per_deck < 1) fail(path, "library.points_per_deck", "missing or not a positive integer");
    config.points_per_deck = static_cast<int>(*per_deck);
    if (config.vdd <= 0) fail(path, "library.vdd", "must be positive");

    // step rules, one a cell of library.cells
    const toml::table* rules = root.get_as<toml::table>("step_rule");
    if (root.contains("step_rule") && !rules) fail(path, "step_rule", "not a table");
    if (rules)
        for (const auto& [key, node] : *rules) {
            const std::string cell(key.str());
            const std::string where = "step_rule." + cell;
            const toml::table* entry = node.as_table();
            if (!entry) fail(path, where, "not a table");
            if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end())
                fail(path, where, "is not a cell of library.cells");
            reject_unknown_keys(path, *entry, {"divisor", "reltol"}, where + ".");
            StepRule rule;
            const auto divisor = (*entry)["divisor"].value<int64_t>();
            if (!divisor || *divisor < 1) fail(path, where + ".divisor", "missing or not a positive integer");
            rule.divisor = static_cast<int>(*divisor);
            if (entry->contains("reltol")) {
                rule.reltol = number(*entry, "reltol", path, where + ".");
                if (!(rule.reltol > 0 && rule.reltol < 1)) fail(path, where + ".reltol", "must lie between 0 and 1");
            }
            config.step_rules[cell] = rule;
        }
    for (const auto& cell : config.cells) config.step_rule(cell);

    // scenarios
    std::map<std::string, Scenario> scenarios;
    if (const toml::table* table = root.get_as<toml::table>("scenario")) {
        for (const auto& [key, node] : *table) {
            std::string name(key.str());
            const toml::table* entry = node.as_table();
            if (!entry) fail(path, "scenario." + name, "not a table");
            std::string where = "scenario." + name + ".";
            reject_unknown_keys(path, *entry, {"years", "data_probability", "stress_temperature_c"}, where);
            Scenario scenario;
            scenario.name                 = name;
            scenario.years                = number(*entry, "years", path, where);
            scenario.data_probability     = number(*entry, "data_probability", path, where);
            scenario.stress_temperature_c = number(*entry, "stress_temperature_c", path, where);
            if (scenario.years <= 0) fail(path, where + "years", "must be positive");
            if (scenario.stress_temperature_c <= -273.15) fail(path, where + "stress_temperature_c", "below 0 K");
            if (scenario.data_probability < 0 || scenario.data_probability > 1)
                fail(path, where + "data_probability", "must lie in [0, 1]");
            scenarios[name] = scenario;
        }
    }

    // corners
    const toml::array* corners = root.get_as<toml::array>("corner");
    if (!corners || corners->empty()) fail(path, "corner", "missing");
    for (const auto& node : *corners) {
        const toml::table* entry = node.as_table();
        if (!entry) fail(path, "corner", "not a table");
        reject_unknown_keys(path, *entry, {"name", "temperature_c", "scenario"}, "corner.");
        Corner corner;
        corner.name          = text(*entry, "name", path, "corner.");
        corner.temperature_c = number(*entry, "temperature_c", path, "corner." + corner.name + ".");
        if (corner.temperature_c <= -273.15) fail(path, "corner." + corner.name + ".temperature_c", "below 0 K");
        if (entry->contains("scenario")) {
            std::string name = text(*entry, "scenario", path, "corner." + corner.name + ".");
            auto found = scenarios.find(name);
            if (found == scenarios.end())
                fail(path, "corner." + corner.name + ".scenario", "scenario " + name + " is not defined");
            corner.scenario = found->second;
        }
        for (const auto& other : config.corners)
            if (other.name == corner.name) fail(path, "corner." + corner.name, "listed twice");
        config.corners.push_back(corner);
    }

    // sample
    const toml::table* sample = root.get_as<toml::table>("sample");
    if (!sample) fail(path, "sample", "missing");
    reject_unknown_keys(path, *sample, {"cells", "corners", "corners_of"}, "sample.");
    config.sample_cells   = names(*sample, "cells", path, "sample.");
    config.sample_corners = names(*sample, "corners", path, "sample.");
    for (const auto& cell : config.sample_cells) config.require_cell(cell);
    for (const auto& corner : config.sample_corners) config.corner(corner);

    // cells run at some of the sample's corners only
    if (const toml::node* node = sample->get("corners_of")) {
        const toml::table* table = node->as_table();
        if (!table) fail(path, "sample.corners_of", "not a table");
        for (const auto& [key, value] : *table) {
            const std::string cell(key.str());
            const std::string where = "sample.corners_of.";
            (void)value;
            if (std::find(config.sample_cells.begin(), config.sample_cells.end(), cell) == config.sample_cells.end())
                fail(path, where + cell, "is not a cell of sample.cells");
            const std::vector<std::string> corners = names(*table, cell, path, where);
            for (const auto& corner : corners)
                if (std::find(config.sample_corners.begin(), config.sample_corners.end(), corner) ==
                    config.sample_corners.end())
                    fail(path, where + cell, "lists " + corner + ", which is not a corner of sample.corners");
            config.sample_corners_of[cell] = corners;
        }
    }
    return config;
}

}  // namespace keld
