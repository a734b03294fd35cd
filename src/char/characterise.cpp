// ---------------------------------------------------------------------------
// characterise.cpp  Arcs, decks, tables and capacitance of cells
// ---------------------------------------------------------------------------
#include "char/characterise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include "ageing/nbti.h"
#include "char/refine.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "kit/text.h"
#include "liberty/writer.h"
#include "netlist/netlist_writer.h"
#include "sim/deck_builder.h"
#include "sim/hash.h"
#include "sim/measure.h"
#include "sim/runner.h"
#include "stress/alpha.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Constants
// ---------------------------------------------------------------------------

// Output must sit within this share of VDD of its rail before each edge; a
// deck doubles a point's window up to its run count to get there
constexpr double kSettleShare = 0.005;
constexpr int kMaxRunsPerPoint = 5;

const char* const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::vector<std::string> input_pins(const LibCell& cell) {
    std::vector<std::string> inputs;
    for (const auto& pin : cell.pins)
        if (pin.direction == "input") inputs.push_back(pin.name);
    return inputs;
}

// Supplies of the kit's cells: wells tie to their rails
std::string port_net(const std::string& port) {
    if (port == "VPWR" || port == "VPB") return "VPWR";
    if (port == "VGND" || port == "VNB") return "VGND";
    return port;
}

double value_of(const EdgeResult& edge, const std::string& table) {
    if (table == "cell_rise" || table == "cell_fall") return edge.delay_ns;
    return edge.transition_ns;
}

const EdgeResult& edge_of(const PointResult& point, const std::string& table) {
    return (table == "cell_rise" || table == "rise_transition") ? point.rise : point.fall;
}

}  // namespace

// ---------------------------------------------------------------------------
// Arcs
// ---------------------------------------------------------------------------

std::vector<ArcPlan> plan_arcs(const LibCell& kit_cell) {
    std::vector<ArcPlan> arcs;
    std::vector<std::string> inputs = input_pins(kit_cell);
    for (const auto& pin : kit_cell.pins) {
        if (pin.direction != "output") continue;
        for (const auto& group : pin.timing) {
            std::string where = kit_cell.name + " " + group.related_pin + "-" + pin.name;
            if (group.timing_type != "combinational")
                throw InputError(where + ": timing_type " + group.timing_type + " is not built yet");
            if (group.timing_sense != "positive_unate" && group.timing_sense != "negative_unate")
                throw InputError(where + ": timing_sense " + group.timing_sense + " is not built yet");
            std::string sense = sense_from_function(pin.function, group.related_pin, inputs, pin.three_state);
            if (sense != group.timing_sense && sense != "non_unate")
                throw InputError(where + ": the kit says " + group.timing_sense + " but the function " +
                                 pin.function + " gives " + sense);

            ArcPlan arc;
            arc.output       = pin.name;
            arc.related_pin  = group.related_pin;
            arc.timing_sense = group.timing_sense;
            arc.timing_type  = group.timing_type;
            arc.side_states  = side_states(pin.function, group.related_pin, inputs, group.timing_sense,
                                           pin.three_state);
            auto table = group.tables.find("cell_rise");
            if (table == group.tables.end() || table->second.index_1.size() < 2 ||
                table->second.index_2.size() < 2)
                throw InputError(where + ": the kit gives no two-dimensional cell_rise index");
            for (const char* name : kTables) {
                auto other = group.tables.find(name);
                if (other == group.tables.end() || other->second.index_1 != table->second.index_1 ||
                    other->second.index_2 != table->second.index_2)
                    throw InputError(where + ": the kit's " + name + " index differs from cell_rise's");
            }
            arc.index_1 = table->second.index_1;
            arc.index_2 = table->second.index_2;
            arcs.push_back(arc);
        }
    }
    if (arcs.empty()) throw InputError(kit_cell.name + ": the kit gives no timing arc");
    return arcs;
}

// ---------------------------------------------------------------------------
// Measured points
// ---------------------------------------------------------------------------

double capacitance_from_charge(double charge_c, const std::string& edge, double vdd) {
    if (edge != "rise" && edge != "fall") throw InputError("capacitance edge " + edge + " is neither rise nor fall");
    if (!(vdd > 0) || !std::isfinite(charge_c)) throw InputError("capacitance needs a finite charge and a positive swing");
    // The source's current is positive into its + node, so a rising input draws negative charge
    return (edge == "rise" ? -charge_c : charge_c) / vdd * 1e12;
}

// The kit's indexes carry at most seven decimals, and a grid centre or an
// inserted point halves an interval at most three times, so a lattice of
// 1e-10 holds every planned point exactly and never rounds a half.
PointKey point_key(int state, double slew_ns, double load_pf) {
    return PointKey{state, std::llround(slew_ns * 1e10), std::llround(load_pf * 1e10)};
}

double table_entry(const ArcResults& results, std::size_t state_count, const std::string& table,
                   double slew_ns, double load_pf) {
    if (std::find(std::begin(kTables), std::end(kTables), table) == std::end(kTables))
        throw InputError("table " + table + " is not one KELD writes");
    if (state_count == 0) throw InputError(table + ": an arc needs at least one side state");
    double largest = -INFINITY;
    for (std::size_t state = 0; state < state_count; ++state) {
        auto found = results.find(point_key(static_cast<int>(state), slew_ns, load_pf));
        if (found == results.end()) {
            std::ostringstream message;
            message << table << ": side state " << state << " was not simulated at slew " << slew_ns
                    << " ns, load " << load_pf << " pF";
            throw InputError(message.str());
        }
        largest = std::max(largest, value_of(edge_of(found->second, table), table));
    }
    return largest;
}

