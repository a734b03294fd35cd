// ---------------------------------------------------------------------------
// cell_decks.cpp  Arc and capacitance decks and their results
// ---------------------------------------------------------------------------
#include "sim/cell_decks.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

#include "base/errors.h"
#include "base/files.h"
#include "base/names.h"
#include "base/text.h"
#include "sim/deck_builder.h"
#include "sim/measure.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Text shared by both templates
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
    for (const auto& port : subckt.ports) out += (out.empty() ? "" : " ") + deck_net(port);
    return out;
}

// Decks name their netlist relative to a worker's run folder, so that a copy
// of the project elsewhere hits the same cache entries
std::string netlist_path(const DeckSettings& settings, const std::string& netlist) {
    return fs::relative(fs::absolute(netlist), fs::absolute(settings.run_dir + "/w0")).string();
}

// The kit, the cell and its netlist at the corner, the driven pin and the side inputs
std::map<std::string, std::string> common_values(const DeckSettings& settings, const DeckCell& cell,
                                                 const std::vector<PinState>& states, const std::string& pin,
                                                 const std::string& name) {
    SideText side = side_text(states, "vdd");
    return {
        {"DECK", name},
        {"MODEL_LIB", settings.model_lib},
        {"NETLIST", netlist_path(settings, cell.netlist)},
        {"VDD", spice_number(settings.vdd)},
        {"TEMP", spice_number(cell.temperature_c)},
        {"SIDE_PARAMS", side.params},
        {"SIDE_SOURCES", side.sources},
        {"STATE_VECTORS", side.vectors},
        {"SIDE_ALTER", side.alter},
        {"PIN", pin},
        {"PORTS", ports_text(*cell.subckt)},
        {"CELL", cell.cell},
        {"SLEW_SPAN", spice_number(settings.slew_span)},
    };
}

DeckJob job_of(const DeckSettings& settings, const DeckCell& cell, const std::string& name, std::string text,
               std::size_t planned_lines) {
    DeckJob job;
    job.name = name;
    job.text = std::move(text);
    job.included_files = {cell.netlist};
    if (!settings.kit_version_file.empty()) job.included_files.push_back(settings.kit_version_file);
    job.planned_lines = planned_lines;
    return job;
}

// ---------------------------------------------------------------------------
// Arc measurements
// ---------------------------------------------------------------------------

std::string measure_lines(const DeckSettings& settings, const ArcDeck& deck, bool input_rise) {
    const LibHeader& header = *settings.header;
    double vdd = settings.vdd;
    bool output_rise = (deck.timing_sense == "positive_unate") == input_rise;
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
    out << "    meas tran d_in_" << suffix << " trig v(" << deck.related_pin << ") val=" << spice_number(in_trip)
        << " " << in_edge << "=1 targ v(" << deck.output << ") val=" << spice_number(out_trip) << " " << out_edge
        << "=1\n";
    out << "    meas tran t_in_" << suffix << " trig v(" << deck.output << ") val=" << spice_number(first) << " "
        << out_edge << "=1 targ v(" << deck.output << ") val=" << spice_number(second) << " " << out_edge << "=1";
    return out.str();
}

}  // namespace

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

DeckSettings deck_settings(double vdd, int step_divisor, const LibHeader& header, const KitPaths& kit,
                           const std::string& root, const BuildPaths& build) {
    if (header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall ||
        header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall)
        throw InputError(kit.liberty_tt + ": rise and fall slew thresholds differ");
    DeckSettings settings;
    settings.vdd          = vdd;
    settings.step_divisor = step_divisor;
    settings.header       = &header;
    settings.model_lib    = kit.model_lib;
    settings.arc_template = read_file_bytes(root + "/decks/comb_arc.sp");
    settings.cap_template = read_file_bytes(root + "/decks/pin_cap.sp");
    settings.slew_span    = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    settings.run_dir      = build.run();
    const std::string version_file = kit.pdk_root + "/sky130A/.config/nodeinfo.json";
    settings.kit_version_file = fs::exists(version_file) ? version_file : std::string();
    return settings;
}

// ---------------------------------------------------------------------------
// Arc deck
// ---------------------------------------------------------------------------

