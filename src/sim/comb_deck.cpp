// ---------------------------------------------------------------------------
// comb_deck.cpp  Combinational arc deck kind
// ---------------------------------------------------------------------------
#include "sim/comb_deck.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "base/errors.h"
#include "base/text.h"
#include "sim/deck_builder.h"
#include "sim/deck_text.h"
#include "sim/measure.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Measurements
// ---------------------------------------------------------------------------

std::string measure_lines(const DeckSettings& settings, const DeckPlan& plan, bool input_rise) {
    const LibHeader& header = *settings.header;
    double vdd = settings.vdd;
    bool output_rise = output_rises(plan.timing_sense, input_rise);
    std::string in_edge  = input_rise ? "rise" : "fall";
    std::string out_edge = output_rise ? "rise" : "fall";
    double in_trip  = vdd * (input_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    double out_trip = vdd * (output_rise ? header.output_threshold_pct_rise : header.output_threshold_pct_fall) / 100;
    double lower = vdd * (output_rise ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall) / 100;
    double upper = vdd * (output_rise ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall) / 100;
    double first  = output_rise ? lower : upper;
    double second = output_rise ? upper : lower;
    std::ostringstream out;
    out << "          meas tran d_in trig v(" << plan.related_pin << ") val=" << spice_number(in_trip)
        << " " << in_edge << "=1 targ v(" << plan.output << ") val=" << spice_number(out_trip) << " " << out_edge
        << "=1\n";
    out << "          meas tran t_in trig v(" << plan.output << ") val=" << spice_number(first) << " "
        << out_edge << "=1 targ v(" << plan.output << ") val=" << spice_number(second) << " " << out_edge << "=1";
    return out.str();
}

// Side inputs of the arc deck are PWL sources, flat at their state's level,
// or one ramp into it when the point plans that side input's edge first
struct SideText {
    std::string sources, alter, read;
};

SideText side_text(const DeckPlan& plan, const std::string& vdd) {
    SideText text;
    if (plan.side_states.empty() || plan.side_states.front().empty()) {
        text.sources = "* no side inputs";
        text.alter   = "  * no side inputs";
        return text;
    }
    int index = 1;    // p_before code of the side input before the first
    for (const auto& [pin, value] : plan.side_states.front()) {
        (void)value;
        const std::string source = "vside_" + lower(pin);
        const std::string level  = "v_" + pin;
        text.sources += (text.sources.empty() ? "" : "\n") + std::string("VSIDE_") + pin + " " + pin + " 0 PWL(0 0)";
        std::string& alter = text.alter;
        alter += (alter.empty() ? "" : "\n") + std::string("  let ") + level + " = s_" + pin + "[st]*" + vdd + "\n";
        alter += "  if before = " + std::to_string(++index) + "\n";
        alter += "    let pws    = vector(6)\n";
        alter += "    let pws[1] = " + vdd + " - " + level + "\n";
        alter += "    let pws[2] = " + spice_number(preroll_s) + "\n";
        alter += "    let pws[3] = " + vdd + " - " + level + "\n";
        alter += "    let pws[4] = " + spice_number(preroll_s) + " + ramp\n";
        alter += "    let pws[5] = " + level + "\n";
        alter += "  else\n";
        alter += "    let pws    = vector(2)\n";
        alter += "    let pws[1] = " + level + "\n";
        alter += "  end\n";
        alter += "  alter @" + source + "[pwl] = pws\n";
        alter += "  let pws_read = @" + source + "[pwl]\n";
        alter += "  let side_from_" + pin + " = pws_read[1]\n";
        alter += "  let side_read_" + pin + " = pws_read[length(pws_read) - 1]";
        text.read += " side_" + pin + "=$&side_read_" + pin + " side_from_" + pin + "=$&side_from_" + pin;
    }
    return text;
}

// The earlier edge of each point as the deck's p_before codes it: 0 none,
// 1 the related pin, j + 1 the j-th side input in the state's pin order
double before_code(const DeckPlan& plan, const DeckPoint& point, const std::string& name, std::size_t index,
                   const std::string& label) {
    if (point.before.empty()) return 0;
    if (point.before == plan.related_pin) return 1;
    int code = 1;
    if (!plan.side_states.empty())
        for (const auto& [pin, value] : plan.side_states.front()) {
            (void)value;
            ++code;
            if (pin == point.before) return code;
        }
    point_fault(name, index, label, "the earlier edge of " + point.before + " is on no input of the arc");
}

}  // namespace

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

std::map<std::string, std::string> arc_values(const DeckSettings& settings, const DeckPlan& plan,
                                              const std::string& name, std::vector<std::string>& labels) {
    std::vector<double> slews, loads, states, pilots;
    for (std::size_t k = 0; k < plan.points.size(); ++k) {
        const DeckPoint& point = plan.points[k];
        labels.push_back(point_label(plan, point));
        check_positive(point.slew_ns, point.load_pf, name, k, labels.back());
        slews.push_back(point.slew_ns * 1e-9);
        loads.push_back(point.load_pf * 1e-12);
        states.push_back(point.state);
        pilots.push_back(point.pilot ? 1 : 0);
    }
    std::map<std::string, std::string> values =
        common_values(settings, plan.cell, plan.side_states, plan.related_pin, name);
    values.insert({
        {"OUT",             plan.output},
        {"ARC",             plan.arc_name()},
        {"SLEWS",           spice_list(slews)},
        {"LOADS",           spice_list(loads)},
        {"STATES",          spice_list(states)},
        {"PILOTS",          spice_list(pilots)},
        {"N_POINTS",        std::to_string(plan.points.size())},
        {"DIVISOR",         std::to_string(settings.step_divisor)},
        {"PREROLL",         spice_number(preroll_s)},
        {"MAX_RUNS",        std::to_string(max_runs_per_point)},
        {"MAX_TIME_POINTS", spice_number(max_time_points)},
        {"OPTIONS",         options_text(settings)},
        {"RAMP_SEGMENTS",   std::to_string(ramp_segments)},
        {"WINDOW_BASE",     spice_number(window_base_s)},
        {"WINDOW_EDGES",    std::to_string(window_edges)},
        {"STEP_FROM_RAMP",  settings.step_from_ramp ? "1" : "0"},
    });
    for (const auto& [key, text] : offset_values(plan, name)) values.insert({key, text});
    for (const auto& [key, text] : own_load_values(plan, name)) values.insert({key, text});
    return values;
}