namespace {

// ---------------------------------------------------------------------------
// Work items
// ---------------------------------------------------------------------------

struct Point {
    int state;
    double slew_ns;
    double load_pf;
    bool pilot;
};

// One cell at one corner, with its netlist
struct CellCorner {
    std::string cell;
    const Corner* corner = nullptr;
    std::string netlist;
    const LibCell* kit_cell = nullptr;
    const Subckt* subckt = nullptr;
};

struct ArcWork : CellCorner {
    ArcPlan arc;
    std::map<std::string, std::vector<double>> index_1;   // per table
    std::map<std::string, std::vector<double>> index_2;
    ArcResults results;
};

struct DeckPlan {
    ArcWork* work;
    std::vector<Point> points;
};

struct CapWork : CellCorner {
    std::string pin;
    std::vector<PinState> states;
    double slew_ns = 0.0;   // the middle of the first arc's slew index
    double load_pf = 0.0;   // the first arc's smallest load, on every output
    double rise_pf = 0.0;
    double fall_pf = 0.0;
};

struct Context {
    const LibraryConfig* config;
    const LibHeader* header;
    std::string model_lib;
    std::string arc_template;
    std::string cap_template;
    double slew_span;
    std::string run_dir;
    std::string kit_version_file;   // keys the cache to the kit's release, where the kit has one

