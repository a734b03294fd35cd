// ---------------------------------------------------------------------------
// cell.h  Cell, pin, arc and table models read from the kit
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "base/arc_kind.h"

namespace keld {

// ---------------------------------------------------------------------------
// Transistor netlist (kit SPICE subcircuit)
// ---------------------------------------------------------------------------

struct Device {
    std::string name;      // instance name as in the kit, e.g. X0
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;     // sky130_fd_pr__pfet_01v8_hvt, ...
    std::string params;    // the rest of the line, kept verbatim (w=... l=...)
    bool is_pfet() const { return model.find("pfet") != std::string::npos; }
    bool is_nfet() const { return model.find("nfet") != std::string::npos; }
};

struct Subckt {
    std::string name;                 // full kit name
    std::vector<std::string> ports;   // in .subckt order
    std::vector<Device> devices;
    std::string source_file;
    int first_line = 0;
};

// ---------------------------------------------------------------------------
// Liberty (kit tt file)
// ---------------------------------------------------------------------------

struct Table {
    std::string name;                 // cell_rise, cell_fall, rise_transition, fall_transition
    std::string template_name;        // del_1_7_7, scalar, ...
    std::vector<double> index_1;      // input_net_transition, ns
    std::vector<double> index_2;      // total_output_net_capacitance, pF
    std::vector<std::vector<double>> values;   // values[i1][i2]
};

struct TimingGroup {
    std::string related_pin;
    std::optional<TimingSense> timing_sense;   // none where the kit gives none (clock arcs)
    TimingType  timing_type = TimingType::combinational;
    std::string other_type;                    // the kit's name of a timing_type read as other
    std::string timing_type_text() const { return timing_type == TimingType::other ? other_type : liberty_name(timing_type); }
    std::map<std::string, Table> tables;       // keyed by Table::name
};

struct PgPin {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
    std::string related_bias_pin;     // empty where absent
    std::string physical_connection;  // empty where absent
};

struct Pin {
    std::string name;
    std::string direction;            // input, output, inout
    std::string function;             // empty for inputs
    std::string three_state;          // empty unless a three-state output
    std::string related_power_pin;
    std::string related_ground_pin;
    double capacitance = 0.0;         // pF; the kit's when read, KELD's own when written
    double rise_capacitance = 0.0;    // pF, 0 where absent
    double fall_capacitance = 0.0;    // pF, 0 where absent
    double max_transition = 0.0;      // ns, 0 where absent
    double max_capacitance = 0.0;     // pF, 0 where absent
    std::vector<TimingGroup> timing;
};

struct LibCell {
    std::string name;
    double area = 0.0;
    std::string cell_footprint;
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;            // in file order
    std::string source_file;
    int first_line = 0;

    const Pin* find_pin(const std::string& pin_name) const {
        for (const auto& pin : pins)
            if (pin.name == pin_name) return &pin;
        return nullptr;
    }

    // Input pin names in file order
    std::vector<std::string> input_pins() const {
        std::vector<std::string> inputs;
        for (const auto& pin : pins)
            if (pin.direction == "input") inputs.push_back(pin.name);
        return inputs;
    }
};

// Measured capacitance of one pin
struct PinCapacitance {
    double rise_pf = 0.0;
    double fall_pf = 0.0;
};

// Library-level attributes carried into the written Liberty.
struct LibHeader {
    std::string library_name;
    std::string delay_model;          // table_lookup
    std::string time_unit;            // 1ns
    std::string voltage_unit;         // 1V
    std::string current_unit;
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_value = 1.0;        // capacitive_load_unit(1.0, "pf")
    std::string capacitive_load_unit;          // pf
    double input_threshold_pct_rise = 50;
    double input_threshold_pct_fall = 50;
    double output_threshold_pct_rise = 50;
    double output_threshold_pct_fall = 50;
    double slew_lower_threshold_pct_rise = 20;
    double slew_upper_threshold_pct_rise = 80;
    double slew_lower_threshold_pct_fall = 20;
    double slew_upper_threshold_pct_fall = 80;
    double slew_derate_from_library = 1.0;
    double nom_process = 1.0;
    double nom_temperature = 25;
    double nom_voltage = 1.8;
    double default_max_transition = 1.5;
    std::vector<std::pair<std::string, double>> voltage_map;   // in file order
    std::string source_file;
};

struct KitLibrary {
    LibHeader header;
    std::map<std::string, LibCell> cells;      // only the cells that were asked for
};

}  // namespace keld
