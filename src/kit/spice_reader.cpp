// ---------------------------------------------------------------------------
// spice_reader.cpp  Kit SPICE subcircuit reader
// ---------------------------------------------------------------------------
#include "kit/spice_reader.h"

#include <cctype>
#include <fstream>
#include <vector>

#include "base/errors.h"
#include "base/text.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Logical lines
// ---------------------------------------------------------------------------

struct LogicalLine {
    std::string text;
    int line = 0;
};

std::string where(const std::string& path, int line) {
    return path + ":" + std::to_string(line) + ": ";
}

// Comment lines may sit between a line and its '+' continuation, as ngspice allows.
std::vector<LogicalLine> read_logical_lines(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path + ": cannot be read");

    std::vector<LogicalLine> lines;
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();

        const auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*') continue;

        if (raw[first] == '+') {
            if (lines.empty())
                throw InputError(where(path, number) + "continuation line with no line to continue");
            const auto rest = raw.find_first_not_of(" \t", first + 1);
            if (rest != std::string::npos) lines.back().text += ' ' + raw.substr(rest);
            continue;
        }
        lines.push_back({raw.substr(first), number});
    }
    return lines;
}

// ---------------------------------------------------------------------------
// Fields
// ---------------------------------------------------------------------------

struct Field {
    std::string text;
    std::size_t end = 0;    // offset just past the field in its line
};

std::vector<Field> split_fields(const std::string& text) {
    std::vector<Field> fields;
    std::size_t position = 0;
    while (true) {
        const auto start = text.find_first_not_of(" \t", position);
        if (start == std::string::npos) break;
        auto stop = text.find_first_of(" \t", start);
        if (stop == std::string::npos) stop = text.size();
        fields.push_back({text.substr(start, stop - start), stop});
        position = stop;
    }
    return fields;
}

// ---------------------------------------------------------------------------
// Device line
// ---------------------------------------------------------------------------

Device read_device(const LogicalLine& line, const std::vector<Field>& fields,
                   const std::string& path, const std::string& cell_name) {
    // Fields before the parameters
    std::size_t positional = 0;
    while (positional < fields.size() && fields[positional].text.find('=') == std::string::npos)
        ++positional;

    if (positional < 6)
        throw InputError(where(path, line.line) + "device " + fields[0].text + " in " + cell_name +
                         " has " + std::to_string(positional) +
                         " fields before its parameters; name, drain, gate, source, bulk and model"
                         " are needed");

    // More than six fields before the parameters means more than four terminals,
    // so the line instantiates a cell rather than a transistor.
    if (positional > 6)
        throw InputError(where(path, line.line) + "instance " + fields[0].text + " in " + cell_name +
                         " is not a four-terminal device (" + std::to_string(positional) +
                         " fields before its parameters)");
    for (std::size_t i = positional; i < fields.size(); ++i)
        if (fields[i].text.find('=') == std::string::npos)
            throw InputError(where(path, line.line) + "device " + fields[0].text + " in " + cell_name +
                             " has field '" + fields[i].text + "' among its parameters");

    // Device record
    Device device;
    device.name   = fields[0].text;
    device.drain  = fields[1].text;
    device.gate   = fields[2].text;
    device.source = fields[3].text;
    device.bulk   = fields[4].text;
    device.model  = fields[5].text;
    device.params = trim(line.text.substr(fields[5].end));
    return device;
}

}  // namespace

// ---------------------------------------------------------------------------
// Subcircuit
// ---------------------------------------------------------------------------

Subckt read_subckt(const std::string& path, const std::string& cell_name) {
    const auto lines = read_logical_lines(path);
    const std::string wanted = lower(cell_name);

    Subckt subckt;
    bool inside = false;
    for (const auto& line : lines) {
        const auto fields = split_fields(line.text);
        const std::string keyword = lower(fields[0].text);

        // Subcircuit cards
        if (keyword == ".subckt") {
            if (inside)
                throw InputError(where(path, subckt.first_line) + ".subckt " + subckt.name +
                                 " has no .ends before the .subckt at line " +
                                 std::to_string(line.line));
            if (fields.size() < 2)
                throw InputError(where(path, line.line) + ".subckt without a name");
            if (lower(fields[1].text) != wanted) continue;

            inside             = true;
            subckt.name        = fields[1].text;
            subckt.source_file = path;
            subckt.first_line  = line.line;
            for (std::size_t i = 2; i < fields.size(); ++i) {
                if (fields[i].text.find('=') != std::string::npos)
                    throw InputError(where(path, line.line) + ".subckt " + subckt.name +
                                     " has parameter '" + fields[i].text +
                                     "'; only ports are read");
                subckt.ports.push_back(fields[i].text);
            }
            continue;
        }
        if (!inside) continue;

        // Devices up to .ends
        if (keyword == ".ends") return subckt;
        if (keyword[0] != 'x')
            throw InputError(where(path, line.line) + "line in " + subckt.name +
                             " is not a device instance: " + line.text);
        subckt.devices.push_back(read_device(line, fields, path, subckt.name));
    }

    if (inside)
        throw InputError(where(path, subckt.first_line) + ".subckt " + subckt.name + " has no .ends");
    throw InputError("cell " + cell_name + " is not in " + path);
}

}  // namespace keld
