// ---------------------------------------------------------------------------
// net_load_check.h  Output tables read at the net's load
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "base/arc_kind.h"
#include "base/build_paths.h"
#include "base/library_config.h"
#include "base/selection.h"
#include "char/arcs.h"
#include "check/derate_check.h"
#include "check/disable_check.h"
#include "kit/cell.h"
#include "sim/deck_plan.h"
#include "sim/runner.h"

namespace keld {

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

// An item passes within 5% of the direct value or 2 ps, whichever is
// larger, the disable check's bound and judgement
using NetLoadJudgement = DisableJudgement;

// Pure judgement of one item; a value that is not finite fails
NetLoadJudgement judge_net_load(double table_ns, double direct_ns);

// ---------------------------------------------------------------------------
// Case files
// ---------------------------------------------------------------------------

inline constexpr const char* net_load_case_folder = "tests/cases/net_load";

// One point of a case file: a timing group of the output, an input slew and
// the capacitor placed on the output
struct NetLoadRow {
    TimingType kind = TimingType::combinational;
    std::string related_pin;
    std::string output;
    double slew_ns     = 0.0;
    double external_pf = 0.0;
    int line = 0;
    std::string arc() const { return arc_name(related_pin, output); }
};

// The points of one cell (tests/cases/net_load/CELL.toml)
struct NetLoadCase {
    std::string path;
    std::string cell;                   // full kit name
    std::vector<NetLoadRow> rows;
};

// Strict reading of one case file. Throws InputError naming the file, and
// the line where known, for a missing file, an unknown or missing key, an
// unknown kind, and a slew or load that is not a positive number.
NetLoadCase read_net_load_case(const std::string& path);

// ---------------------------------------------------------------------------
// Table reading
// ---------------------------------------------------------------------------

// The tables of a kind: cell_rise, cell_fall, rise_transition and
// fall_transition, or the two delays of three_state_disable
const std::vector<std::string>& net_load_tables(TimingType kind);

// The output's own capacitance that a timing tool adds to the net under a
// table: for a three-state output rise_capacitance for a rising output edge
// (cell_rise, rise_transition), fall_capacitance for a falling one, and none
// for any other output, which the written Liberty gives no capacitance. A
// disable cell_rise is the 0-to-Z edge and takes rise_capacitance. Throws
// InputError naming `where` and the pin for a three-state output's value
// that is missing or not positive.
double table_own_capacitance(const Pin& output, const std::string& table, const std::string& where);

// The one timing group of the row's kind and related pin. Throws InputError
// naming `where` for none or more than one.
const TimingGroup& row_group(const Pin& output, const NetLoadRow& row, const std::string& where);

// One table read at the row's slew and at the external load plus the
// output's own capacitance of the table's edge
struct NetLoadReading {
    std::string table;
    double own_pf   = 0.0;
    double net_pf   = 0.0;
    double table_ns = 0.0;
};

// Every table of the row's kind, from the row's group of the cell's output
// in a written Liberty, read from `path`. Throws InputError naming the file,
// cell and pin or table for a cell, output pin, group or table that is
// missing, a table that does not read, and as table_own_capacitance does.
std::vector<NetLoadReading> read_net_load_tables(const KitLibrary& written, const std::string& path,
                                                 const std::string& cell, const NetLoadRow& row);

// ---------------------------------------------------------------------------
// Direct runs
// ---------------------------------------------------------------------------

// The one kit arc of the row's output, kind and related pin. Throws
// InputError naming `where` for none or more than one.
const ArcPlan& row_arc(const std::vector<ArcPlan>& arcs, const NetLoadRow& row, const std::string& where);

// The derate check's deck points of a combinational or three_state_enable
// row: the kit cell's derate points of the row's arc and kind (both edges
// of each side state of a combinational arc, the enabling edge of each side
// state of an enable arc), at the row's slew with the external load on the
// output. Throws InputError naming `where` when the cell gives none.
std::vector<DeratePoint> net_load_derate_points(const LibCell& kit_cell, const NetLoadRow& row,
                                                const std::string& where);

// The disable check's deck points of a three_state_disable row: one for
// each side state of the kit arc, with the data input at the state's level,
// at the row's slew with the external load on the output. A state that
// drives the output low gives cell_rise (0 to Z), one that drives it high
// cell_fall (1 to Z). Throws InputError naming `where` for a state that
// gives no level to the data input alone or has no driven level.
std::vector<DisablePoint> net_load_disable_points(const ArcPlan& arc, const std::string& data_pin,
                                                  const NetLoadRow& row, const std::string& where);

// One measured edge of a direct run: the kit arc's side state that its
// point ran and the output edge of a table (a disable 0-to-Z edge is rise)
struct DirectEdge {
    int state = 0;
    bool rise = false;
    EdgeResult value;
};

// The side state and edge of each derate point of the arc. Throws
// InputError naming `where` for a point whose side state the arc lacks.
std::vector<DirectEdge> derate_point_edges(const ArcPlan& arc, const std::vector<DeratePoint>& points,
                                           const std::string& where);

// A table's direct value at the row's point, taken over the side states as
// the characterisation takes a table entry: the largest of the states that
// give the table's edge. Throws InputError for an edge of a state the arc
// lacks, a state without an edge, or a table whose edge no state gives.
double direct_value(const std::vector<DirectEdge>& edges, std::size_t state_count, const NetLoadRow& row,
                    const std::string& table);

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

// A corner's written Liberty and the chosen cells that run at it
struct NetLoadCorner {
    std::string name;
    double temperature_c = 25.0;
    std::string liberty;
    std::vector<std::string> cells;
};

struct NetLoadCheckSetup {
    std::vector<std::string> cells;           // every chosen cell, full names
    std::string case_folder = net_load_case_folder;
    std::vector<NetLoadCorner> corners;
    BuildPaths build;                         // the set's netlists
    double vdd = 0.0;
    std::string derate_deck_text;             // the derate check's deck template
    std::string disable_deck_text;            // the disable check's deck template
    std::vector<std::string> cache_inputs;    // files that key the cache beside each netlist
    RunnerOptions runner;                     // its model_lib is the decks' model library
};

// For every chosen cell with a case file at every chosen corner, every table
// of every row read from the written Liberty at the row's net capacitance,
// against a direct run on the set's netlist of the corner with the external
// capacitor alone on the output: the derate check's deck for a
// combinational or three_state_enable row, the disable check's deck for a
// three_state_disable row. Prints one line per item and a verdict, and
// returns non-zero on a miss, on any input it cannot read or run, and when
// no chosen cell has a case file.
int run_check_net_load(const NetLoadCheckSetup& setup, std::ostream& out);

// The set's written Liberty files, its netlists, the two deck texts and its
// runner
NetLoadCheckSetup net_load_check_setup(const LibraryConfig& config, const Chosen& chosen, const BuildPaths& build,
                                       unsigned jobs);

}  // namespace keld
