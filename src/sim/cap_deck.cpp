// ---------------------------------------------------------------------------
// cap_deck.cpp  Pin capacitance deck kind
// ---------------------------------------------------------------------------
#include "sim/cap_deck.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "base/errors.h"
#include "sim/deck_builder.h"
#include "sim/deck_text.h"
#include "sim/measure.h"

namespace keld {

namespace {

// "pin A, side B=1, slew 0.1 ns, load 0.0005 pF"
std::string cap_label(const DeckPlan& plan, const DeckPoint& point) {
    const PinState empty;
    const PinState& state = point.state >= 0 && static_cast<std::size_t>(point.state) < plan.side_states.size()
                                ? plan.side_states[static_cast<std::size_t>(point.state)]
                                : empty;
    return "pin " + plan.related_pin + ", " + side_label(state) + "slew " + spice_number(point.slew_ns) +
           " ns, load " + spice_number(point.load_pf) + " pF";
}

}  // namespace

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

DeckJob cap_deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name) {
    if (plan.points.empty()) throw RunError("deck " + name + ": plans no state");
    std::vector<std::string> labels;
    for (std::size_t k = 0; k < plan.points.size(); ++k) {
        const DeckPoint& point = plan.points[k];
        labels.push_back(cap_label(plan, point));
        if (point.state != static_cast<int>(k))
            point_fault(name, k, labels.back(), "the capacitance deck runs its states in order, one point each");
        if (point.slew_ns != plan.points.front().slew_ns || point.load_pf != plan.points.front().load_pf)
            point_fault(name, k, labels.back(), "the capacitance deck runs every state at one slew and load");
    }
    const DeckPoint& first = plan.points.front();

    double slew = first.slew_ns * 1e-9;
    double ramp = slew / settings.slew_span;
    double gap  = 1e-9 + 2 * ramp;
    double step = std::min(ramp, 20e-12) / settings.step_divisor;
    // Every other output is loaded; a three-state output measured with its
    // driver off carries no load of its own
    std::string loads;
    for (const auto& pin : plan.cell.kit_cell->pins)
        if (pin.direction == "output" && pin.name != plan.related_pin)
            loads += (loads.empty() ? "" : "\n") + std::string("CLOAD_") + pin.name + " " + pin.name + " 0 " +
                     spice_number(first.load_pf * 1e-12);
    std::vector<double> states;
    for (std::size_t i = 0; i < plan.points.size(); ++i) states.push_back(static_cast<double>(i));
    std::map<std::string, std::string> values =
        common_values(settings, plan.cell, plan.side_states, plan.related_pin, name);
    values.insert({
        {"SLEW",     spice_number(slew)},
        {"GAP",      spice_number(gap)},
        {"LOADS",    loads},
        {"STATES",   spice_list(states)},
        {"N_STATES", std::to_string(states.size())},
        {"STEP",     spice_number(step)},
        {"STOP",     spice_number(1e-10 + 2 * gap)},
        {"MID",      spice_number(1e-10 + gap)},
    });
    check_positive(first.slew_ns, first.load_pf, name, 0, labels.front());
    check_time_points((1e-10 + 2 * gap) / step, name, 0, labels.front(), "its transient");
    const std::string text =
        fill_template(settings.templates.at(DeckKind::pin_capacitance), values, "decks/pin_cap.sp");
    return job_of(settings, plan.cell, name, text, std::move(labels), 2,
                  [plan, name](const DeckSettings& light, const std::vector<std::string>& lines) {
                      read_cap_lines(light, plan, lines, name);
                  });
}

// ---------------------------------------------------------------------------
// Lines
// ---------------------------------------------------------------------------

double capacitance_from_charge(double charge_c, const std::string& edge, double vdd) {
    if (edge != "rise" && edge != "fall") throw InputError("capacitance edge " + edge + " is neither rise nor fall");
    if (!(vdd > 0) || !std::isfinite(charge_c))
        throw InputError("capacitance needs a finite charge and a positive swing");
    // The source's current is positive into its + node, so a rising input draws negative charge
    return (edge == "rise" ? -charge_c : charge_c) / vdd * 1e12;
}

std::vector<DeckMeasure> read_cap_lines(const DeckSettings& settings, const DeckPlan& plan,
                                        const std::vector<std::string>& lines, const std::string& name) {
    const std::vector<MeasureLine> parsed = planned_lines(lines, 2 * plan.points.size(), name);
    std::vector<DeckMeasure> measures;
    for (std::size_t i = 0; i < parsed.size(); ++i) {
        const MeasureLine& line    = parsed[i];
        const std::size_t index    = i / 2;
        const std::string label    = cap_label(plan, plan.points[index]);
        const std::string edge     = line.word("edge");
        const std::string expected = i % 2 == 0 ? "rise" : "fall";
        if (line.number("state") != static_cast<double>(index) || line.word("pin") != plan.related_pin ||
            edge != expected)
            point_fault(name, index, label, "KELD line " + std::to_string(i + 1) + " (pin " + line.word("pin") +
                                                ", state " + line.word("state") + ", edge " + edge +
                                                ") is not the planned state and edge");
        check_readback(line, name, index, label, settings.vdd, plan.side_states[index]);
        double cap_pf = capacitance_from_charge(line.number("charge_c"), edge, settings.vdd);
        if (!(cap_pf > 0))
            point_fault(name, index, label, edge + " capacitance " + spice_number(cap_pf) + " pF is not positive");
        measures.push_back({index, edge == "rise", {}, cap_pf});
    }
    return measures;
}

PinCapacitance largest_capacitance(const std::vector<DeckMeasure>& measures) {
    PinCapacitance largest;
    for (const auto& measure : measures) {
        double& kept = measure.rise ? largest.rise_pf : largest.fall_pf;
        kept = std::max(kept, measure.capacitance_pf);
    }
    return largest;
}

}  // namespace keld