    // Decks name their netlist relative to a worker's run folder, so that a
    // copy of the project elsewhere hits the same cache entries
    std::string netlist_path(const std::string& netlist) const {
        return fs::relative(fs::absolute(netlist), fs::absolute(run_dir + "/w0")).string();
    }
};

// ---------------------------------------------------------------------------
// Deck text
// ---------------------------------------------------------------------------

struct SideText {
    std::string params, sources, vectors, alter;
};

SideText side_text(const std::vector<PinState>& states, const std::string& vdd_name) {
    SideText text;
    if (states.empty() || states.front().empty()) {
        text.sources = "* no side inputs";
        text.vectors = "* no side inputs";
        text.alter   = "  * no side inputs";
        return text;
    }
    for (const auto& [pin, value] : states.front()) {
        (void)value;
        text.params  += " side_" + pin + "=0";
        text.sources += (text.sources.empty() ? "" : "\n") + std::string("VSIDE_") + pin + " " + pin + " 0 {side_" +
                        pin + "*" + vdd_name + "}";
        std::string list;
        for (const auto& state : states) list += (list.empty() ? "" : " ") + std::to_string(state.at(pin));
        text.vectors += (text.vectors.empty() ? "" : "\n") + std::string("compose s_") + pin + " values " + list + " 0";
        text.alter += (text.alter.empty() ? "" : "\n") + std::string("  let v_") + pin + " = s_" + pin +
                      "[st]\n  alterparam side_" + pin + " = $&v_" + pin;
    }
    return text;
}

std::string ports_text(const Subckt& subckt) {
    std::string out;
    for (const auto& port : subckt.ports) out += (out.empty() ? "" : " ") + port_net(port);
    return out;
}

// Values that both deck templates take: the kit, the cell and its netlist at
// the corner, the driven pin and the side inputs
std::map<std::string, std::string> common_values(const Context& context, const CellCorner& work,
                                                 const std::vector<PinState>& states, const std::string& pin,
                                                 const std::string& name) {
    SideText side = side_text(states, "vdd");
    return {
        {"DECK", name},
        {"MODEL_LIB", context.model_lib},
        {"NETLIST", context.netlist_path(work.netlist)},
        {"VDD", spice_number(context.config->vdd)},
        {"TEMP", spice_number(work.corner->temperature_c)},
        {"SIDE_PARAMS", side.params},
        {"SIDE_SOURCES", side.sources},
        {"STATE_VECTORS", side.vectors},
        {"SIDE_ALTER", side.alter},
        {"PIN", pin},
        {"PORTS", ports_text(*work.subckt)},
        {"CELL", work.cell},
        {"SLEW_SPAN", spice_number(context.slew_span)},
    };
}

std::string measure_lines(const Context& context, const ArcPlan& arc, bool input_rise) {
    const LibHeader& header = *context.header;
    double vdd = context.config->vdd;
    bool output_rise = (arc.timing_sense == "positive_unate") == input_rise;
    std::string in_edge  = input_rise ? "rise" : "fall";
    std::string out_edge = output_rise ? "rise" : "fall";
    double in_trip  = vdd * (input_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    double out_trip = vdd * (output_rise ? header.output_threshold_pct_rise : header.output_threshold_pct_fall) / 100;
    double lower = vdd * (output_rise ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall) / 100;
    double upper = vdd * (output_rise ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall) / 100;
    double first  = output_rise ? lower : upper;
    double second = output_rise ? upper : lower;
    std::string suffix = input_rise ? "rise" : "fall";
    std::ostringstream out;
    out << "    meas tran d_in_" << suffix << " trig v(" << arc.related_pin << ") val=" << spice_number(in_trip)
        << " " << in_edge << "=1 targ v(" << arc.output << ") val=" << spice_number(out_trip) << " " << out_edge
        << "=1\n";
    out << "    meas tran t_in_" << suffix << " trig v(" << arc.output << ") val=" << spice_number(first) << " "
        << out_edge << "=1 targ v(" << arc.output << ") val=" << spice_number(second) << " " << out_edge << "=1";
    return out.str();
}

DeckJob arc_deck(const Context& context, const DeckPlan& plan, const std::string& name) {
    const ArcWork& work = *plan.work;
    const ArcPlan& arc = work.arc;
    const LibraryConfig& config = *context.config;

    std::vector<double> slews, loads, states, pilots;
    for (const auto& point : plan.points) {
        slews.push_back(point.slew_ns * 1e-9);
        loads.push_back(point.load_pf * 1e-12);
        states.push_back(point.state);
        pilots.push_back(point.pilot ? 1 : 0);
    }

    // Pilot window: the kit's largest index load is taken to give about the
    // library's default maximum transition
    const Pin* output = work.kit_cell->find_pin(arc.output);
    double max_load_pf = output && output->max_capacitance > 0 ? output->max_capacitance : arc.index_2.back();
    double trans_per_load = context.header->default_max_transition * 1e-9 / (max_load_pf * 1e-12);

    bool negative = arc.timing_sense == "negative_unate";
    std::map<std::string, std::string> values = common_values(context, work, arc.side_states, arc.related_pin, name);
    values.insert({
        {"OUT", arc.output},
        {"ARC", arc.name()},
        {"SLEWS", spice_list(slews)},
        {"LOADS", spice_list(loads)},
        {"STATES", spice_list(states)},
        {"PILOTS", spice_list(pilots)},
        {"N_POINTS", std::to_string(plan.points.size())},
        {"DIVISOR", std::to_string(config.step_divisor)},
        {"TRANS_PER_LOAD", spice_number(trans_per_load)},
        {"MEASURES", measure_lines(context, arc, true) + "\n" + measure_lines(context, arc, false)},
        {"EDGE_AFTER_RISE", negative ? "fall" : "rise"},
        {"EDGE_AFTER_FALL", negative ? "rise" : "fall"},
        {"RAIL_AFTER_RISE", spice_number(negative ? 0.0 : config.vdd)},
        {"RAIL_AFTER_FALL", spice_number(negative ? config.vdd : 0.0)},
        {"SETTLE_LIMIT", spice_number(kSettleShare * config.vdd)},
        {"MAX_RUNS", std::to_string(kMaxRunsPerPoint)},
    });
    DeckJob job;
    job.name = name;
    job.text = fill_template(context.arc_template, values, "decks/comb_arc.sp");
    job.included_files = {work.netlist};
    if (!context.kit_version_file.empty()) job.included_files.push_back(context.kit_version_file);
    job.planned_lines = 2 * plan.points.size();
    return job;
}

// ---------------------------------------------------------------------------
// Point planning
// ---------------------------------------------------------------------------

// Groups of (state, load), each led by its pilot at the kit's smallest slew,
// packed into decks of about points_per_deck points
std::vector<DeckPlan> plan_decks(ArcWork& work, const std::vector<GridPoint>& needed, int points_per_deck) {
    std::map<std::pair<int, long long>, std::set<long long>> groups;
    std::map<long long, double> slew_of, load_of;
    double pilot_slew = work.arc.index_1.front();
    for (std::size_t state = 0; state < work.arc.side_states.size(); ++state) {
        for (const auto& point : needed) {
            PointKey key = point_key(static_cast<int>(state), point.slew, point.load);
            slew_of[key.slew_fs] = point.slew;
            load_of[key.load_af] = point.load;
            groups[{static_cast<int>(state), key.load_af}].insert(key.slew_fs);
        }
    }
    PointKey pilot_key = point_key(0, pilot_slew, 0);
    slew_of[pilot_key.slew_fs] = pilot_slew;

    std::vector<DeckPlan> decks;
    DeckPlan current{&work, {}};
    for (auto& [group, slews] : groups) {
        std::vector<Point> points;
        points.push_back({group.first, pilot_slew, load_of[group.second], true});
        for (long long slew : slews)
            if (slew != pilot_key.slew_fs) points.push_back({group.first, slew_of[slew], load_of[group.second], false});
        if (!current.points.empty() &&
            current.points.size() + points.size() > static_cast<std::size_t>(points_per_deck)) {
            decks.push_back(current);
            current.points.clear();
        }
        current.points.insert(current.points.end(), points.begin(), points.end());
    }
    if (!current.points.empty()) decks.push_back(current);
    return decks;
}

bool on_grid(const GridPoint& point, const std::vector<double>& index_1, const std::vector<double>& index_2) {
    PointKey key = point_key(0, point.slew, point.load);
    bool slew = false, load = false;
    for (double value : index_1) slew = slew || point_key(0, value, 0).slew_fs == key.slew_fs;
    for (double value : index_2) load = load || point_key(0, 0, value).load_af == key.load_af;
    return slew && load;
}

std::vector<GridPoint> grid_points(const std::vector<double>& index_1, const std::vector<double>& index_2) {
    std::vector<GridPoint> points;
    for (double slew : index_1)
        for (double load : index_2) points.push_back({slew, load});
    return points;
}

// ---------------------------------------------------------------------------
// Reading results
// ---------------------------------------------------------------------------

void store_arc_results(const Context& context, const DeckPlan& plan, const DeckResult& result) {
    ArcWork& work = *plan.work;
    double vdd = context.config->vdd;
    std::vector<MeasureLine> lines = parse_measure_lines(result.lines, result.name);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const MeasureLine& line = lines[i];
        std::size_t index = static_cast<std::size_t>(line.number("point"));
        if (index != i / 2 || index >= plan.points.size())
            throw RunError(result.name + ": line " + std::to_string(i + 1) + " is out of order");
        const Point& point = plan.points[index];
        double slew_ns = line.number("slew_s") * 1e9;
        double load_pf = line.number("load_f") * 1e12;
        if (static_cast<int>(line.number("state")) != point.state ||
            std::fabs(slew_ns - point.slew_ns) > 1e-5 * point.slew_ns ||
            std::fabs(load_pf - point.load_pf) > 1e-5 * point.load_pf)
            throw RunError(result.name + ": line " + std::to_string(i + 1) + " is not the planned point");
        std::string edge = line.fields.at("edge");
        double settle = line.number("settle_v");
        double rail = edge == "rise" ? vdd : 0.0;
        if (std::fabs(settle - rail) > kSettleShare * vdd)
            throw RunError(result.name + ": point " + std::to_string(index) + " output " + edge + " settled at " +
                           spice_number(settle) + " V, not within 0.5% of VDD of its rail");
        EdgeResult value{line.number("delay_s") * 1e9, line.number("transition_s") * 1e9};
        if (!(value.transition_ns > 0))
            throw RunError(result.name + ": point " + std::to_string(index) + " has a non-positive transition");
        PointResult& stored = work.results[point_key(point.state, point.slew_ns, point.load_pf)];
        (edge == "rise" ? stored.rise : stored.fall) = value;
    }
}

// ---------------------------------------------------------------------------
// Capacitance
// ---------------------------------------------------------------------------

DeckJob cap_deck(const Context& context, const CapWork& work, const std::string& name) {
    const LibraryConfig& config = *context.config;
    double slew = work.slew_ns * 1e-9;
    double ramp = slew / context.slew_span;
    double gap  = 1e-9 + 2 * ramp;
    double step = std::min(ramp, 20e-12) / config.step_divisor;
    std::string loads;
    for (const auto& pin : work.kit_cell->pins)
        if (pin.direction == "output")
            loads += (loads.empty() ? "" : "\n") + std::string("CLOAD_") + pin.name + " " + pin.name + " 0 " +
                     spice_number(work.load_pf * 1e-12);
    std::vector<double> states;
    for (std::size_t i = 0; i < work.states.size(); ++i) states.push_back(static_cast<double>(i));
    std::map<std::string, std::string> values = common_values(context, work, work.states, work.pin, name);
    values.insert({
        {"SLEW", spice_number(slew)},
        {"GAP", spice_number(gap)},
        {"LOADS", loads},
        {"STATES", spice_list(states)},
        {"N_STATES", std::to_string(states.size())},
        {"STEP", spice_number(step)},
        {"STOP", spice_number(1e-10 + 2 * gap)},
        {"MID", spice_number(1e-10 + gap)},
    });
    DeckJob job;
    job.name = name;
    job.text = fill_template(context.cap_template, values, "decks/pin_cap.sp");
    job.included_files = {work.netlist};
    if (!context.kit_version_file.empty()) job.included_files.push_back(context.kit_version_file);
    job.planned_lines = 2 * states.size();
    return job;
}

void store_cap_results(const Context& context, CapWork& work, const DeckResult& result) {
    double vdd = context.config->vdd;
    std::vector<MeasureLine> lines = parse_measure_lines(result.lines, result.name);
    double rise = 0, fall = 0;
    for (const auto& line : lines) {
        std::string edge = line.fields.at("edge");
        double cap_pf = capacitance_from_charge(line.number("charge_c"), edge, vdd);
        if (!(cap_pf > 0))
            throw RunError(result.name + ": pin " + work.pin + " " + edge + " capacitance is not positive");
        (edge == "rise" ? rise : fall) = std::max(edge == "rise" ? rise : fall, cap_pf);
    }
    work.rise_pf = rise;
    work.fall_pf = fall;
}

// ---------------------------------------------------------------------------
// Helpers for the run
// ---------------------------------------------------------------------------

std::string kit_version_file(const KitPaths& kit) {
    std::string path = kit.pdk_root + "/sky130A/.config/nodeinfo.json";
    return fs::exists(path) ? path : std::string();
}

Context make_context(const LibraryConfig& config, const LibHeader& header, const KitPaths& kit,
                     const CharacteriseOptions& options) {
    if (header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall ||
        header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall)
        throw InputError(kit.liberty_tt + ": rise and fall slew thresholds differ");
    Context context;
    context.config       = &config;
    context.header       = &header;
    context.model_lib    = kit.model_lib;
    context.arc_template = read_file_bytes(options.root + "/decks/comb_arc.sp");
    context.cap_template = read_file_bytes(options.root + "/decks/pin_cap.sp");
    context.slew_span    = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    context.run_dir      = options.build + "/run";
    context.kit_version_file = kit_version_file(kit);
    return context;
}

RunnerOptions make_runner(const KitPaths& kit, const CharacteriseOptions& options) {
    RunnerOptions runner;
    runner.ngspice   = options.ngspice;
    runner.cache_dir = options.build + "/cache";
    runner.run_dir   = options.build + "/run";
    runner.model_lib = kit.model_lib;
    runner.jobs      = options.jobs;
    return runner;
}

// The four corners of the arc's table, and the middle slew at the smallest
// load, where a fast output edge meets a ramp that no longer sets the step
std::vector<GridPoint> study_points(const ArcPlan& arc) {
    return {{arc.index_1.front(), arc.index_2.front()},
            {arc.index_1.front(), arc.index_2.back()},
            {arc.index_1.back(), arc.index_2.front()},
            {arc.index_1.back(), arc.index_2.back()},
            {arc.index_1[arc.index_1.size() / 2], arc.index_2.front()}};
}

std::vector<std::string> scenario_lines(const LibraryConfig& config, const Corner& corner,
                                        const NbtiParams& params) {
    std::vector<std::string> lines;
    if (!corner.aged()) {
        lines.push_back("Fresh netlist: the kit's subcircuit unchanged.");
        return lines;
    }
    const Scenario& scenario = *corner.scenario;
    std::ostringstream text;
    text << "Aged scenario " << scenario.name << ": " << scenario.years << " years at data probability "
         << scenario.data_probability << " on every input, stressed at " << scenario.stress_temperature_c
         << " C; timed at " << corner.temperature_c << " C.";
    lines.push_back(text.str());
    lines.push_back("NBTI exponent n = " + params.selected + "; parameter file " + config.parameters +
                    ", SHA-256 " + params.sha256 + ".");
    lines.push_back(assumed_notice);
    return lines;
}

}  // namespace

