// ---------------------------------------------------------------------------
// disable_check.h  Disable tables against direct ngspice runs
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "base/build_paths.h"
#include "base/library_config.h"
#include "base/selection.h"
#include "kit/cell.h"
#include "sim/runner.h"

namespace keld {

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

// An item passes within 5% of the direct delay or 2 ps, whichever is larger.
constexpr double disable_relative_limit = 0.05;
constexpr double disable_floor_ns       = 0.002;

struct DisableJudgement {
    double error_ns = 0.0;      // table less direct
    double limit_ns = 0.0;
    bool pass = false;
};

// Pure judgement of one item; a value that is not finite fails
DisableJudgement judge_disable(double table_ns, double direct_ns);

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

inline constexpr const char* disable_template = "decks/check_disable.sp";

// Time points (window over step) that one transient of the deck may plan
constexpr double disable_max_time_points = 1e6;

// cell_rise is the 0-to-Z edge (Z driven low, pull resistor to VDD) and
// cell_fall the 1-to-Z edge (Z driven high, pull resistor to ground). The
// table is read at the net's total capacitance, and the deck's capacitor
// holds that less the output's own capacitance for the table's edge, as a
// timing tool reads the table.
struct DisablePoint {
    std::string table;          // cell_rise or cell_fall
    std::string place;          // grid or between
    double slew_ns    = 0.0;
    double net_pf     = 0.0;    // index_2 value at which the table is read
    double load_pf    = 0.0;    // the deck's capacitor
    int data_level    = 0;      // 0 or 1, the level that drives Z before the edge
    double table_ns   = 0.0;    // the table's value at the point
    bool rises() const { return table == "cell_rise"; }
};

// One disable group of one cell at one corner
struct DisableDeck {
    std::string name;
    std::string cell;
    std::string corner;
    std::string related_pin;
    std::string data_pin;
    std::string output_pin;
    std::string netlist;
    std::vector<std::string> ports;   // deck nets in the .subckt's port order
    double temperature_c = 25.0;
    std::vector<DisablePoint> points;
};

// The filled template as a runner job of one line a point. Its value check
// holds each line to its planned point, and the driven level between the
// rails and on its own side of VDD/2. Throws InputError for a deck without
// points or a point that is not positive.
DeckJob check_disable_job(const DisableDeck& deck, const std::string& template_text, double vdd,
                         const std::string& model_lib, const std::vector<std::string>& cache_inputs);

// Delays of a run of the job above, in point order, in ns
std::vector<double> disable_deck_delays(const DeckResult& result, std::size_t points);

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

// A corner's written Liberty and the folder of its netlists (CELL.sp)
struct DisableCorner {
    std::string name;
    double temperature_c = 25.0;
    std::string liberty;
    std::string netlists;
    std::vector<std::string> cells;           // the chosen cells that run at this corner
};

// The deck of one three_state_disable group of a written cell as the check
// plans it: its pins, the corner's netlist and its ports, with the check's
// own points. Throws InputError naming `where`.
DisableDeck disable_group_deck(const LibCell& cell, const Pin& output, const TimingGroup& group,
                               const DisableCorner& corner, const std::string& where);

struct DisableCheckSetup {
    std::vector<std::string> cells;           // full names
    std::set<std::string> kit_three_state;    // cells the kit gives a three-state output
    std::vector<DisableCorner> corners;
    double vdd = 0.0;
    std::string template_text;
    std::vector<std::string> cache_inputs;    // files that key the cache beside each netlist
    RunnerOptions runner;                     // its model_lib is the deck's model library
};

// For every chosen cell with a three-state output at every corner, cell_rise
// and cell_fall of each three_state_disable group at an interior grid entry
// and at the midpoint of the interval above it, against the deck. Prints one
// line per item and returns non-zero on a miss, on any input it cannot read
// or run, and when no chosen cell has a three-state output.
int run_check_disable(const DisableCheckSetup& setup, std::ostream& out);

// The set's written Liberty files and netlists, the kit's model library and
// the kit's three-state cells. Throws InputError for a kit file it cannot read.
DisableCheckSetup disable_check_setup(const LibraryConfig& config, const Chosen& chosen, const BuildPaths& build);

}  // namespace keld
