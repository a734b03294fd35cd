// ---------------------------------------------------------------------------
// derate_stage.h  Derate decks over lifetime and data probability
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "ageing/nbti.h"
#include "base/build_paths.h"
#include "base/library_config.h"
#include "base/selection.h"
#include "char/characterise.h"
#include "char/run_plans.h"
#include "derate/class_derate.h"
#include "derate/derate_table.h"

namespace keld {

// ---------------------------------------------------------------------------
// Scenarios and offsets
// ---------------------------------------------------------------------------

// One aged scenario: every input at one data probability for a lifetime
struct DerateScenario {
    double years            = 0.0;
    double data_probability = 0.0;
};

// The offset sets of a derate deck: set 0 is fresh (every offset 0 V), then
// one set a scenario. The ΔVth of each PMOS comes from the stress analysis
// and the ageing model at the stress temperature. Throws InputError naming
// the scenario for a lifetime that is not positive or a DP outside [0, 1],
// and the model's ModelError for a scenario outside its range.
struct OffsetSchedule {
    std::vector<std::string> instances;            // PMOS in netlist order
    std::vector<DerateScenario> scenarios;         // of sets 1 onwards
    std::vector<std::vector<double>> sets;         // volts, one value an instance
    std::vector<std::vector<double>> alphas;       // α of each set, one value an instance
};
OffsetSchedule offset_schedule(const Subckt& netlist, const LibCell& kit_cell, const NbtiParams& params,
                               double stress_temperature_c, const std::vector<DerateScenario>& scenarios);

// The table's scenarios (every lifetime by every DP), then each extra one
// that is not among them
std::vector<DerateScenario> table_scenarios(const std::vector<DerateScenario>& extra);

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

// One arc and side state of a cell at one temperature, its delay at the
// reference point under each offset set (ns), for each output edge
struct ReferenceSeries {
    int group = 0;                                 // the timing group's place in the cell's arcs
    int state_index = 0;                           // the side state's place in its group
    std::string arc;
    std::string state;
    TimingType timing_type = TimingType::combinational;
    std::string edge;
    ReferencePoint point;
    std::vector<double> delay_ns;                  // by set; NaN until measured
};

// A cell at one timing temperature: its derate decks' results
struct DerateCellRun {
    std::string cell;
    std::string fresh_corner;                      // names the temperature
    double temperature_c = 0.0;
    OffsetSchedule schedule;
    std::vector<ReferenceSeries> series;
};

// One deck a timing group, each looping over the side states and the offset
// sets at the arc's reference point, the first point of each state a pilot.
// The reference load is a net's total capacitance, and a three-state
// output's own capacitance in the fresh twin's written Liberty is left off
// its capacitor in every set, aged ones too. Each deck stores into the
// run's series.
std::vector<PlannedDeck> derate_decks(DerateCellRun& run, const DeckCell& cell, const LibCell& written_fresh,
                                      const DeckSettings& settings);

// The reference delays of one set against the fresh set 0
std::vector<ReferenceDelay> reference_delays(const DerateCellRun& run, std::size_t set);

// Both edges' tables of the run over the table scenarios. A class without a
// ratio stays out of the table. Throws InputError for an edge without a
// ratio class or a series that was not measured.
std::vector<DerateTable> derate_tables(const DerateCellRun& run, const NbtiParams& params,
                                       double stress_temperature_c);

// The set of a scenario in the run's schedule; throws InputError naming it
// when it is not among them
std::size_t set_of(const OffsetSchedule& schedule, const DerateScenario& scenario);

// The factor of each input edge as OpenSTA's set_timing_derate -cell_delay
// takes it: the greatest reading of the output edges that the input edge
// reaches through the cell's arcs, by timing sense. three_state_disable arcs
// are left out, as their classes give no ratio.
std::map<std::string, double> input_edge_factors(const LibCell& cell, const std::map<std::string, double>& by_output);

// ---------------------------------------------------------------------------
// Stage
// ---------------------------------------------------------------------------

struct DerateOptions {
    std::string root = ".";
    BuildPaths build;
    unsigned jobs = 0;
    std::string ngspice = "ngspice";
};

// For every chosen aged corner and every chosen cell at it: derate decks at
// the corner's temperature, the cell's table (once a temperature), the
// scalar classes with their spread over the set's written Liberty of the
// corner and its fresh twin, the Tcl file and the report. Nothing is
// written before the lock is held, and a failed or stopped run puts back
// every file that it replaced. Returns the lines to print.
std::vector<std::string> derate_and_write(const LibraryConfig& config, const Chosen& chosen,
                                          const DerateOptions& options);

// The fresh corner at an aged corner's temperature; throws InputError
// naming the aged corner when the configuration has none
const Corner& fresh_twin(const LibraryConfig& config, const Corner& aged);

// The one stress temperature of the chosen aged corners; throws InputError
// when they differ or none is chosen
double stress_temperature(const LibraryConfig& config, const Chosen& chosen);

// A direct ratio of one scenario: a derate deck of the fresh set and that
// scenario alone, through the runner and its cache, on the set's derate
// netlist. Returns the largest ratio over the ratio classes, by edge.
std::map<std::string, double> simulate_derate(const LibraryConfig& config, const std::string& cell,
                                              const Corner& corner, const DerateScenario& scenario,
                                              const DerateOptions& options);

}  // namespace keld
