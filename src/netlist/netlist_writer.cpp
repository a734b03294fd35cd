// ---------------------------------------------------------------------------
// netlist_writer.cpp  Fresh and aged cell netlists for ngspice
// ---------------------------------------------------------------------------
#include "netlist/netlist_writer.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "base/errors.h"
#include "base/files.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Formatting
// ---------------------------------------------------------------------------

std::string format_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void write_header(std::ostream& out, const std::string& path,
                  const std::vector<std::string>& header_lines) {
    for (const auto& line : header_lines) {
        if (line.find_first_of("\r\n") != std::string::npos)
            throw InputError(path + ": header line holds a line break: " + line);
        out << "* " << line << '\n';
    }
}

void write_device(std::ostream& out, const Device& device, const std::string& gate) {
    out << device.name << ' ' << device.drain << ' ' << gate << ' ' << device.source << ' '
        << device.bulk << ' ' << device.model;
    if (!device.params.empty()) out << ' ' << device.params;
    out << '\n';
}

void write_ports(std::ostream& out, const Subckt& cell) {
    out << ".subckt " << cell.name;
    for (const auto& port : cell.ports) out << ' ' << port;
    out << '\n';
}

// ---------------------------------------------------------------------------
// Ageing entries
// ---------------------------------------------------------------------------

void check_entries(const std::string& path, const Subckt& cell,
                   const std::map<std::string, InstanceAgeing>& per_pmos) {
    std::set<std::string> nets(cell.ports.begin(), cell.ports.end());
    std::set<std::string> pmos;
    for (const auto& device : cell.devices) {
        nets.insert({device.drain, device.gate, device.source, device.bulk});
        if (device.is_pfet()) pmos.insert(device.name);
    }

    for (const auto& name : pmos) {
        if (per_pmos.find(name) == per_pmos.end())
            throw InputError(path + ": pfet " + name + " of " + cell.name + " has no ageing entry");
        if (nets.count(aged_gate_node(name)))
            throw InputError(path + ": net " + aged_gate_node(name) + " already exists in " + cell.name);
    }

    for (const auto& [name, ageing] : per_pmos) {
        if (!pmos.count(name))
            throw InputError(path + ": ageing entry " + name + " is not a pfet of " + cell.name);
        if (!std::isfinite(ageing.alpha) || ageing.alpha < 0.0 || ageing.alpha > 1.0)
            throw InputError(path + ": alpha of " + name + " is outside 0 to 1: " +
                             format_number(ageing.alpha));
        if (!std::isfinite(ageing.dvth_v) || ageing.dvth_v < 0.0)
            throw InputError(path + ": dvth of " + name + " is negative or not finite: " +
                             format_number(ageing.dvth_v));
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Names
// ---------------------------------------------------------------------------

std::string aged_gate_node(const std::string& instance) { return instance + "_aged_gate"; }

std::string offset_source_name(const std::string& instance) { return "V" + instance + "_age"; }

// ---------------------------------------------------------------------------
// Fresh netlist
// ---------------------------------------------------------------------------

void write_fresh_netlist(const std::string& path, const Subckt& cell,
                         const std::vector<std::string>& header_lines) {
    std::ostringstream text;
    write_header(text, path, header_lines);
    write_ports(text, cell);
    for (const auto& device : cell.devices) write_device(text, device, device.gate);
    text << ".ends\n";
    replace_file(path, text.str());
}

namespace {

// Devices with renamed PMOS gates, then one offset source a PMOS,
// V(aged gate) - V(gate) = +dvth
void write_offset_devices(std::ostringstream& text, const Subckt& cell,
                          const std::map<std::string, InstanceAgeing>& per_pmos) {
    write_ports(text, cell);
    std::ostringstream sources;
    for (const auto& device : cell.devices) {
        if (!device.is_pfet()) {
            write_device(text, device, device.gate);
            continue;
        }
        const std::string node = aged_gate_node(device.name);
        write_device(text, device, node);
        sources << offset_source_name(device.name) << ' ' << node << ' ' << device.gate << ' '
                << format_number(per_pmos.at(device.name).dvth_v) << '\n';
    }

    text << sources.str();
    text << ".ends\n";
}

}  // namespace

// ---------------------------------------------------------------------------
// Aged netlist
// ---------------------------------------------------------------------------

void write_aged_netlist(const std::string& path, const Subckt& cell,
                        const std::map<std::string, InstanceAgeing>& per_pmos,
                        const std::vector<std::string>& header_lines) {
    check_entries(path, cell, per_pmos);

    std::ostringstream text;
    write_header(text, path, header_lines);

    // per-instance shifts
    text << "* instance  alpha  dvth_v\n";
    for (const auto& device : cell.devices) {
        if (!device.is_pfet()) continue;
        const InstanceAgeing& ageing = per_pmos.at(device.name);
        text << "* " << device.name << "  " << format_number(ageing.alpha) << "  "
             << format_number(ageing.dvth_v) << '\n';
    }

    write_offset_devices(text, cell, per_pmos);
    replace_file(path, text.str());
}

void write_offset_netlist(const std::string& path, const Subckt& cell, const std::vector<std::string>& header_lines) {
    std::map<std::string, InstanceAgeing> zero;
    for (const auto& device : cell.devices)
        if (device.is_pfet()) zero[device.name] = InstanceAgeing{0.0, 0.0};
    check_entries(path, cell, zero);

    std::ostringstream text;
    write_header(text, path, header_lines);
    text << "* Every gate offset source is 0 V here; a deck sets each one with alter.\n";
    write_offset_devices(text, cell, zero);
    replace_file(path, text.str());
}

}  // namespace keld