DeckJob comb_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name) {
    std::vector<std::string> labels;
    std::map<std::string, std::string> values = arc_values(settings, plan, name, labels);
    std::vector<double> before;
    for (std::size_t k = 0; k < plan.points.size(); ++k)
        before.push_back(before_code(plan, plan.points[k], name, k, labels[k]));

    const SideText side = side_text(plan, spice_number(settings.vdd));
    const bool negative = plan.timing_sense == TimingSense::negative_unate;
    values.insert({
        {"TRANS_PER_LOAD",  spice_number(transition_per_load(settings, plan))},
        {"MEASURES_RISE",   measure_lines(settings, plan, true)},
        {"MEASURES_FALL",   measure_lines(settings, plan, false)},
        {"START_AT",        spice_number(start_at_s)},
        {"EDGE_AFTER_RISE", negative ? "fall" : "rise"},
        {"EDGE_AFTER_FALL", negative ? "rise" : "fall"},
        {"RAIL_AFTER_RISE", spice_number(negative ? 0.0 : settings.vdd)},
        {"RAIL_AFTER_FALL", spice_number(negative ? settings.vdd : 0.0)},
        {"SETTLE_TARGET",   spice_number(settle_target * settle_share * settings.vdd)},
        {"BEFORE",          spice_list(before)},
        {"BEFORE_SETTLE",   spice_number(before_settle_s)},
    });
    values["SIDE_SOURCES"] = side.sources;
    values["SIDE_ALTER"]   = side.alter;
    values["SIDE_READ"]    = side.read;
    const std::string text =
        fill_template(settings.templates.at(DeckKind::combinational), values, "decks/comb_arc.sp");
    return job_of(settings, plan.cell, name, text, std::move(labels), 2,
                  [plan, name](const DeckSettings& light, const std::vector<std::string>& lines) {
                      read_comb_lines(light, plan, lines, name);
                  });
}

// ---------------------------------------------------------------------------
// Lines
// ---------------------------------------------------------------------------

std::vector<DeckMeasure> read_comb_lines(const DeckSettings& settings, const DeckPlan& plan,
                                         const std::vector<std::string>& lines, const std::string& name) {
    const double vdd = settings.vdd;
    const LibHeader& header = *settings.header;
    const std::vector<MeasureLine> parsed = planned_lines(lines, 2 * plan.points.size(), name);
    std::vector<DeckMeasure> measures;
    for (std::size_t i = 0; i < parsed.size(); ++i) {
        const MeasureLine& line = parsed[i];
        const std::size_t index = i / 2;
        const DeckPoint& point  = plan.points[index];
        const std::string label = point_label(plan, point);
        const bool input_rise   = i % 2 == 0;

        // The planned point, in order
        check_planned_point(line, i + 1, index, point, output_rises(plan.timing_sense, input_rise) ? "rise" : "fall",
                            name, label);

        // The earlier edge, waveform, load and side sources as planned
        const double code = before_code(plan, point, name, index, label);
        if (line.number("before") != code)
            point_fault(name, index, label, "KELD line " + std::to_string(i + 1) + " ran earlier edge " +
                                                line.word("before") + ", not " + spice_number(code));
        const PinState& state = plan.side_states[static_cast<std::size_t>(point.state)];
        check_readback(line, name, index, label, vdd, state);
        check_offset_readback(line, plan, point, name, index, label);
        check_own_load(line, plan, point, output_rises(plan.timing_sense, input_rise), name, index, label);
        for (const auto& [pin, value] : state) {
            const double from = pin == point.before ? (1 - value) * vdd : value * vdd;
            if (std::fabs(line.number("side_from_" + pin) - from) > 1e-9)
                point_fault(name, index, label, "side source " + pin + " starts at " +
                                                    line.word("side_from_" + pin) + " V, not " + spice_number(from) +
                                                    " V");
        }
        const int pwl_values = 2 * (ramp_segments + 2) + (code == 1 ? 2 * (ramp_segments + 1) : 0);
        check_ramp_readback(line, pwl_values, point.slew_ns, settings.slew_span, name, index, label);

        // Started on one rail, settled on the other
        const std::string edge = line.word("edge");
        const bool rise        = edge == "rise";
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
        const double trip = (input_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
        const double earliest_ns = -trip * point.slew_ns / settings.slew_span;
        if (!(value.delay_ns > earliest_ns))
            point_fault(name, index, label, "output " + edge + " delay " + spice_number(value.delay_ns) +
                                                " ns crosses before the input began to move (" +
                                                spice_number(earliest_ns) + " ns)");
        measures.push_back({index, rise, value, 0.0});
    }
    return measures;
}

}  // namespace keld
