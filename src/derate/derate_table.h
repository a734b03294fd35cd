// ---------------------------------------------------------------------------
// derate_table.h  Derate tables over lifetime and data probability
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "base/build_paths.h"
#include "base/errors.h"

namespace keld {

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------

// Under the set's own folder (build/ for library.cells): the table of a cell
// at the temperature of a fresh corner, the scalar classes of an aged
// corner, its Tcl file, and the derate decks' netlists
inline std::string derate_table_path(const BuildPaths& build, const std::string& fresh_corner,
                                     const std::string& cell) {
    return build.owner() + "/derates/" + fresh_corner + "/" + cell + ".tsv";
}
inline std::string class_derate_path(const BuildPaths& build, const std::string& aged_corner) {
    return build.owner() + "/derates/" + aged_corner + "/classes.tsv";
}
inline std::string derate_tcl_path(const BuildPaths& build, const std::string& aged_corner) {
    return build.owner() + "/tcl/derates_" + aged_corner + ".tcl";
}
inline std::string derate_netlist_path(const BuildPaths& build, const std::string& cell) {
    return build.owner() + "/derates/netlists/" + cell + ".sp";
}

// ---------------------------------------------------------------------------
// Axes
// ---------------------------------------------------------------------------

// Lifetimes (years) and data probabilities of every derate table. DP 0.5 is
// an entry, so that no interval of the reading rule straddles it.
const std::vector<double>& derate_years();
const std::vector<double>& derate_data_probabilities();

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

// One entry: the largest aged-over-fresh delay ratio of the cell's ratio
// classes at the reference point, with the arc and side state that give it
struct DerateEntry {
    double ratio    = 0.0;
    std::string arc;                    // e.g. A-Y
    std::string state;                  // side state, e.g. "B=1" or "-" for none
    double fresh_ns = 0.0;
    double aged_ns  = 0.0;
};

// One cell at one timing temperature and one output edge
struct DerateTable {
    std::string cell;
    std::string edge;                   // rise or fall
    double temperature_c        = 0.0;
    double stress_temperature_c = 0.0;
    double exponent_n           = 0.0;  // n of the parameter file, the weight of the reading rule
    std::string parameter_file;
    std::string parameter_sha256;
    std::vector<double> years;          // ascending
    std::vector<double> data_probabilities;   // ascending, holds 0.5
    std::vector<std::vector<DerateEntry>> entries;   // [year][data probability]

    const DerateEntry& at(std::size_t year, std::size_t dp) const { return entries.at(year).at(dp); }
};

// Both edges of one cell at one temperature, as one file holds them
struct CellDerateFile {
    std::vector<DerateTable> tables;    // rise, then fall
};

// Axes ascending and finite, lifetimes positive, DP within [0, 1] with 0.5
// an entry, one finite positive ratio an entry, n positive. Throws
// InputError naming the table and the fault.
void check_derate_table(const DerateTable& table);

// Tab-separated text: comment lines naming the cell, the temperatures, the
// scenario axes, the parameter file with its hash, the assumed-values line
// and the reading rule, then one row an edge, lifetime and DP. Both tables
// must be of one cell, temperature and axes.
std::string derate_file_text(const std::vector<DerateTable>& tables, const std::string& generator);

// Reads the text above. Throws InputError naming the file and the line for
// a missing field, a garbled number, a missing or repeated entry, or a table
// that check_derate_table refuses.
std::vector<DerateTable> read_derate_file(const std::string& path);
std::vector<DerateTable> parse_derate_text(const std::string& text, const std::string& source);

// ---------------------------------------------------------------------------
// Reading rule
// ---------------------------------------------------------------------------

// Bilinear reading whose weights are taken in lifetime^n and, in DP, in
// DP^n within an interval below 0.5 and in (1 - DP)^n within an interval
// above it. Throws InputError for a lifetime that is not positive, a DP
// outside [0, 1] or a scenario outside the table's axes, naming it.
double read_derate(const DerateTable& table, double years, double data_probability);

// Weight of the upper entry of one interval in each axis
double lifetime_weight(double low, double high, double years, double n);
double probability_weight(double low, double high, double data_probability, double n);

// ---------------------------------------------------------------------------
// Worst over data probabilities
// ---------------------------------------------------------------------------

// The greatest ratio of (data probability, ratio) pairs, with its DP; of
// equal ratios the first is kept. Throws InputError for an empty list or a
// ratio that is not finite.
std::pair<double, double> worst_over_data_probability(const std::vector<std::pair<double, double>>& readings);

// The worst of the table's DP entries at one lifetime, read by the rule
// above: returns (DP, ratio)
std::pair<double, double> worst_derate(const DerateTable& table, double years);

}  // namespace keld
