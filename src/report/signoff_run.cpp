// ---------------------------------------------------------------------------
// signoff_run.cpp  Sign-off configuration and report.json as read
// ---------------------------------------------------------------------------
#include "report/signoff_run.h"

#include <algorithm>
#include <filesystem>

#include <nlohmann/json.hpp>

#include "base/files.h"
#include "base/text.h"
#include "base/toml_input.h"

namespace keld {

namespace {

using Json = nlohmann::ordered_json;

// ---------------------------------------------------------------------------
// Configuration entries
// ---------------------------------------------------------------------------

std::vector<std::string> string_list(const std::string& path, const toml::node* node, const std::string& key) {
    const toml::array* array = node ? node->as_array() : nullptr;
    if (!array || array->empty()) throw InputError(path + ": " + key + " is missing or empty");
    std::vector<std::string> values;
    for (const auto& element : *array) {
        const auto value = element.value<std::string>();
        if (!value || value->empty())
            throw InputError(toml_place(path, element) + ": " + key + " holds an entry that is no name");
        values.push_back(*value);
    }
    return values;
}

// ---------------------------------------------------------------------------
// report.json entries
// ---------------------------------------------------------------------------

const Json& member(const std::string& path, const Json& object, const std::string& key, const std::string& where) {
    if (!object.is_object() || !object.contains(key)) throw InputError(path + ": " + where + " has no " + key);
    return object.at(key);
}

std::string text_member(const std::string& path, const Json& object, const std::string& key, const std::string& where) {
    const Json& value = member(path, object, key, where);
    if (!value.is_string()) throw InputError(path + ": " + where + "." + key + " is not text");
    return value.get<std::string>();
}

ArcItem read_item(const std::string& path, const Json& entry) {
    ArcItem item;
    item.name   = text_member(path, entry, "name", "an item of checks.arcs");
    item.status = text_member(path, entry, "status", "item " + item.name);
    if (entry.contains("text") && entry.at("text").is_string()) item.text = entry.at("text").get<std::string>();
    if (entry.contains("pending")) {
        if (!entry.at("pending").is_string())
            throw InputError(path + ": item " + item.name + ": pending is not a text");
        item.pending = entry.at("pending").get<std::string>();
    }

    // CELL/CORNER/KIND/ARC[/EDGE][/between]
    std::vector<std::string> parts = split_on(item.name, '/');
    if (parts.size() < 3) return item;
    item.cell   = parts[0];
    item.corner = parts[1];
    item.kind   = parts[2];
    item.between = parts.size() > 3 && parts.back() == "between";
    for (std::size_t at = 3; at < parts.size() - (item.between ? 1 : 0); ++at)
        item.arc += (item.arc.empty() ? "" : "/") + parts[at];
    if (!item.timed()) return item;

    if (item.arc.empty()) throw InputError(path + ": item " + item.name + " names no arc");
    if (!entry.contains("table_ps")) throw InputError(path + ": item " + item.name + " has no table_ps");
    if (!entry.at("table_ps").is_number())
        throw InputError(path + ": item " + item.name + ": table_ps is not a number");
    item.table_ps = entry.at("table_ps").get<double>();

    if (!entry.contains("ngspice_ps")) throw InputError(path + ": item " + item.name + " has no ngspice_ps");
    const Json& range = entry.at("ngspice_ps");
    const bool pair = range.is_array() && range.size() == 2 && range[0].is_number() && range[1].is_number();
    if (!(range.is_array() && range.empty()) && !pair)
        throw InputError(path + ": item " + item.name + ": ngspice_ps is neither [least, greatest] nor empty");
    if (pair) {
        item.ngspice_ps = std::make_pair(range[0].get<double>(), range[1].get<double>());
        if (item.ngspice_ps->first > item.ngspice_ps->second)
            throw InputError(path + ": item " + item.name + ": ngspice_ps has its least value above its greatest");
    }
    return item;
}

}  // namespace

// ---------------------------------------------------------------------------
// Readers
// ---------------------------------------------------------------------------

SignoffConfig read_signoff_config(const std::string& path) {
    if (!std::filesystem::exists(path)) throw InputError(path + ": missing (the sign-off configuration)");
    const toml::table table = read_toml_file(path);
    SignoffConfig config;
    config.path = path;

    const auto name = table["name"].value<std::string>();
    if (!name || name->empty()) throw InputError(path + ": name is missing or is not text");
    config.name  = *name;
    config.cells = string_list(path, table["library"]["cells"].node(), "library.cells");

    const toml::array* corners = table["corner"].as_array();
    if (!corners || corners->empty()) throw InputError(path + ": no [[corner]] is listed");
    for (const auto& corner : *corners) {
        const toml::table* entry = corner.as_table();
        const auto corner_name = entry ? (*entry)["name"].value<std::string>() : std::nullopt;
        if (!corner_name || corner_name->empty())
            throw InputError(toml_place(path, corner) + ": a [[corner]] has no name");
        config.corners.push_back(*corner_name);
    }
    return config;
}

SignoffRun read_signoff_report(const std::string& path) {
    if (!std::filesystem::exists(path)) throw InputError(path + ": missing (the sign-off writes it)");
    Json root;
    try {
        root = Json::parse(read_file_bytes(path));
    } catch (const Json::parse_error& error) {
        throw InputError(path + ": garbled JSON: " + error.what());
    }
    if (!root.is_object()) throw InputError(path + ": the top level is not a JSON object");

    SignoffRun run;
    run.path    = path;
    run.name    = text_member(path, root, "name", "the report");
    run.version = text_member(path, root, "version", "the report");
    run.verdict = text_member(path, root, "verdict", "the report");

    // Inputs and figures
    const Json& inputs = member(path, root, "inputs", "the report");
    if (!inputs.is_object()) throw InputError(path + ": inputs is not an object");
    for (const auto& [file, hash] : inputs.items()) {
        if (!hash.is_string()) throw InputError(path + ": inputs." + file + " is not a hash");
        run.inputs.emplace_back(file, hash.get<std::string>());
    }
    const Json& figures = member(path, root, "figures", "the report");
    if (!figures.is_object()) throw InputError(path + ": figures is not an object");
    for (const auto& [figure, value] : figures.items()) {
        if (!value.is_number()) throw InputError(path + ": figures." + figure + " is not a number");
        run.figures[figure] = value.get<double>();
    }
    if (root.contains("not_run") && root.at("not_run").is_array())
        for (const auto& check : root.at("not_run"))
            run.not_run.push_back(check.is_string() ? check.get<std::string>() : check.dump());

    // Arcs check
    const Json& checks = member(path, root, "checks", "the report");
    if (!checks.is_object() || !checks.contains("arcs")) {
        const bool listed = std::find(run.not_run.begin(), run.not_run.end(), "arcs") != run.not_run.end();
        throw InputError(path + ": the report has no arcs check (checks.arcs)" +
                         std::string(listed ? "; not_run lists it" : ""));
    }
    const Json& arcs = checks.at("arcs");
    run.arcs_status = text_member(path, arcs, "status", "checks.arcs");
    const Json& items = member(path, arcs, "items", "checks.arcs");
    if (!items.is_array()) throw InputError(path + ": checks.arcs.items is not a list");
    for (const auto& entry : items) run.arc_items.push_back(read_item(path, entry));
    if (arcs.contains("notes") && arcs.at("notes").is_array())
        for (const auto& note : arcs.at("notes"))
            if (note.is_string()) run.arcs_notes.push_back(note.get<std::string>());
    return run;
}

std::string kit_median_figure(const std::string& corner) { return "kit_median_error_" + corner + "_plain_pct"; }

}  // namespace keld
