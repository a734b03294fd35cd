// ---------------------------------------------------------------------------
// derate_check.h  Derate tables against independent direct runs
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "ageing/nbti.h"
#include "base/build_paths.h"
#include "base/library_config.h"
#include "base/selection.h"
#include "derate/class_derate.h"
#include "derate/derate_table.h"
#include "kit/cell.h"
#include "sim/runner.h"
#include "stress/logic_function.h"

namespace keld {

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

// An item passes when its figure and the direct ratio differ by at most this
constexpr double derate_check_limit = 0.01;

struct DerateJudgement {
    double difference = 0.0;    // figure less direct
    bool pass = false;
};

// Pure judgement of one item; a value that is not finite fails
DerateJudgement judge_derate(double figure, double direct);

// The largest aged-over-fresh ratio, with the arc and side state that give it
struct DirectRatio {
    double ratio = 0.0;
    std::string arc;
    std::string state;
    double fresh_ns = 0.0;
    double aged_ns  = 0.0;
};

// Largest ratio over the delays of one output edge, of one timing type where
// given; of equal ratios the first is kept. Throws InputError naming `what`
// when no delay is of the edge, or a delay is not finite or a fresh delay not
// positive.
DirectRatio largest_ratio(const std::vector<ReferenceDelay>& delays, const std::string& edge,
                          std::optional<TimingType> timing_type, const std::string& what);

// ---------------------------------------------------------------------------
// Stress labels
// ---------------------------------------------------------------------------

// The gate of every PMOS of one cell as a function of the cell's inputs,
// labelled by reading each netlist line (tests/cases/derates/CELL.toml)
struct GateLabels {
    std::string path;
    std::string cell;                              // full kit name
    std::map<std::string, std::string> gates;      // instance to function text
};

inline constexpr const char* gate_label_folder = "tests/cases/derates";

// Strict reading of one label file. Throws InputError naming the file and
// line for a missing file, a garbled or unknown entry, or a function that
// does not parse.
GateLabels read_gate_labels(const std::string& path);

// Every PMOS of the netlist labelled, every label on a PMOS, every function
// over the cell's inputs, a gate net that is an input labelled as that
// input, and PMOS on one gate net labelled alike. Throws InputError naming
// the file and the instance.
void check_gate_labels(const GateLabels& labels, const Subckt& netlist, const std::vector<std::string>& inputs);

// α of each labelled PMOS: the probability that its gate function is 0,
// with independent inputs of the given probabilities of 1, by enumerating
// every input state. Throws InputError for a probability outside [0, 1] or
// an input without one.
std::map<std::string, double> labelled_alpha(const GateLabels& labels, const std::vector<std::string>& inputs,
                                             const std::map<std::string, double>& data_probability);

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

inline constexpr const char* derate_check_template = "decks/check_derate.sp";

// Fixed step of every transient: the input ramp (0% to 100%) over this
constexpr int derate_step_divisor = 200;

// Time points (window over step) that one transient of the deck may plan
constexpr double derate_max_time_points = 1e6;

// One edge at an arc's reference point. A three_state_enable point starts
// with its output held at the rail opposite its final level.
struct DeratePoint {
    std::string related_pin;
    std::string output;
    TimingType timing_type = TimingType::combinational;
    PinState side;                      // level of every other input
    bool input_rises = false;
    bool output_rises = false;
    double slew_ns = 0.0;
    double load_pf = 0.0;               // the deck's capacitor
    std::string arc() const { return arc_name(related_pin, output); }
    std::string edge() const { return output_rises ? "rise" : "fall"; }
};

// Both edges of every side state of every arc of the cell's ratio classes
// (every timing type but three_state_disable), at each arc's reference
// point, in plan_arcs order. The reference load is a net's total
// capacitance, and the capacitor holds it less the output's own capacitance
// for the point's output edge (own_capacitance of char/arcs, by output; an
// output not listed has none), as the derate decks run it. Throws
// InputError naming the cell and arc, also for a capacitor that would not
// be positive.
std::vector<DeratePoint> derate_points(const LibCell& kit_cell,
                                       const std::map<std::string, PinCapacitance>& own_by_output);

// One netlist (cell, temperature, scenario) and its points
struct DerateDeck {
    std::string name;
    std::string cell;
    std::string netlist;
    std::vector<std::string> ports;     // deck nets in the .subckt's port order
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    double temperature_c = 25.0;
    int step_divisor = derate_step_divisor;
    std::vector<DeratePoint> points;
};

// The filled template as a runner job of one line a point. Its value check
// holds each line to its planned point: arc, edge, slew, every input level,
// every load, the hold, and the output's start on the rail opposite its
// final level and its end on that level, each within 0.1% of VDD. Throws
// InputError for a deck without points or with a point it cannot plan.
DeckJob check_derate_job(const DerateDeck& deck, const std::string& template_text, double vdd,
                         const std::string& model_lib, const std::vector<std::string>& cache_inputs);

// Delays of a run of the job above, in point order, in ns
std::vector<double> derate_deck_delays(const DeckResult& result, std::size_t points);

// Output transitions (20% to 80%) of a run of the job above, in point order,
// in ns. Throws RunError for a transition that is not positive.
std::vector<double> derate_deck_transitions(const DeckResult& result, std::size_t points);

// ---------------------------------------------------------------------------
// Items
// ---------------------------------------------------------------------------

// A lifetime and data probability on every input
struct DerateScenario {
    double years = 0.0;
    double data_probability = 0.0;
    bool operator<(const DerateScenario& other) const {
        return years != other.years ? years < other.years : data_probability < other.data_probability;
    }
};

// Table entries and table readings that are judged
std::vector<DerateScenario> checked_entries();
std::vector<DerateScenario> checked_readings();

// Every scenario that a cell runs at an aged corner of the given scenario
std::vector<DerateScenario> direct_scenarios(const Scenario& corner_scenario);

// One printed item
struct DerateItem {
    std::string cell;
    std::string corner;                 // the aged corner
    std::string edge;
    std::string kind;                   // table entry, class derate, table reading
    DerateScenario scenario;
    std::string figure_arc;             // the arc that the file gives, for a missing direct run
    bool judged = true;                 // false: printed with its shift and reason
    bool has_figure = false;            // false: the file gives no figure for the item
    double figure = 0.0;
    std::optional<DirectRatio> direct;
    DerateJudgement judgement;
    std::string note;                   // why it is not judged or has no direct ratio
    bool pass = false;
};

// The items of one cell at one aged corner: for each edge the table entries,
// the cell's class derates and the table readings, each against the direct
// ratio of its scenario. A scenario missing from `direct` fails its items.
std::vector<DerateItem> derate_items(const std::string& cell, const std::string& corner, const Scenario& scenario,
                                     const std::vector<DerateTable>& tables, const std::vector<ClassDerate>& classes,
                                     const std::map<DerateScenario, std::vector<ReferenceDelay>>& direct);

// "pass clkinv_8 A-Y rise at DP 0.1, ..." or "fail on clkinv_8 A-Y rise at DP 0.1, ..."
std::string item_line(const DerateItem& item);

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

// An aged corner and its fresh twin at the same temperature
struct DerateCheckCorner {
    std::string name;
    std::string fresh_twin;
    double temperature_c = 25.0;
    Scenario scenario;
    std::vector<std::string> cells;     // the chosen cells that run at this corner
};

struct DerateCheckSetup {
    std::vector<std::string> corners_chosen;   // every chosen corner, for the message of an empty check
    std::vector<DerateCheckCorner> corners;    // the chosen aged corners
    BuildPaths build;                          // the set's tables and classes
    std::string netlist_folder;                // the check's own netlists
    std::string label_folder = gate_label_folder;
    std::string kit_spice;
    std::string kit_liberty;
    NbtiParams params;
    double vdd = 0.0;
    std::string template_text;
    std::vector<std::string> cache_inputs;     // files that key the cache beside each netlist
    RunnerOptions runner;                      // its model_lib is the deck's model library
};

// For every chosen cell at every chosen aged corner, the items above against
// the check's own decks. Prints one line per item and returns non-zero on a
// miss, on any input it cannot read or run, and when no aged corner is chosen.
// When report is given, the items are also written to it as a Markdown table
// with a sentence of totals, after the last line is printed; an input that
// could not be read or run is written as a line of its own.
int run_check_derates(const DerateCheckSetup& setup, std::ostream& out, const std::string& report = "");

// Markdown of the check's items and the faults of inputs that it could not
// read or run
std::string derate_check_report(const std::vector<DerateItem>& items, const std::vector<std::string>& faults);

// The set's derate files, the kit files, the parameter file and the fresh
// twin of every chosen aged corner. Throws InputError for an aged corner
// without exactly one fresh corner at its temperature.
DerateCheckSetup derate_check_setup(const LibraryConfig& config, const Chosen& chosen, const BuildPaths& build);

}  // namespace keld
