// ---------------------------------------------------------------------------
// three_state_decks.cpp  Three-state enable and disable deck kinds
// ---------------------------------------------------------------------------
#include "sim/three_state_decks.h"

#include <cmath>
#include <map>
#include <sstream>

#include "base/errors.h"
#include "base/text.h"
#include "sim/comb_deck.h"
#include "sim/deck_builder.h"
#include "sim/deck_text.h"
#include "sim/measure.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Shared values
// ---------------------------------------------------------------------------

// The related pin's edge that switches the output: a rise for a positive
// sense, a fall for a negative one
bool input_rises(const DeckPlan& plan) { return plan.timing_sense == TimingSense::positive_unate; }

int level_of(const DeckPlan& plan, const DeckPoint& point, const std::string& name, std::size_t index,
             const std::string& label) {
    const auto state = static_cast<std::size_t>(point.state);
    if (point.state < 0 || state >= plan.driven_levels.size() || state >= plan.side_states.size())
        point_fault(name, index, label, "the side state has no driven level");
    const int level = plan.driven_levels[state];
    if (level != 0 && level != 1) point_fault(name, index, label, "the driven level is neither 0 nor 1");
    return level;
}

// The arc kinds' shared values, the driven level of each side state and the
// edge's first level
std::map<std::string, std::string> shared_values(const DeckSettings& settings, const DeckPlan& plan,
                                                 const std::string& name, std::vector<std::string>& labels) {
    if (plan.timing_sense == TimingSense::non_unate) throw RunError("deck " + name + ": a non_unate three-state arc");
    std::map<std::string, std::string> values = arc_values(settings, plan, name, labels);
    for (std::size_t k = 0; k < plan.points.size(); ++k) {
        level_of(plan, plan.points[k], name, k, labels[k]);
        if (!plan.points[k].before.empty())
            point_fault(name, k, labels[k], "a three-state point plans no earlier edge");
    }
    std::vector<double> levels;
    for (int level : plan.driven_levels) levels.push_back(level);
    values.insert({
        {"LEVELS",    spice_list(levels)},
        {"EDGE_FROM", input_rises(plan) ? "0" : "1"},
    });
    return values;
}

// One line of either kind, checked for its point, edge and waveform; the
// edge of a side state driving 1 is given
struct ThreeStateLine {
    const MeasureLine& line;
    const DeckPoint& point;
    std::string label;
    int level;
    std::string edge;
};

ThreeStateLine checked_line(const DeckSettings& settings, const DeckPlan& plan, const MeasureLine& line,
                            std::size_t index, const std::string& edge_from_one, const std::string& name) {
    const DeckPoint& point  = plan.points[index];
    const std::string label = point_label(plan, point);
    const int level         = level_of(plan, point, name, index, label);
    const std::string edge  = level == 1 ? edge_from_one : edge_from_one == "rise" ? "fall" : "rise";
    check_planned_point(line, index + 1, index, point, edge, name, label);
    check_readback(line, name, index, label, settings.vdd, plan.side_states[static_cast<std::size_t>(point.state)]);
    check_offset_readback(line, plan, point, name, index, label);
    check_own_load(line, plan, point, edge == "rise", name, index, label);
    check_ramp_readback(line, 2.0 * (ramp_segments + 2), point.slew_ns, settings.slew_span, name, index, label);
    return {line, point, label, level, edge};
}

