// ---------------------------------------------------------------------------
// writer.cpp  Liberty file of one corner
// ---------------------------------------------------------------------------
#include "liberty/writer.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <map>
#include <sstream>

#include "base/errors.h"
#include "base/files.h"
#include "base/names.h"
#include "timing/interp.h"

namespace keld {

namespace {

constexpr int kSignificantDigits = 10;

// ---------------------------------------------------------------------------
// Text helpers
// ---------------------------------------------------------------------------

std::string number(double x, const std::string& where) {
    if (!std::isfinite(x)) {
        std::ostringstream message;
        message << where << " is " << x;
        throw InputError(message.str());
    }
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", kSignificantDigits, x);
    return buffer;
}

std::string quoted(const std::string& text, const std::string& where) {
    if (text.find_first_of("\"\\\n\r") != std::string::npos)
        throw InputError(where + " holds a quote, backslash or line break: " + text);
    return "\"" + text + "\"";
}

std::string required(const std::string& text, const std::string& where) {
    if (text.empty()) throw InputError(where + " is empty");
    return quoted(text, where);
}

// Optional pin figure, left out when zero
bool present(double value, const std::string& where) {
    if (value == 0.0) return false;
    if (!(value > 0.0)) {
        std::ostringstream message;
        message << where << " is " << value << ", a positive value is needed";
        throw InputError(message.str());
    }
    return true;
}

std::string number_list(const std::vector<double>& values, const std::string& where) {
    std::string list;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (k > 0) list += ", ";
        list += number(values[k], where);
    }
    return "\"" + list + "\"";
}

std::string template_name(const Table& table) {
    if (table.index_1.empty()) return "scalar";
    return "del_1_" + std::to_string(table.index_1.size()) + "_" + std::to_string(table.index_2.size());
}

// Attribute and group lines at one indent
class Block {
public:
    Block(std::ostringstream& out, int depth) : out_(out), indent_(4 * depth, ' ') {}

