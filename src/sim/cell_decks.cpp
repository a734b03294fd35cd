// ---------------------------------------------------------------------------
// cell_decks.cpp  Arc and capacitance decks and their results
// ---------------------------------------------------------------------------
#include "sim/cell_decks.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <sstream>

#include "base/errors.h"
#include "base/files.h"
#include "base/names.h"
#include "base/text.h"
#include "sim/deck_builder.h"
#include "sim/measure.h"
#include "stress/logic_function.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Text shared by both templates
// ---------------------------------------------------------------------------

struct SideText {
    std::string sources, vectors, alter, read;
};

// Side inputs are DC sources that each state sets with alter and reads back
SideText side_text(const std::vector<PinState>& states, const std::string& vdd) {
    SideText text;
    if (states.empty() || states.front().empty()) {
        text.sources = "* no side inputs";
        text.vectors = "* no side inputs";
        text.alter   = "  * no side inputs";
        return text;
    }
    for (const auto& [pin, value] : states.front()) {
        (void)value;
        const std::string source = "vside_" + lower(pin);
        text.sources += (text.sources.empty() ? "" : "\n") + std::string("VSIDE_") + pin + " " + pin + " 0 DC 0";
        std::string list;
        for (const auto& state : states) list += (list.empty() ? "" : " ") + std::to_string(state.at(pin));
        text.vectors += (text.vectors.empty() ? "" : "\n") + std::string("compose s_") + pin + " values " + list + " 0";
        text.alter += (text.alter.empty() ? "" : "\n") + std::string("  let v_") + pin + " = s_" + pin + "[st]*" + vdd +
                      "\n  alter @" + source + "[dc] = v_" + pin + "\n  let side_read_" + pin + " = @" + source +
                      "[dc]";
        text.read += " side_" + pin + "=$&side_read_" + pin;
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
    SideText side = side_text(states, spice_number(settings.vdd));
    return {
        {"DECK", name},
        {"MODEL_LIB", settings.model_lib},
        {"NETLIST", netlist_path(settings, cell.netlist)},
        {"VDD", spice_number(settings.vdd)},
        {"TEMP", spice_number(cell.temperature_c)},
        {"SIDE_SOURCES", side.sources},
        {"STATE_VECTORS", side.vectors},
        {"SIDE_ALTER", side.alter},
        {"SIDE_READ", side.read},
        {"PIN", pin},
        {"PORTS", ports_text(*cell.subckt)},
        {"CELL", cell.cell},
        {"SLEW_SPAN", spice_number(settings.slew_span)},
    };
}

// The study's reference tightens the relative tolerance; characterisation keeps ngspice's
std::string options_text(const DeckSettings& settings) {
    return settings.reltol > 0 ? ".option reltol=" + spice_number(settings.reltol) : "* ngspice's default tolerances";
}

using ValueCheck = std::function<void(const DeckSettings& settings, const std::vector<std::string>& lines)>;

// The value check keeps the settings without the template texts
DeckJob job_of(const DeckSettings& settings, const DeckCell& cell, const std::string& name, std::string text,
               std::vector<std::string> point_labels, ValueCheck check) {
    DeckJob job;
    job.name = name;
    job.text = std::move(text);
    job.included_files = {cell.netlist};
    if (!settings.kit_version_file.empty()) job.included_files.push_back(settings.kit_version_file);
    job.planned_lines   = 2 * point_labels.size();
    job.point_labels    = std::move(point_labels);
    job.lines_per_point = 2;

    DeckSettings light = settings;
    light.arc_template.clear();
    light.cap_template.clear();
    job.check_values = [light, check = std::move(check)](const std::vector<std::string>& lines) { check(light, lines); };
    return job;
}

[[noreturn]] void point_fault(const std::string& name, std::size_t index, const std::string& label,
                              const std::string& cause) {
    throw RunError("deck " + name + ", point " + std::to_string(index) + " (" + label + "): " + cause);
}

std::string side_text_of(const PinState& state) { return state.empty() ? "" : "side " + format_state(state) + ", "; }

// "pin A, side B=1, slew 0.1 ns, load 0.0005 pF"
std::string cap_label(const CapDeck& deck, const PinState& state) {
    return "pin " + deck.pin + ", " + side_text_of(state) + "slew " + spice_number(deck.slew_ns) + " ns, load " +
           spice_number(deck.load_pf) + " pF";
}

// A slew or load that is not a positive number never reaches a deck
void check_positive(double slew_ns, double load_pf, const std::string& name, std::size_t index,
                    const std::string& label) {
    if (!(slew_ns > 0 && std::isfinite(slew_ns))) point_fault(name, index, label, "the slew is not positive");
    if (!(load_pf > 0 && std::isfinite(load_pf))) point_fault(name, index, label, "the load is not positive");
}

// A transient's planned time points must be a positive count within the limit
void check_time_points(double planned, const std::string& name, std::size_t index, const std::string& label,
                       const std::string& what) {
    if (planned > 0 && planned <= max_time_points) return;
    const std::string count = std::isfinite(planned) ? spice_number(planned) : std::string("unbounded");
    point_fault(name, index, label,
                what + " plans " + count + " time points (window over step), outside 1 to the limit of " +
                    spice_number(max_time_points));
}

// The ramp is read back exactly and printed with six digits
constexpr double ramp_tolerance = 1e-5;

// Every side source read back at its state's level, and the high level at VDD
void check_readback(const MeasureLine& line, const std::string& name, std::size_t index, const std::string& label,
                    double vdd, const PinState& state) {
    if (line.fields.count("high_v") && std::fabs(line.number("high_v") - vdd) > 1e-9)
        point_fault(name, index, label, "the input waveform read back reaches " + line.word("high_v") + " V, not " +
                                            spice_number(vdd) + " V");
    for (const auto& [pin, value] : state) {
        const double level = line.number("side_" + pin);
        if (std::fabs(level - value * vdd) > 1e-9)
            point_fault(name, index, label, "side source " + pin + " read back at " + line.word("side_" + pin) +
                                                " V, not " + spice_number(value * vdd) + " V");
    }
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
    out << "      meas tran d_in_" << suffix << " trig v(" << deck.related_pin << ") val=" << spice_number(in_trip)
        << " " << in_edge << "=1 targ v(" << deck.output << ") val=" << spice_number(out_trip) << " " << out_edge
        << "=1\n";
    out << "      meas tran t_in_" << suffix << " trig v(" << deck.output << ") val=" << spice_number(first) << " "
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
    if (!(header.default_max_transition > 0))
        throw InputError(kit.liberty_tt + ": default_max_transition is missing or not positive; the arc decks set "
                                          "their first window from it");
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
        {"MEASURES_RISE", measure_lines(settings, deck, true)},
        {"MEASURES_FALL", measure_lines(settings, deck, false)},
        {"PREROLL", spice_number(preroll_s)},
        {"START_AT", spice_number(start_at_s)},
        {"EDGE_AFTER_RISE", negative ? "fall" : "rise"},
        {"EDGE_AFTER_FALL", negative ? "rise" : "fall"},
        {"RAIL_AFTER_RISE", spice_number(negative ? 0.0 : settings.vdd)},
        {"RAIL_AFTER_FALL", spice_number(negative ? settings.vdd : 0.0)},
        {"SETTLE_TARGET", spice_number(settle_target * settle_share * settings.vdd)},
        {"MAX_RUNS", std::to_string(max_runs_per_point)},
        {"MAX_TIME_POINTS", spice_number(max_time_points)},
        {"OPTIONS", options_text(settings)},
        {"RAMP_SEGMENTS", std::to_string(ramp_segments)},
        {"WINDOW_BASE", spice_number(window_base_s)},
        {"WINDOW_EDGES", std::to_string(window_edges)},
        {"STEP_FROM_RAMP", settings.step_from_ramp ? "1" : "0"},
    });

    std::vector<std::string> labels;
    for (std::size_t k = 0; k < deck.points.size(); ++k) {
        const DeckPoint& point = deck.points[k];
        labels.push_back(point_label(deck, point));
        check_positive(point.slew_ns, point.load_pf, name, k, labels.back());
        if (!point.pilot) continue;
        check_time_points(pilot_time_points(settings, deck, point), name, k, labels.back(), "its first transient");
    }
    return job_of(settings, deck.cell, name, fill_template(settings.arc_template, values, "decks/comb_arc.sp"),
                  std::move(labels), [deck, name](const DeckSettings& light, const std::vector<std::string>& lines) {
                      read_arc_lines(light, deck, lines, name);
                  });
}