// ---------------------------------------------------------------------------
// Netlists
// ---------------------------------------------------------------------------

namespace {

std::map<std::string, double> scenario_alpha(const Scenario& scenario, const Subckt& netlist,
                                             const LibCell& kit_cell) {
    DataProbabilities probability;
    for (const auto& pin : input_pins(kit_cell)) probability[pin] = scenario.data_probability;
    return pmos_alpha(netlist, kit_cell, probability);
}

std::map<std::string, double> shifts_of(const NbtiParams& params, const Scenario& scenario,
                                        const std::map<std::string, double>& alpha) {
    std::map<std::string, double> shift;
    for (const auto& [instance, value] : alpha) {
        Stress stress{value, scenario.years, scenario.stress_temperature_c};
        shift[instance] = value == 0.0 ? 0.0 : delta_vth(params, stress);
    }
    return shift;
}

}  // namespace

std::map<std::string, double> expected_dvth(const LibraryConfig& config, const Corner& corner,
                                            const Subckt& netlist, const LibCell& kit_cell) {
    if (!corner.aged()) return {};
    const Scenario& scenario = *corner.scenario;
    return shifts_of(read_nbti_params(config.parameters), scenario, scenario_alpha(scenario, netlist, kit_cell));
}

std::string write_corner_netlist(const LibraryConfig& config, const Corner& corner, const Subckt& netlist,
                                 const LibCell& kit_cell, const std::string& build,
                                 std::map<std::string, double>* dvth_v) {
    std::string path = build + "/netlists/" + corner.name + "/" + netlist.name + ".sp";
    NbtiParams params = read_nbti_params(config.parameters);
    std::vector<std::string> header = {"KELD " + std::string(corner.aged() ? "aged" : "fresh") + " netlist of " +
                                       netlist.name + " for corner " + corner.name + ", written by keld."};
    for (const auto& line : scenario_lines(config, corner, params)) header.push_back(line);
    if (!corner.aged()) {
        write_fresh_netlist(path, netlist, header);
        return path;
    }
    const Scenario& scenario = *corner.scenario;
    std::map<std::string, double> alpha = scenario_alpha(scenario, netlist, kit_cell);
    write_alpha_csv(build + "/stress/" + scenario.name + "/" + netlist.name + ".csv", netlist, alpha);
    std::map<std::string, double> shift = shifts_of(params, scenario, alpha);
    std::map<std::string, InstanceAgeing> ageing;
    for (const auto& [instance, value] : alpha) ageing[instance] = InstanceAgeing{value, shift.at(instance)};
    if (dvth_v) *dvth_v = shift;
    write_aged_netlist(path, netlist, ageing, header);
    return path;
}

