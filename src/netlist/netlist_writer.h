// ---------------------------------------------------------------------------
// netlist_writer.h  Fresh and aged cell netlists for ngspice
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "base/errors.h"
#include "kit/cell.h"

namespace keld {

// Stress probability and threshold shift of one PMOS instance.
struct InstanceAgeing {
    double alpha  = 0.0;
    double dvth_v = 0.0;
};

// The kit subcircuit unchanged, after one comment line per header line.
// Throws InputError when the file cannot be written.
void write_fresh_netlist(const std::string& path, const Subckt& cell,
                         const std::vector<std::string>& header_lines);

// The kit subcircuit with a gate offset source on every PMOS, keyed by
// instance name. Throws InputError when a PMOS has no entry, an entry names
// no PMOS, a value is out of range or the file cannot be written.
void write_aged_netlist(const std::string& path, const Subckt& cell,
                        const std::map<std::string, InstanceAgeing>& per_pmos,
                        const std::vector<std::string>& header_lines);

// The kit subcircuit with a 0 V gate offset source on every PMOS, for decks
// that set each source with alter. Throws InputError when the file cannot
// be written.
void write_offset_netlist(const std::string& path, const Subckt& cell, const std::vector<std::string>& header_lines);

// Node and source names of an aged PMOS instance (X3 gives X3_aged_gate, VX3_age)
std::string aged_gate_node(const std::string& instance);
std::string offset_source_name(const std::string& instance);

}  // namespace keld