double pilot_time_points(const DeckSettings& settings, const ArcDeck& deck, const DeckPoint& point) {
    const Pin* output = deck.cell.kit_cell->find_pin(deck.output);
    double max_load_pf = output && output->max_capacitance > 0 ? output->max_capacitance : deck.largest_load_pf;
    double trans_per_load = settings.header->default_max_transition * 1e-9 / (max_load_pf * 1e-12);
    double ramp       = point.slew_ns * 1e-9 / settings.slew_span;
    double edge_guess = 5e-12 + trans_per_load * point.load_pf * 1e-12;
    double gap        = window_base_s + ramp + window_edges * edge_guess;
    double step_edge  = settings.step_from_ramp ? std::min(ramp, edge_guess) : edge_guess;
    return (preroll_s + gap) / (step_edge / settings.step_divisor);
}

std::string point_label(const ArcDeck& deck, const DeckPoint& point) {
    const PinState empty;
    const PinState& side = point.state >= 0 && static_cast<std::size_t>(point.state) < deck.side_states.size()
                               ? deck.side_states[static_cast<std::size_t>(point.state)]
                               : empty;
    return side_text_of(side) + "slew " + spice_number(point.slew_ns) + " ns, load " + spice_number(point.load_pf) +
           " pF";
}

std::vector<ArcMeasure> read_arc_deck(const DeckSettings& settings, const ArcDeck& deck, const DeckResult& result) {
    return read_arc_lines(settings, deck, result.lines, result.name);
}