    void attribute(const std::string& name, const std::string& value) {
        out_ << indent_ << name << " : " << value << ";\n";
    }
    void complex(const std::string& name, const std::string& arguments) {
        out_ << indent_ << name << " (" << arguments << ");\n";
    }
    void open(const std::string& group, const std::string& argument) {
        out_ << indent_ << group << " (" << argument << ") {\n";
    }
    void close() { out_ << indent_ << "}\n"; }
    std::size_t width() const { return indent_.size(); }

private:
    std::ostringstream& out_;
    std::string indent_;
};

// ---------------------------------------------------------------------------
// Library header
// ---------------------------------------------------------------------------

void write_comment(std::ostringstream& out, const LibertyCorner& corner) {
    if (corner.comment_lines.empty())
        throw InputError("corner " + corner.name + " has no header comment lines");
    out << "/*\n";
    for (const std::string& line : corner.comment_lines) {
        if (line.find("*/") != std::string::npos || line.find_first_of("\n\r") != std::string::npos)
            throw InputError("corner " + corner.name + " comment line cannot be written: " + line);
        out << " * " << line << "\n";
    }
    out << " */\n";
}

void write_header(std::ostringstream& out, const LibertyCorner& corner, const LibHeader& header) {
    const std::string from = "kit header " + header.source_file + " ";
    Block library(out, 1);

    // Units
    library.complex("technology", "\"cmos\"");
    library.attribute("delay_model", required(header.delay_model, from + "delay_model"));
    library.attribute("time_unit", required(header.time_unit, from + "time_unit"));
    library.attribute("voltage_unit", required(header.voltage_unit, from + "voltage_unit"));
    library.attribute("current_unit", required(header.current_unit, from + "current_unit"));
    library.attribute("leakage_power_unit",
                      required(header.leakage_power_unit, from + "leakage_power_unit"));
    library.attribute("pulling_resistance_unit",
                      required(header.pulling_resistance_unit, from + "pulling_resistance_unit"));
    library.complex("capacitive_load_unit",
                    number(header.capacitive_load_value, from + "capacitive_load_unit") + ", " +
                        required(header.capacitive_load_unit, from + "capacitive_load_unit"));

    // Thresholds
    const std::pair<const char*, double> thresholds[] = {
        {"input_threshold_pct_rise",      header.input_threshold_pct_rise},
        {"input_threshold_pct_fall",      header.input_threshold_pct_fall},
        {"output_threshold_pct_rise",     header.output_threshold_pct_rise},
        {"output_threshold_pct_fall",     header.output_threshold_pct_fall},
        {"slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise},
        {"slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise},
        {"slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall},
        {"slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall},
        {"slew_derate_from_library",      header.slew_derate_from_library},
    };
    for (const auto& [name, value] : thresholds) library.attribute(name, number(value, from + name));

    // Nominal conditions
    library.attribute("nom_process", number(header.nom_process, from + "nom_process"));
    library.attribute("nom_voltage", number(header.nom_voltage, from + "nom_voltage"));
    library.attribute("nom_temperature", number(corner.temperature_c, "corner temperature"));
    library.attribute("default_max_transition",
                      number(header.default_max_transition, from + "default_max_transition"));

    // Supplies
    if (header.voltage_map.empty()) throw InputError(from + "voltage_map is empty");
    for (const auto& [supply, volts] : header.voltage_map)
        library.complex("voltage_map", required(supply, from + "voltage_map name") + ", " +
                                           number(volts, from + "voltage_map " + supply));

    // Operating conditions
    const std::string corner_name = quoted(corner.name, "corner name");
    library.open("operating_conditions", corner_name);
    Block conditions(out, 2);
    conditions.attribute("process", number(corner.process, "corner process"));
    conditions.attribute("temperature", number(corner.temperature_c, "corner temperature"));
    conditions.attribute("voltage", number(corner.voltage, "corner voltage"));
    conditions.attribute("tree_type", "\"balanced_tree\"");
    library.close();
    library.attribute("default_operating_conditions", corner_name);
}

void write_templates(std::ostringstream& out, const std::vector<LibCell>& cells) {
    std::map<std::pair<std::size_t, std::size_t>, std::string> shapes;
    for (const LibCell& cell : cells)
        for (const Pin& pin : cell.pins)
            for (const TimingGroup& group : pin.timing)
                for (const auto& entry : group.tables)
                    if (!entry.second.index_1.empty())
                        shapes[{entry.second.index_1.size(), entry.second.index_2.size()}] =
                            template_name(entry.second);

    Block library(out, 1);
    Block body(out, 2);
    for (const auto& [shape, name] : shapes) {
        std::vector<double> placeholder_1, placeholder_2;
        for (std::size_t k = 1; k <= shape.first; ++k) placeholder_1.push_back(static_cast<double>(k));
        for (std::size_t k = 1; k <= shape.second; ++k) placeholder_2.push_back(static_cast<double>(k));

        library.open("lu_table_template", "\"" + name + "\"");
        body.attribute("variable_1", "\"input_net_transition\"");
        body.attribute("variable_2", "\"total_output_net_capacitance\"");
        body.complex("index_1", number_list(placeholder_1, "template index"));
        body.complex("index_2", number_list(placeholder_2, "template index"));
        library.close();
    }
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

void write_table(std::ostringstream& out, const std::string& key, const Table& table,
                 const std::string& where) {
    const std::string at = where + " table " + key;
    if (!is_table_name(key)) throw InputError(at + ": not a delay or transition table");
    if (!table.name.empty() && table.name != key)
        throw InputError(at + ": the table calls itself " + table.name);
    try {
        check_table(table);
    } catch (const InputError& error) {
        throw InputError(where + ": " + error.what());
    }

    Block group(out, 4);
    Block body(out, 5);
    group.open(key, "\"" + template_name(table) + "\"");
    if (!table.index_1.empty()) {
        body.complex("index_1", number_list(table.index_1, at + " index_1"));
        body.complex("index_2", number_list(table.index_2, at + " index_2"));
    }
    const std::string continuation = ", \\\n" + std::string(body.width() + std::strlen("values ("), ' ');
    std::string rows;
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        if (i > 0) rows += continuation;
        rows += number_list(table.values[i], at + " values");
    }
    body.complex("values", rows);
    group.close();
}

void write_timing(std::ostringstream& out, const TimingGroup& timing, const std::string& where) {
    if (timing.tables.empty()) throw InputError(where + " has no tables");

    Block group(out, 3);
    Block body(out, 4);
    group.open("timing", "");
    body.attribute("related_pin", required(timing.related_pin, where + " related_pin"));
    if (!timing.timing_sense) throw InputError(where + " has no timing_sense");
    body.attribute("timing_sense", quoted(liberty_name(*timing.timing_sense), where + " timing_sense"));
    body.attribute("timing_type", required(timing.timing_type_text(), where + " timing_type"));
    for (const auto& [key, table] : timing.tables) write_table(out, key, table, where);
    group.close();
}

void write_pin(std::ostringstream& out, const LibCell& cell, const Pin& pin,
               const std::string& cell_where) {
    const std::string where = cell_where + " pin " + pin.name;
    if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout")
        throw InputError(where + " has direction '" + pin.direction + "'");

    Block group(out, 2);
    Block body(out, 3);
    group.open("pin", required(pin.name, cell_where + " pin name"));
    body.attribute("direction", quoted(pin.direction, where + " direction"));

    // Capacitance, measured on inputs and on outputs with the driver off
    const bool has_capacitance = pin.direction != "output" || !pin.three_state.empty();
    if (has_capacitance) {
        if (!present(pin.capacitance, where + " capacitance"))
            throw InputError(where + " capacitance is 0, a measured value is needed");
        body.attribute("capacitance", number(pin.capacitance, where + " capacitance"));
        if (present(pin.rise_capacitance, where + " rise_capacitance"))
            body.attribute("rise_capacitance",
                           number(pin.rise_capacitance, where + " rise_capacitance"));
        if (present(pin.fall_capacitance, where + " fall_capacitance"))
            body.attribute("fall_capacitance",
                           number(pin.fall_capacitance, where + " fall_capacitance"));
    }

    // Logic and supplies
    if (!pin.function.empty()) body.attribute("function", quoted(pin.function, where + " function"));
    if (!pin.three_state.empty())
        body.attribute("three_state", quoted(pin.three_state, where + " three_state"));
    body.attribute("related_power_pin", required(pin.related_power_pin, where + " related_power_pin"));
    body.attribute("related_ground_pin",
                   required(pin.related_ground_pin, where + " related_ground_pin"));

    // Limits
    if (present(pin.max_transition, where + " max_transition"))
        body.attribute("max_transition", number(pin.max_transition, where + " max_transition"));
    if (present(pin.max_capacitance, where + " max_capacitance"))
        body.attribute("max_capacitance", number(pin.max_capacitance, where + " max_capacitance"));

    // Arcs
    for (std::size_t k = 0; k < pin.timing.size(); ++k) {
        const TimingGroup& timing = pin.timing[k];
        const std::string timing_where = where + " timing group " + std::to_string(k + 1) +
                                         " (related_pin " + timing.related_pin + ", " +
                                         (timing.timing_sense ? liberty_name(*timing.timing_sense) : "no timing_sense") + ", " +
                                         timing.timing_type_text() + ")";
        if (!cell.find_pin(timing.related_pin))
            throw InputError(timing_where + ": the cell has no pin " + timing.related_pin);
        write_timing(out, timing, timing_where);
    }
    group.close();
}

void write_cell(std::ostringstream& out, const LibCell& cell, const LibHeader& header) {
    const std::string where = "cell " + cell.name;
    if (cell.pins.empty()) throw InputError(where + " has no pins");

    Block group(out, 1);
    Block body(out, 2);
    Block inner(out, 3);
    group.open("cell", required(cell.name, "cell name"));
    body.attribute("area", number(cell.area, where + " area"));
    if (!cell.cell_footprint.empty())
        body.attribute("cell_footprint", quoted(cell.cell_footprint, where + " cell_footprint"));

    // Supply pins
    for (const PgPin& pg_pin : cell.pg_pins) {
        const std::string pg_where = where + " pg_pin " + pg_pin.name;
        bool mapped = false;
        for (const auto& entry : header.voltage_map)
            mapped = mapped || entry.first == pg_pin.voltage_name;
        if (!mapped)
            throw InputError(pg_where + " voltage_name '" + pg_pin.voltage_name +
                             "' is not in the voltage_map");

        body.open("pg_pin", required(pg_pin.name, where + " pg_pin name"));
        inner.attribute("pg_type", required(pg_pin.pg_type, pg_where + " pg_type"));
        inner.attribute("voltage_name", quoted(pg_pin.voltage_name, pg_where + " voltage_name"));
        if (!pg_pin.related_bias_pin.empty())
            inner.attribute("related_bias_pin",
                            quoted(pg_pin.related_bias_pin, pg_where + " related_bias_pin"));
        if (!pg_pin.physical_connection.empty())
            inner.attribute("physical_connection",
                            quoted(pg_pin.physical_connection, pg_where + " physical_connection"));
        body.close();
    }

    // Signal pins
    for (const Pin& pin : cell.pins) write_pin(out, cell, pin, where);
    group.close();
}

}  // namespace

// ---------------------------------------------------------------------------
// Public entry points
// ---------------------------------------------------------------------------

std::string liberty_library_name(const LibertyCorner& corner) { return library_prefix + corner.name; }

std::string format_liberty(const LibertyCorner& corner, const LibHeader& kit_header,
                           const std::vector<LibCell>& cells) {
    if (corner.name.empty()) throw InputError("corner name is empty");
    for (char c : corner.name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            throw InputError("corner name " + corner.name +
                             " holds a character other than a letter, digit or '_'");
    if (cells.empty()) throw InputError("corner " + corner.name + " has no cells to write");

    std::ostringstream out;
    write_comment(out, corner);
    out << "library (\"" << liberty_library_name(corner) << "\") {\n";
    write_header(out, corner, kit_header);
    write_templates(out, cells);
    for (const LibCell& cell : cells) write_cell(out, cell, kit_header);
    out << "}\n";
    return out.str();
}

void write_liberty(const std::string& path, const LibertyCorner& corner, const LibHeader& kit_header,
                   const std::vector<LibCell>& cells) {
    namespace fs = std::filesystem;
    const fs::path target(path);
    const std::string expected_name = liberty_library_name(corner) + ".lib";
    if (target.filename().string() != expected_name)
        throw InputError(path + ": a Liberty file of corner " + corner.name + " must be named " +
                         expected_name);

    // The whole text first, so that a bad table never reaches the disk
    replace_file(path, format_liberty(corner, kit_header, cells));
}

}  // namespace keld