// ---------------------------------------------------------------------------
// Characterisation
// ---------------------------------------------------------------------------

std::vector<std::string> characterise(const LibraryConfig& config, const std::vector<std::string>& cells,
                                      const std::vector<std::string>& corner_names,
                                      const CharacteriseOptions& options) {
    // kit and parameters
    KitPaths kit = kit_paths();
    KitLibrary library = read_liberty(kit.liberty_tt, cells);
    NbtiParams params = read_nbti_params(config.parameters);
    check_calibration(params);
    std::map<std::string, Subckt> subckts;
    for (const auto& cell : cells) {
        config.require_cell(cell);
        subckts[cell] = read_subckt(kit.spice, cell);
    }
    const LibHeader& header = library.header;
    const Context context = make_context(config, header, kit, options);
    const RunnerOptions runner = make_runner(kit, options);

    // work items
    std::vector<std::unique_ptr<ArcWork>> arcs;
    std::vector<std::unique_ptr<CapWork>> caps;
    for (const auto& corner_name : corner_names) {
        const Corner& corner = config.corner(corner_name);
        for (const auto& cell : cells) {
            const LibCell& kit_cell = library.cells.at(cell);
            std::string netlist = write_corner_netlist(config, corner, subckts.at(cell), kit_cell, options.build);
            std::vector<ArcPlan> plans = plan_arcs(kit_cell);
            for (const auto& plan : plans) {
                auto work = std::make_unique<ArcWork>();
                static_cast<CellCorner&>(*work) = CellCorner{cell, &corner, netlist, &kit_cell, &subckts.at(cell)};
                work->arc = plan;
                for (const char* table : kTables) {
                    work->index_1[table] = plan.index_1;
                    work->index_2[table] = plan.index_2;
                }
                arcs.push_back(std::move(work));
            }
            for (const auto& pin : input_pins(kit_cell)) {
                auto work = std::make_unique<CapWork>();
                static_cast<CellCorner&>(*work) = CellCorner{cell, &corner, netlist, &kit_cell, &subckts.at(cell)};
                work->pin = pin;
                work->slew_ns = plans.front().index_1[plans.front().index_1.size() / 2];
                work->load_pf = plans.front().index_2.front();
                for (const auto& plan : plans)
                    if (plan.related_pin == pin) {
                        work->states = plan.side_states;
                        break;
                    }
                if (work->states.empty())
                    throw InputError(cell + ": input " + pin + " drives no arc, so it has no side state");
                caps.push_back(std::move(work));
            }
        }
    }

    std::vector<std::string> report;
    for (int pass = 0; pass <= options.max_passes; ++pass) {
        // points each arc still needs
        std::vector<DeckPlan> plans;
        for (auto& work : arcs) {
            std::vector<GridPoint> needed;
            if (pass == 0) {
                needed = grid_points(work->arc.index_1, work->arc.index_2);
                if (options.max_passes > 0)
                    for (const auto& probe : grid_probes(work->arc.index_1, work->arc.index_2))
                        needed.push_back(probe.point);
            } else {
                bool last = pass == options.max_passes;
                for (const char* table : kTables) {
                    const auto& index_1 = work->index_1[table];
                    const auto& index_2 = work->index_2[table];
                    std::size_t states = work->arc.side_states.size();
                    std::vector<std::vector<double>> grid(index_1.size(), std::vector<double>(index_2.size()));
                    for (std::size_t i = 0; i < index_1.size(); ++i)
                        for (std::size_t j = 0; j < index_2.size(); ++j)
                            grid[i][j] = table_entry(work->results, states, table, index_1[i], index_2[j]);
                    std::vector<Probe> probes = grid_probes(index_1, index_2);
                    std::vector<double> probe_values;
                    for (const auto& probe : probes)
                        probe_values.push_back(
                            table_entry(work->results, states, table, probe.point.slew, probe.point.load));
                    Refinement refinement = refine_grid(index_1, index_2, grid, probe_values);
                    std::ostringstream line;
                    line << short_name(work->cell) << " " << work->corner->name << " " << work->arc.name() << " "
                         << table << " check " << pass << ": " << refinement.misses.size() << " of "
                         << probes.size() << " probes miss 3% or 1.2 ps; index " << index_1.size() << "x"
                         << index_2.size() << " -> " << refinement.index_1.size() << "x"
                         << refinement.index_2.size();
                    report.push_back(line.str());
                    if (refinement.misses.empty()) continue;
                    PendingPoints pending = points_to_simulate(index_1, index_2, refinement.index_1, refinement.index_2);
                    needed.insert(needed.end(), pending.grid_points.begin(), pending.grid_points.end());
                    for (const auto& point : pending.probes)
                        if (!last || on_grid(point, refinement.index_1, refinement.index_2)) needed.push_back(point);
                    work->index_1[table] = refinement.index_1;
                    work->index_2[table] = refinement.index_2;
                }
            }
            // drop points already simulated in every state
            std::vector<GridPoint> fresh;
            std::set<std::pair<long long, long long>> seen;
            for (const auto& point : needed) {
                PointKey key = point_key(0, point.slew, point.load);
                if (!seen.insert({key.slew_fs, key.load_af}).second) continue;
                bool done = true;
                for (std::size_t state = 0; state < work->arc.side_states.size(); ++state)
                    done = done && work->results.count(point_key(static_cast<int>(state), point.slew, point.load));
                if (!done) fresh.push_back(point);
            }
            if (fresh.empty()) continue;
            for (auto& deck : plan_decks(*work, fresh, config.points_per_deck)) plans.push_back(deck);
        }

        // decks of this pass, and the capacitance decks with the first
        // Decks are numbered within their arc, so that a deck's text and
        // cache key do not depend on which other cells and corners run
        std::vector<DeckJob> jobs;
        std::map<const ArcWork*, int> numbers;
        for (std::size_t i = 0; i < plans.size(); ++i) {
            const ArcWork& work = *plans[i].work;
            std::string name = work.corner->name + "/" + short_name(work.cell) + "/" + work.arc.name() + "/pass" +
                               std::to_string(pass) + "/deck" + std::to_string(numbers[&work]++);
            jobs.push_back(arc_deck(context, plans[i], name));
        }
        if (pass == 0)
            for (const auto& cap : caps)
                jobs.push_back(cap_deck(context, *cap, cap->corner->name + "/" + short_name(cap->cell) + "/cap_" + cap->pin));
        if (jobs.empty()) break;
        std::vector<DeckResult> results = run_decks(jobs, runner);
        for (std::size_t i = 0; i < plans.size(); ++i) store_arc_results(context, plans[i], results[i]);
        if (pass == 0)
            for (std::size_t i = 0; i < caps.size(); ++i) store_cap_results(context, *caps[i], results[plans.size() + i]);
    }

    // Liberty per corner
    fs::create_directories(options.build + "/liberty");
    for (const auto& corner_name : corner_names) {
        const Corner& corner = config.corner(corner_name);
        std::vector<LibCell> written;
        for (const auto& cell : cells) {
            const LibCell& kit_cell = library.cells.at(cell);
            LibCell out;
            out.name           = kit_cell.name;
            out.area           = kit_cell.area;
            out.cell_footprint = kit_cell.cell_footprint;
            out.pg_pins        = kit_cell.pg_pins;
            for (const auto& kit_pin : kit_cell.pins) {
                Pin pin;
                pin.name               = kit_pin.name;
                pin.direction          = kit_pin.direction;
                pin.function           = kit_pin.function;
                pin.three_state        = kit_pin.three_state;
                pin.related_power_pin  = kit_pin.related_power_pin;
                pin.related_ground_pin = kit_pin.related_ground_pin;
                for (const auto& cap : caps)
                    if (cap->corner == &corner && cap->cell == cell && cap->pin == pin.name) {
                        pin.rise_capacitance = cap->rise_pf;
                        pin.fall_capacitance = cap->fall_pf;
                        pin.capacitance      = (cap->rise_pf + cap->fall_pf) / 2;
                    }
                for (const auto& work : arcs) {
                    if (work->corner != &corner || work->cell != cell || work->arc.output != pin.name) continue;
                    TimingGroup group;
                    group.related_pin  = work->arc.related_pin;
                    group.timing_sense = work->arc.timing_sense;
                    group.timing_type  = work->arc.timing_type;
                    for (const char* name : kTables) {
                        Table table;
                        table.name    = name;
                        table.index_1 = work->index_1[name];
                        table.index_2 = work->index_2[name];
                        for (double slew : table.index_1) {
                            std::vector<double> row;
                            for (double load : table.index_2)
                                row.push_back(table_entry(work->results, work->arc.side_states.size(), name, slew, load));
                            table.values.push_back(row);
                        }
                        pin.max_capacitance = std::max(pin.max_capacitance, table.index_2.back());
                        group.tables[name] = table;
                    }
                    pin.timing.push_back(group);
                }
                if (pin.direction == "input") pin.max_transition = header.default_max_transition;
                out.pins.push_back(pin);
            }
            written.push_back(out);
        }
        LibertyCorner liberty;
        liberty.name          = corner.name;
        liberty.temperature_c = corner.temperature_c;
        liberty.voltage       = config.vdd;
        liberty.process       = header.nom_process;
        liberty.comment_lines = {"Generated by keld from " + config.path + " and the kit's tt Liberty header;",
                                 "every table comes from KELD's own ngspice runs of build/netlists/" + corner.name + ".",
                                 "Pin capacitance is the charge that a whole input edge draws, over the swing, so",
                                 "rise_capacitance and fall_capacitance are equal by method."};
        for (const auto& line : scenario_lines(config, corner, params)) liberty.comment_lines.push_back(line);
        write_liberty(options.build + "/liberty/keld__" + corner.name + ".lib", liberty, header, written);
    }
    return report;
}

}  // namespace keld