std::vector<ArcMeasure> read_arc_lines(const DeckSettings& settings, const ArcDeck& deck,
                                       const std::vector<std::string>& lines, const std::string& name) {
    const double vdd = settings.vdd;
    const LibHeader& header = *settings.header;
    if (lines.size() != 2 * deck.points.size())
        throw RunError("deck " + name + ": " + std::to_string(lines.size()) + " KELD lines, " +
                       std::to_string(2 * deck.points.size()) + " planned");
    std::vector<MeasureLine> parsed = parse_measure_lines(lines, name);
    std::vector<ArcMeasure> measures;
    for (std::size_t i = 0; i < parsed.size(); ++i) {
        const MeasureLine& line = parsed[i];
        const std::size_t index = i / 2;
        const DeckPoint& point  = deck.points[index];
        const std::string label = point_label(deck, point);

        // The planned point, in order
        double number   = line.number("point");
        double slew_ns  = line.number("slew_s") * 1e9;
        double load_pf  = line.number("load_f") * 1e12;
        if (number != static_cast<double>(index))
            point_fault(name, index, label, "KELD line " + std::to_string(i + 1) + " is for point " +
                                                line.word("point"));
        if (line.number("state") != point.state || std::fabs(slew_ns - point.slew_ns) > 1e-5 * point.slew_ns ||
            std::fabs(load_pf - point.load_pf) > 1e-5 * point.load_pf)
            point_fault(name, index, label, "KELD line " + std::to_string(i + 1) + " (state " + line.word("state") +
                                                ", slew " + spice_number(slew_ns) + " ns, load " +
                                                spice_number(load_pf) + " pF) is not the planned point");
        const std::string edge = line.word("edge");
        const std::string expected = (i % 2 == 0) == (deck.timing_sense == "positive_unate") ? "rise" : "fall";
        if (edge != expected)
            point_fault(name, index, label, "KELD line " + std::to_string(i + 1) + " holds output edge " + edge +
                                                ", not " + expected);

        // The waveform, load and side sources as planned
        const double ramp_s = point.slew_ns * 1e-9 / settings.slew_span;
        check_readback(line, name, index, label, vdd, deck.side_states[static_cast<std::size_t>(point.state)]);
        if (line.number("pwl_values") != 2.0 * (ramp_segments + 2))
            point_fault(name, index, label, "the input waveform read back holds " + line.word("pwl_values") +
                                                " values, not " + std::to_string(2 * (ramp_segments + 2)));
        if (!(std::fabs(line.number("ramp_s") - ramp_s) <= ramp_tolerance * ramp_s))
            point_fault(name, index, label, "the input ramp read back is " + line.word("ramp_s") + " s, not " +
                                                spice_number(ramp_s) + " s");

        // Started on one rail, settled on the other
        const bool rise    = edge == "rise";
        const double start  = line.number("start_v");
        const double settle = line.number("settle_v");
        const double rail   = rise ? vdd : 0.0;
        const double before = rise ? 0.0 : vdd;
        if (std::fabs(start - before) > settle_share * vdd)
            point_fault(name, index, label, "output " + edge + " started at " + spice_number(start) +
                                                " V, not within " + percent_text(settle_share) +
                                                " of VDD of the other rail (" + spice_number(before) + " V)");
        if (std::fabs(settle - rail) > settle_share * vdd)
            point_fault(name, index, label, "output " + edge + " settled at " + spice_number(settle) +
                                                " V, not within " + percent_text(settle_share) +
                                                " of VDD of its rail (" + spice_number(rail) + " V)");

        // Positive transition, crossing after the input began to move
        EdgeResult value{line.number("delay_s") * 1e9, line.number("transition_s") * 1e9};
        if (!(value.transition_ns > 0))
            point_fault(name, index, label, "output " + edge + " transition " + spice_number(value.transition_ns) +
                                                " ns is not positive");
        const bool input_rise = i % 2 == 0;
        const double trip = (input_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
        const double earliest_ns = -trip * point.slew_ns / settings.slew_span;
        if (!(value.delay_ns > earliest_ns))
            point_fault(name, index, label, "output " + edge + " delay " + spice_number(value.delay_ns) +
                                                " ns crosses before the input began to move (" +
                                                spice_number(earliest_ns) + " ns)");
        measures.push_back({index, rise, value});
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
    std::vector<std::string> labels;
    for (const auto& state : deck.states) labels.push_back(cap_label(deck, state));
    check_positive(deck.slew_ns, deck.load_pf, name, 0, labels.front());
    check_time_points((1e-10 + 2 * gap) / step, name, 0, labels.front(), "its transient");
    return job_of(settings, deck.cell, name, fill_template(settings.cap_template, values, "decks/pin_cap.sp"),
                  std::move(labels), [deck, name](const DeckSettings& light, const std::vector<std::string>& lines) {
                      read_cap_lines(light, deck, lines, name);
                  });
}

PinCapacitance read_cap_deck(const DeckSettings& settings, const CapDeck& deck, const DeckResult& result) {
    return read_cap_lines(settings, deck, result.lines, result.name);
}

PinCapacitance read_cap_lines(const DeckSettings& settings, const CapDeck& deck,
                              const std::vector<std::string>& lines, const std::string& name) {
    if (lines.size() != 2 * deck.states.size())
        throw RunError("deck " + name + ": " + std::to_string(lines.size()) + " KELD lines, " +
                       std::to_string(2 * deck.states.size()) + " planned");
    std::vector<MeasureLine> parsed = parse_measure_lines(lines, name);
    PinCapacitance largest;
    for (std::size_t i = 0; i < parsed.size(); ++i) {
        const MeasureLine& line = parsed[i];
        const std::size_t index = i / 2;
        const std::string label = cap_label(deck, deck.states[index]);
        const std::string edge  = line.word("edge");
        const std::string expected = i % 2 == 0 ? "rise" : "fall";
        if (line.number("state") != static_cast<double>(index) || line.word("pin") != deck.pin || edge != expected)
            point_fault(name, index, label, "KELD line " + std::to_string(i + 1) + " (pin " + line.word("pin") +
                                                ", state " + line.word("state") + ", edge " + edge +
                                                ") is not the planned state and edge");
        check_readback(line, name, index, label, settings.vdd, deck.states[index]);
        double cap_pf = capacitance_from_charge(line.number("charge_c"), edge, settings.vdd);
        if (!(cap_pf > 0))
            point_fault(name, index, label, edge + " capacitance " + spice_number(cap_pf) + " pF is not positive");
        double& kept = edge == "rise" ? largest.rise_pf : largest.fall_pf;
        kept = std::max(kept, cap_pf);
    }
    return largest;
}

}  // namespace keld