// Delay from the related pin's threshold to the output's, and for the
// enable kind the 20% to 80% transition
std::string measure_lines(const DeckSettings& settings, const DeckPlan& plan, bool output_rise,
                          const std::string& target, bool transition) {
    const LibHeader& header = *settings.header;
    const double vdd        = settings.vdd;
    const bool in_rise      = input_rises(plan);
    const double in_trip = vdd * (in_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    const std::string in_edge  = in_rise ? "rise" : "fall";
    const std::string out_edge = output_rise ? "rise" : "fall";
    std::ostringstream out;
    out << "        meas tran d_in trig v(" << plan.related_pin << ") val=" << spice_number(in_trip) << " " << in_edge
        << "=1 targ v(" << plan.output << ") val=" << target << " " << out_edge << "=1";
    if (!transition) return out.str();
    const double lower = vdd * (output_rise ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall) / 100;
    const double upper = vdd * (output_rise ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall) / 100;
    out << "\n        meas tran t_in trig v(" << plan.output << ") val=" << spice_number(output_rise ? lower : upper)
        << " " << out_edge << "=1 targ v(" << plan.output << ") val=" << spice_number(output_rise ? upper : lower)
        << " " << out_edge << "=1";
    return out.str();
}

// The output crosses after the input began to move
void check_delay(const DeckSettings& settings, const DeckPlan& plan, const MeasureLine& line, double delay_ns,
                 const DeckPoint& point, const std::string& name, std::size_t index, const std::string& label) {
    const LibHeader& header = *settings.header;
    const double trip = (input_rises(plan) ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    const double earliest_ns = -trip * point.slew_ns / settings.slew_span;
    if (!(delay_ns > earliest_ns))
        point_fault(name, index, label, "output " + line.word("edge") + " delay " + spice_number(delay_ns) +
                                            " ns crosses before the input began to move (" +
                                            spice_number(earliest_ns) + " ns)");
}

}  // namespace

// ---------------------------------------------------------------------------
// Enable deck
// ---------------------------------------------------------------------------

DeckJob enable_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name) {
    std::vector<std::string> labels;
    std::map<std::string, std::string> values = shared_values(settings, plan, name, labels);
    const std::string out_trip_rise = spice_number(settings.vdd * settings.header->output_threshold_pct_rise / 100);
    const std::string out_trip_fall = spice_number(settings.vdd * settings.header->output_threshold_pct_fall / 100);
    values.insert({
        {"TRANS_PER_LOAD", spice_number(transition_per_load(settings, plan))},
        {"MEASURES_RISE",  measure_lines(settings, plan, true, out_trip_rise, true)},
        {"MEASURES_FALL",  measure_lines(settings, plan, false, out_trip_fall, true)},
        {"START_AT",       spice_number(enable_start_at_s)},
        {"SETTLE_TARGET",  spice_number(settle_target * settle_share * settings.vdd)},
        {"RELEASE_FROM",   spice_number(hold_release_from_s)},
        {"RELEASE_TO",     spice_number(hold_release_to_s)},
        {"HOLD_SIEMENS",   spice_number(hold_siemens)},
    });
    const std::string text =
        fill_template(settings.templates.at(DeckKind::three_state_enable), values, "decks/enable_arc.sp");
    return job_of(settings, plan.cell, name, text, std::move(labels), 1,
                  [plan, name](const DeckSettings& light, const std::vector<std::string>& lines) {
                      read_enable_lines(light, plan, lines, name);
                  });
}

std::vector<DeckMeasure> read_enable_lines(const DeckSettings& settings, const DeckPlan& plan,
                                           const std::vector<std::string>& lines, const std::string& name) {
    const double vdd = settings.vdd;
    const std::vector<MeasureLine> parsed = planned_lines(lines, plan.points.size(), name);
    std::vector<DeckMeasure> measures;
    for (std::size_t index = 0; index < parsed.size(); ++index) {
        const auto [line, point, label, level, edge] = checked_line(settings, plan, parsed[index], index, "rise", name);

        // Held at the other rail, released before the edge, settled on the final level
        const double held = (1 - level) * vdd;
        if (std::fabs(line.number("hold_level_v") - held) > 1e-9)
            point_fault(name, index, label, "the hold level read back is " + line.word("hold_level_v") + " V, not " +
                                                spice_number(held) + " V");
        if (std::fabs(line.number("hold_v")) > 1e-9)
            point_fault(name, index, label, "the hold was not released before the edge (its control reads " +
                                                line.word("hold_v") + ")");
        const double start  = line.number("start_v");
        const double settle = line.number("settle_v");
        if (std::fabs(start - held) > settle_share * vdd)
            point_fault(name, index, label, "output " + edge + " started at " + spice_number(start) +
                                                " V, not within " + percent_text(settle_share) +
                                                " of VDD of the other rail (" + spice_number(held) + " V)");
        if (std::fabs(settle - level * vdd) > settle_share * vdd)
            point_fault(name, index, label, "output " + edge + " settled at " + spice_number(settle) +
                                                " V, not within " + percent_text(settle_share) +
                                                " of VDD of its rail (" + spice_number(level * vdd) + " V)");

        EdgeResult value{line.number("delay_s") * 1e9, line.number("transition_s") * 1e9};
        if (!(value.transition_ns > 0))
            point_fault(name, index, label, "output " + edge + " transition " + spice_number(value.transition_ns) +
                                                " ns is not positive");
        check_delay(settings, plan, line, value.delay_ns, point, name, index, label);
        measures.push_back({index, level == 1, value, 0.0});
    }
    return measures;
}

