// ---------------------------------------------------------------------------
// characterise.h  Arcs, decks, tables and capacitance of cells
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/library_config.h"
#include "kit/cell.h"
#include "stress/logic_function.h"

namespace keld {

// ---------------------------------------------------------------------------
// Arcs
// ---------------------------------------------------------------------------

// One timing group of the kit, with the side states that sensitise it
struct ArcPlan {
    std::string output;
    std::string related_pin;
    std::string timing_sense;        // positive_unate or negative_unate
    std::string timing_type;         // combinational
    std::vector<PinState> side_states;
    std::vector<double> index_1;     // kit slews, ns
    std::vector<double> index_2;     // kit loads, pF
    std::string name() const { return related_pin + "-" + output; }
};

// Every timing group of the kit cell. A timing type that KELD cannot build
// yet, or a sense that disagrees with the function, throws InputError naming
// the cell and the arc.
std::vector<ArcPlan> plan_arcs(const LibCell& kit_cell);

// ---------------------------------------------------------------------------
// Measured points
// ---------------------------------------------------------------------------

struct EdgeResult {
    double delay_ns      = 0.0;
    double transition_ns = 0.0;
};

// Key of a simulated point: side state, slew and load on a 1e-10 lattice
struct PointKey {
    int state;
    long long slew_fs;
    long long load_af;
    bool operator<(const PointKey& other) const {
        if (state != other.state) return state < other.state;
        if (slew_fs != other.slew_fs) return slew_fs < other.slew_fs;
        return load_af < other.load_af;
    }
};
PointKey point_key(int state, double slew_ns, double load_pf);

// Output rise and fall at one point
struct PointResult {
    EdgeResult rise;
    EdgeResult fall;
};

using ArcResults = std::map<PointKey, PointResult>;

// Pin capacitance in pF from the charge (C) that the input source's current
// integrates to over one edge, divided by the swing (V)
double capacitance_from_charge(double charge_c, const std::string& edge, double vdd);

// Largest value over side states at (slew, load) of one table. Throws
// InputError when a state was not simulated there.
double table_entry(const ArcResults& results, std::size_t state_count, const std::string& table,
                   double slew_ns, double load_pf);

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

struct CharacteriseOptions {
    std::string root = ".";          // project root; decks and netlists are found from here
    std::string build = "build";
    unsigned jobs = 0;               // 0: every core
    int max_passes = 2;              // grid checks with insertion; 0 keeps the kit grid, unprobed
    std::string ngspice = "ngspice";
};

// Characterises the cells at the corners and writes build/netlists,
// build/stress and build/liberty/keld__CORNER.lib. Nothing is written for a
// corner whose runs fail. Returns the refinement report lines.
std::vector<std::string> characterise(const LibraryConfig& config, const std::vector<std::string>& cells,
                                      const std::vector<std::string>& corners, const CharacteriseOptions& options);

// Writes the fresh or aged netlist of one cell at one corner and returns its
// path. The expected ΔVth of each PMOS is returned through dvth_v.
std::string write_corner_netlist(const LibraryConfig& config, const Corner& corner, const Subckt& netlist,
                                 const LibCell& kit_cell, const std::string& build,
                                 std::map<std::string, double>* dvth_v = nullptr);

// ΔVth of every PMOS of the cell at an aged corner, from the stress analysis
// and the ageing model; empty at a fresh corner.
std::map<std::string, double> expected_dvth(const LibraryConfig& config, const Corner& corner,
                                            const Subckt& netlist, const LibCell& kit_cell);

// ---------------------------------------------------------------------------
// Step study
// ---------------------------------------------------------------------------

// Simulates the four corners of every table of the cell at each corner with
// the step divisor doubled from 5 until no delay or transition moves 0.2% or
// more, writes the report and prints the divisor chosen. Returns non-zero
// when the study does not settle within its divisors.
int run_step_study(const LibraryConfig& config, const std::string& cell, const std::vector<std::string>& corners,
                   const std::string& report_path, unsigned jobs, std::ostream& out);

}  // namespace keld