// ---------------------------------------------------------------------------
// Step study
// ---------------------------------------------------------------------------

namespace keld {

int run_step_study(const LibraryConfig& config, const std::string& cell, const std::vector<std::string>& corners,
                   const std::string& report_path, unsigned jobs, std::ostream& out) {
    const std::vector<int> divisors = {5, 10, 20, 40, 80};
    constexpr double kSettled = 0.002;

    KitPaths kit = kit_paths();
    KitLibrary library = read_liberty(kit.liberty_tt, {cell});
    config.require_cell(cell);
    Subckt subckt = read_subckt(kit.spice, cell);
    const LibCell& kit_cell = library.cells.at(cell);
    const LibHeader& header = library.header;

    CharacteriseOptions options;
    options.jobs = jobs;
    std::vector<LibraryConfig> configs;
    for (int divisor : divisors) {
        configs.push_back(config);
        configs.back().step_divisor = divisor;
    }
    const RunnerOptions runner = make_runner(kit, options);

    // one work item per corner, arc and divisor
    std::vector<std::unique_ptr<ArcWork>> works;
    std::vector<DeckJob> jobs_list;
    std::vector<DeckPlan> plans;
    std::vector<std::size_t> divisor_of;
    std::vector<Context> contexts;
    for (const auto& divisor_config : configs) contexts.push_back(make_context(divisor_config, header, kit, options));
    for (const auto& corner_name : corners) {
        const Corner& corner = config.corner(corner_name);
        std::string netlist = write_corner_netlist(config, corner, subckt, kit_cell, options.build);
        for (const auto& arc : plan_arcs(kit_cell)) {
            const std::vector<GridPoint> points = study_points(arc);
            for (std::size_t d = 0; d < divisors.size(); ++d) {
                auto work = std::make_unique<ArcWork>();
                static_cast<CellCorner&>(*work) = CellCorner{cell, &corner, netlist, &kit_cell, &subckt};
                work->arc = arc;
                for (auto& deck : plan_decks(*work, points, 1000)) {
                    std::string name = corner.name + "/" + short_name(cell) + "/" + arc.name() + "/step_divisor" +
                                       std::to_string(divisors[d]);
                    jobs_list.push_back(arc_deck(contexts[d], deck, name));
                    plans.push_back(deck);
                    divisor_of.push_back(d);
                }
                works.push_back(std::move(work));
            }
        }
    }
    std::vector<DeckResult> results = run_decks(jobs_list, runner);
    for (std::size_t i = 0; i < plans.size(); ++i) store_arc_results(contexts[divisor_of[i]], plans[i], results[i]);

    // largest move from each divisor to the next, over every corner, arc, point and table
    std::vector<double> largest_move(divisors.size() - 1, 0.0);
    std::ostringstream rows;
    std::size_t per_arc = divisors.size();
    for (std::size_t base = 0; base < works.size(); base += per_arc) {
        const ArcWork& first = *works[base];
        const ArcPlan& arc = first.arc;
        for (const auto& [slew, load] : study_points(arc))
                for (const char* table : kTables) {
                    rows << "| " << first.corner->name << " | " << arc.name() << " | " << slew << " | " << load
                         << " | " << table;
                    std::vector<double> values;
                    for (std::size_t d = 0; d < per_arc; ++d)
                        values.push_back(table_entry(works[base + d]->results, arc.side_states.size(), table, slew, load));
                    for (double value : values) rows << " | " << spice_number(value * 1000).substr(0, 8);
                    rows << " |\n";
                    for (std::size_t d = 0; d + 1 < values.size(); ++d)
                        largest_move[d] = std::max(largest_move[d], std::fabs(values[d] / values[d + 1] - 1));
                }
    }
    int chosen = 0;
    for (std::size_t d = 0; d + 1 < divisors.size(); ++d)
        if (largest_move[d] < kSettled) {
            chosen = divisors[d];
            break;
        }

    // report
    fs::create_directories(fs::path(report_path).parent_path());
    std::string temporary = report_path + ".tmp";
    {
        std::ofstream report(temporary);
        report << "# Step study of " << short_name(cell) << "\n\n";
        report << "## 1. Method\n\n";
        report << "Each transient's maximum step is the shorter of the input ramp and the output transition, divided by "
                  "the step divisor. The output transition is the shorter output edge of the point that the deck "
                  "simulated just before at the same load and the next smaller slew, or of the pilot at the smallest "
                  "slew, which runs first and again with a finer step when its own edge is shorter than its ramp. "
                  "The four corners of every table of "
                  << short_name(cell) << " were simulated with the divisors";
        for (int divisor : divisors) report << " " << divisor;
        report << ", with the middle slew at the smallest load as a fifth point, at the corners";
        for (const auto& corner : corners) report << " " << corner;
        report << ". The divisor chosen is the smallest one whose next halving of the step moves no delay or "
                  "transition by 0.2% or more.\n\n";
        report << "## 2. Largest move\n\n";
        report << "The table below gives, for each divisor, the largest relative move of any delay or transition when "
                  "the step is halved.\n\n";
        report << "| Divisor | Halved to | Largest move |\n|---|---|---|\n";
        for (std::size_t d = 0; d + 1 < divisors.size(); ++d) {
            char move[32];
            std::snprintf(move, sizeof move, "%.3f%%", 100 * largest_move[d]);
            report << "| " << divisors[d] << " | " << divisors[d + 1] << " | " << move << " |\n";
        }
        report << "\n";
        if (chosen)
            report << "The divisor chosen is " << chosen << ". library.toml holds it as step_divisor.\n\n";
        else
            report << "No divisor settled within 0.2%.\n\n";
        report << "## 3. Values\n\n";
        report << "The values below are in ps, one column per divisor, made by `keld study step`.\n\n";
        report << "| Corner | Arc | Slew (ns) | Load (pF) | Table";
        for (int divisor : divisors) report << " | " << divisor;
        report << " |\n|---|---|---|---|---";
        for (std::size_t d = 0; d < divisors.size(); ++d) report << "|---";
        report << "|\n" << rows.str();
    }
    fs::rename(temporary, report_path);
    for (std::size_t d = 0; d + 1 < divisors.size(); ++d)
        out << "step divisor " << divisors[d] << " -> " << divisors[d + 1] << ": largest move "
            << 100 * largest_move[d] << "%  limit 0.2%\n";
    if (!chosen) {
        out << "step study: no divisor settled within 0.2%\n";
        return 1;
    }
    out << "step study: divisor " << chosen << " chosen (library.toml has " << config.step_divisor << ")\n";
    return chosen == config.step_divisor ? 0 : 1;
}

}  // namespace keld