DeckJob arc_deck_job(const DeckSettings& settings, const ArcDeck& deck, const std::string& name) {
    std::vector<double> slews, loads, states, pilots;
    for (const auto& point : deck.points) {
        slews.push_back(point.slew_ns * 1e-9);
        loads.push_back(point.load_pf * 1e-12);
        states.push_back(point.state);
        pilots.push_back(point.pilot ? 1 : 0);
    }

    // Pilot window: the largest load is taken to give about the library's
    // default maximum transition
    const Pin* output = deck.cell.kit_cell->find_pin(deck.output);
    double max_load_pf = output && output->max_capacitance > 0 ? output->max_capacitance : deck.largest_load_pf;
    double trans_per_load = settings.header->default_max_transition * 1e-9 / (max_load_pf * 1e-12);

    bool negative = deck.timing_sense == "negative_unate";
    std::map<std::string, std::string> values =
        common_values(settings, deck.cell, deck.side_states, deck.related_pin, name);
    values.insert({
        {"OUT", deck.output},
        {"ARC", deck.arc_name()},
        {"SLEWS", spice_list(slews)},
        {"LOADS", spice_list(loads)},
        {"STATES", spice_list(states)},
        {"PILOTS", spice_list(pilots)},
        {"N_POINTS", std::to_string(deck.points.size())},
        {"DIVISOR", std::to_string(settings.step_divisor)},
        {"TRANS_PER_LOAD", spice_number(trans_per_load)},
        {"MEASURES", measure_lines(settings, deck, true) + "\n" + measure_lines(settings, deck, false)},
        {"EDGE_AFTER_RISE", negative ? "fall" : "rise"},
        {"EDGE_AFTER_FALL", negative ? "rise" : "fall"},
        {"RAIL_AFTER_RISE", spice_number(negative ? 0.0 : settings.vdd)},
        {"RAIL_AFTER_FALL", spice_number(negative ? settings.vdd : 0.0)},
        {"SETTLE_LIMIT", spice_number(settle_share * settings.vdd)},
        {"MAX_RUNS", std::to_string(max_runs_per_point)},
    });
    return job_of(settings, deck.cell, name, fill_template(settings.arc_template, values, "decks/comb_arc.sp"),
                  2 * deck.points.size());
}

std::vector<ArcMeasure> read_arc_deck(const DeckSettings& settings, const ArcDeck& deck, const DeckResult& result) {
    double vdd = settings.vdd;
    std::vector<MeasureLine> lines = parse_measure_lines(result.lines, result.name);
    std::vector<ArcMeasure> measures;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const MeasureLine& line = lines[i];
        std::size_t index = static_cast<std::size_t>(line.number("point"));
        if (index != i / 2 || index >= deck.points.size())
            throw RunError(result.name + ": line " + std::to_string(i + 1) + " is out of order");
        const DeckPoint& point = deck.points[index];
        double slew_ns = line.number("slew_s") * 1e9;
        double load_pf = line.number("load_f") * 1e12;
        if (static_cast<int>(line.number("state")) != point.state ||
            std::fabs(slew_ns - point.slew_ns) > 1e-5 * point.slew_ns ||
            std::fabs(load_pf - point.load_pf) > 1e-5 * point.load_pf)
            throw RunError(result.name + ": line " + std::to_string(i + 1) + " is not the planned point");
        std::string edge = line.fields.at("edge");
        double settle = line.number("settle_v");
        double rail = edge == "rise" ? vdd : 0.0;
        if (std::fabs(settle - rail) > settle_share * vdd)
            throw RunError(result.name + ": point " + std::to_string(index) + " output " + edge + " settled at " +
                           spice_number(settle) + " V, not within " + percent_text(settle_share) +
                           " of VDD of its rail");
        EdgeResult value{line.number("delay_s") * 1e9, line.number("transition_s") * 1e9};
        if (!(value.transition_ns > 0))
            throw RunError(result.name + ": point " + std::to_string(index) + " has a non-positive transition");
        measures.push_back({index, edge == "rise", value});
    }
    return measures;
}

// ---------------------------------------------------------------------------
// Capacitance deck
// ---------------------------------------------------------------------------

double capacitance_from_charge(double charge_c, const std::string& edge, double vdd) {
    if (edge != "rise" && edge != "fall") throw InputError("capacitance edge " + edge + " is neither rise nor fall");
    if (!(vdd > 0) || !std::isfinite(charge_c))
        throw InputError("capacitance needs a finite charge and a positive swing");
    // The source's current is positive into its + node, so a rising input draws negative charge
    return (edge == "rise" ? -charge_c : charge_c) / vdd * 1e12;
}

DeckJob cap_deck_job(const DeckSettings& settings, const CapDeck& deck, const std::string& name) {
    double slew = deck.slew_ns * 1e-9;
    double ramp = slew / settings.slew_span;
    double gap  = 1e-9 + 2 * ramp;
    double step = std::min(ramp, 20e-12) / settings.step_divisor;
    std::string loads;
    for (const auto& pin : deck.cell.kit_cell->pins)
        if (pin.direction == "output")
            loads += (loads.empty() ? "" : "\n") + std::string("CLOAD_") + pin.name + " " + pin.name + " 0 " +
                     spice_number(deck.load_pf * 1e-12);
    std::vector<double> states;
    for (std::size_t i = 0; i < deck.states.size(); ++i) states.push_back(static_cast<double>(i));
    std::map<std::string, std::string> values = common_values(settings, deck.cell, deck.states, deck.pin, name);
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
    return job_of(settings, deck.cell, name, fill_template(settings.cap_template, values, "decks/pin_cap.sp"),
                  2 * states.size());
}

PinCapacitance read_cap_deck(const DeckSettings& settings, const CapDeck& deck, const DeckResult& result) {
    std::vector<MeasureLine> lines = parse_measure_lines(result.lines, result.name);
    PinCapacitance largest;
    for (const auto& line : lines) {
        std::string edge = line.fields.at("edge");
        double cap_pf = capacitance_from_charge(line.number("charge_c"), edge, settings.vdd);
        if (!(cap_pf > 0))
            throw RunError(result.name + ": pin " + deck.pin + " " + edge + " capacitance is not positive");
        double& kept = edge == "rise" ? largest.rise_pf : largest.fall_pf;
        kept = std::max(kept, cap_pf);
    }
    return largest;
}

}  // namespace keld