// ---------------------------------------------------------------------------
// Disable deck
// ---------------------------------------------------------------------------

DeckJob disable_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name) {
    std::vector<std::string> labels;
    std::map<std::string, std::string> values = shared_values(settings, plan, name, labels);
    const double move_v = move_share * settings.vdd;
    values.insert({
        {"MEASURES_FROM_HIGH", measure_lines(settings, plan, false, "$&target", false)},
        {"MEASURES_FROM_LOW",  measure_lines(settings, plan, true, "$&target", false)},
        {"START_AT",           spice_number(disable_start_at_s)},
        {"PULL_OHMS",          spice_number(pull_ohms)},
        {"MOVE_V",             spice_number(move_v)},
        {"MOVE_TARGET",        spice_number(1.05 * move_v)},
        {"DECAY_SHARE",        spice_number(decay_share)},
    });
    const std::string text =
        fill_template(settings.templates.at(DeckKind::three_state_disable), values, "decks/disable_arc.sp");
    return job_of(settings, plan.cell, name, text, std::move(labels), 1,
                  [plan, name](const DeckSettings& light, const std::vector<std::string>& lines) {
                      read_disable_lines(light, plan, lines, name);
                  });
}

std::vector<DeckMeasure> read_disable_lines(const DeckSettings& settings, const DeckPlan& plan,
                                            const std::vector<std::string>& lines, const std::string& name) {
    const double vdd    = settings.vdd;
    const double move_v = move_share * vdd;
    const std::vector<MeasureLine> parsed = planned_lines(lines, plan.points.size(), name);
    std::vector<DeckMeasure> measures;
    for (std::size_t index = 0; index < parsed.size(); ++index) {
        const auto [line, point, label, level, edge] = checked_line(settings, plan, parsed[index], index, "fall", name);

        // Pulled to the other rail, driven on its own side, moved past the threshold
        const double pull = (1 - level) * vdd;
        if (std::fabs(line.number("pull_v") - pull) > 1e-9)
            point_fault(name, index, label, "the pull rail read back is " + line.word("pull_v") + " V, not " +
                                                spice_number(pull) + " V");
        const double driven = line.number("driven_v");
        if (level == 1 ? !(driven > vdd / 2 && driven <= vdd) : !(driven < vdd / 2 && driven >= 0))
            point_fault(name, index, label, "the driven level " + spice_number(driven) + " V is not on the " +
                                                (level == 1 ? "high" : "low") + " side of VDD/2");
        const double target = level == 1 ? driven - move_v : driven + move_v;
        if (std::fabs(line.number("target_v") - target) > 1e-5 * vdd)
            point_fault(name, index, label, "the threshold " + line.word("target_v") + " V is not the printed " +
                                                "driven level " + line.word("driven_v") + " V moved by " +
                                                spice_number(move_v) + " V");
        if (!(std::fabs(line.number("end_v") - driven) > move_v))
            point_fault(name, index, label, "the output ended at " + line.word("end_v") + " V, not " +
                                                spice_number(move_v) + " V away from its driven level");

        EdgeResult value{line.number("delay_s") * 1e9, 0.0};
        check_delay(settings, plan, line, value.delay_ns, point, name, index, label);
        measures.push_back({index, level == 0, value, 0.0});
    }
    return measures;
}

}  // namespace keld
