// ---------------------------------------------------------------------------
// derate_decks.cpp  Stress labels and direct decks of the derate check
// ---------------------------------------------------------------------------
#include "check/derate_check.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>

#include <toml++/toml.hpp>

#include "base/errors.h"
#include "base/names.h"
#include "base/text.h"
#include "base/toml_input.h"
#include "char/arcs.h"
#include "sim/deck_builder.h"
#include "sim/measure.h"

namespace keld {

namespace {

// Edge timing of every point: the hold opens between 5 and 10 ps, and the
// input ramp starts at 20 ps
constexpr double preroll_s      = 20e-12;
constexpr double release_from_s = 5e-12;
constexpr double release_to_s   = 10e-12;

// Window after the ramp, doubled at most max_runs - 1 times
constexpr double window_s = 1e-9;
constexpr int max_runs    = 4;

// The output must start and end within this share of VDD of its rails; the
// deck aims at half of it
constexpr double rail_share   = 1e-3;
constexpr double settle_share = 0.5e-3;

// Read-back values print with six digits
constexpr double readback_tolerance = 1e-5;

std::string point_label(const DeratePoint& point) {
    return point.arc() + " " + liberty_name(point.timing_type) + " " + point.edge() + " side " +
           (point.side.empty() ? std::string("-") : format_state(point.side));
}

std::size_t index_of(const std::vector<std::string>& names, const std::string& name, const std::string& what) {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return i;
    throw InputError(what + ": " + name + " is not listed");
}

}  // namespace

// ---------------------------------------------------------------------------
// Stress labels
// ---------------------------------------------------------------------------

GateLabels read_gate_labels(const std::string& path) {
    if (!std::filesystem::is_regular_file(path)) throw InputError(path + ": no label file");
    const toml::table root = read_toml_file(path);
    reject_unknown_keys(path, root, {"cell", "gate"}, "");

    GateLabels labels;
    labels.path = path;
    const auto cell = root["cell"].value<std::string>();
    if (!cell || cell->empty()) throw InputError(path + ": no cell name");
    labels.cell = *cell;

    const toml::table* gates = root["gate"].as_table();
    if (!gates || gates->empty()) throw InputError(path + ": no [gate] table");
    for (const auto& [instance, value] : *gates) {
        const std::string name(instance.str());
        const auto text = value.value<std::string>();
        if (!value.is_string() || !text || trim(*text).empty())
            throw InputError(toml_place(path, value) + ": gate." + name + " is not a function");
        try {
            LogicFunction{*text};
        } catch (const InputError& error) {
            throw InputError(toml_place(path, value) + ": gate." + name + ": " + error.what());
        }
        labels.gates[name] = *text;
    }
    return labels;
}

void check_gate_labels(const GateLabels& labels, const Subckt& netlist, const std::vector<std::string>& inputs) {
    const std::string& path = labels.path;
    if (lower(labels.cell) != lower(netlist.name))
        throw InputError(path + ": labels of " + labels.cell + ", not of " + netlist.name);

    // every label on a PMOS, every PMOS labelled
    std::map<std::string, const Device*> devices;
    for (const auto& device : netlist.devices) devices[device.name] = &device;
    for (const auto& [instance, function] : labels.gates) {
        (void)function;
        const auto found = devices.find(instance);
        if (found == devices.end())
            throw InputError(path + ": " + instance + " is no device of " + netlist.name);
        if (!found->second->is_pfet())
            throw InputError(path + ": " + instance + " is not a PMOS of " + netlist.name + " (model " +
                             found->second->model + ")");
    }
    for (const auto& device : netlist.devices)
        if (device.is_pfet() && !labels.gates.count(device.name))
            throw InputError(path + ": PMOS " + device.name + " of " + netlist.name + " has no label");

    // A gate on an input pin is that pin, and one gate net has one function
    const std::vector<PinState> states = enumerate_states(inputs);
    std::map<std::string, std::string> first_on_net;
    for (const auto& device : netlist.devices) {
        if (!device.is_pfet()) continue;
        const LogicFunction function(labels.gates.at(device.name));
        for (const auto& pin : function.pins())
            if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
                throw InputError(path + ": " + device.name + " is labelled \"" + function.text() + "\", and " + pin +
                                 " is not an input of " + netlist.name);

        const bool on_input = std::find(inputs.begin(), inputs.end(), device.gate) != inputs.end();
        const auto first = first_on_net.emplace(device.gate, device.name).first->second;
        const LogicFunction reference(labels.gates.at(first));
        for (const auto& state : states) {
            if (on_input && function.evaluate(state) != state.at(device.gate))
                throw InputError(path + ": " + device.name + " has its gate on input " + device.gate +
                                 " but is labelled \"" + function.text() + "\"");
            if (function.evaluate(state) != reference.evaluate(state))
                throw InputError(path + ": " + device.name + " and " + first + " share gate net " + device.gate +
                                 " but are labelled \"" + function.text() + "\" and \"" + reference.text() + "\"");
        }
    }
}

std::map<std::string, double> labelled_alpha(const GateLabels& labels, const std::vector<std::string>& inputs,
                                             const std::map<std::string, double>& data_probability) {
    for (const auto& pin : inputs) {
        const auto found = data_probability.find(pin);
        if (found == data_probability.end()) throw InputError(labels.path + ": no data probability for " + pin);
        if (!(found->second >= 0.0 && found->second <= 1.0))
            throw InputError(labels.path + ": data probability of " + pin + " is outside 0 to 1: " +
                             formatted("%.10g", found->second));
    }

    // probability of every input state
    const std::vector<PinState> states = enumerate_states(inputs);
    std::vector<double> weights;
    for (const auto& state : states) {
        double weight = 1.0;
        for (const auto& [pin, level] : state) {
            const double one = data_probability.at(pin);
            weight *= level ? one : 1.0 - one;
        }
        weights.push_back(weight);
    }

    // A PMOS is stressed while its gate is 0
    std::map<std::string, double> alpha;
    for (const auto& [instance, text] : labels.gates) {
        const LogicFunction function(text);
        double sum = 0.0;
        for (std::size_t s = 0; s < states.size(); ++s)
            if (function.evaluate(states[s]) == 0) sum += weights[s];
        alpha[instance] = sum;
    }
    return alpha;
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

namespace {

double reference_capacitor_pf(double net_pf, const std::map<std::string, PinCapacitance>& own_by_output,
                              const DeratePoint& point, const std::string& where) {
    const auto own = own_by_output.find(point.output);
    if (own == own_by_output.end()) return net_pf;
    const double capacitor = net_pf - (point.output_rises ? own->second.rise_pf : own->second.fall_pf);
    if (!(capacitor > 0))
        throw InputError(where + ": the reference load is not larger than the output's own " + point.edge() +
                         " capacitance");
    return capacitor;
}

}  // namespace

std::vector<DeratePoint> derate_points(const LibCell& kit_cell,
                                       const std::map<std::string, PinCapacitance>& own_by_output) {
    std::vector<DeratePoint> points;
    for (const auto& arc : plan_arcs(kit_cell)) {
        if (arc.timing_type == TimingType::three_state_disable) continue;
        const std::string where = kit_cell.name + " " + arc.name();
        const ReferencePoint reference = reference_point(arc.index_1, arc.index_2, where);

        DeratePoint point;
        point.related_pin = arc.related_pin;
        point.output      = arc.output;
        point.timing_type = arc.timing_type;
        point.slew_ns     = reference.slew_ns;
        point.load_pf     = reference.load_pf;
        for (std::size_t s = 0; s < arc.side_states.size(); ++s) {
            point.side = arc.side_states[s];

            // An enable edge is the one edge of the related pin that turns the
            // driver on; the side state gives the level it drives
            if (arc.timing_type == TimingType::three_state_enable) {
                if (s >= arc.driven_levels.size()) throw InputError(where + ": a side state without a driven level");
                point.input_rises  = arc.timing_sense == TimingSense::positive_unate;
                point.output_rises = arc.driven_levels[s] == 1;
                point.load_pf      = reference_capacitor_pf(reference.load_pf, own_by_output, point, where);
                points.push_back(point);
                continue;
            }
            for (bool input_rises : {true, false}) {
                point.input_rises  = input_rises;
                point.output_rises = output_rises(arc.timing_sense, input_rises);
                point.load_pf      = reference_capacitor_pf(reference.load_pf, own_by_output, point, where);
                points.push_back(point);
            }
        }
    }
    if (points.empty()) throw InputError(kit_cell.name + ": no arc of a ratio class");
    return points;
}

// ---------------------------------------------------------------------------
// Deck text
// ---------------------------------------------------------------------------

namespace {

struct DeckText {
    std::string sources, loads, holds, levels, select, input_alter, output_alter, read;
};

void add_line(std::string& text, const std::string& line) { text += (text.empty() ? "" : "\n") + line; }

DeckText deck_text(const DerateDeck& deck, const std::vector<const DeratePoint*>& arcs,
                   const std::set<std::string>& held) {
    DeckText text;

    // ngspice lowers the case of the words it sets, so the line's arc is compared without case
    for (std::size_t a = 0; a < arcs.size(); ++a)
        add_line(text.select, "  if p_arc[k] = " + std::to_string(a) + "\n    set in_node  = " + arcs[a]->related_pin +
                                  "\n    set out_node = " + arcs[a]->output + "\n    set arc_word = " + arcs[a]->arc() +
                                  "\n  end");
    for (std::size_t j = 0; j < deck.inputs.size(); ++j) {
        const std::string& pin   = deck.inputs[j];
        const std::string source = "vin_" + lower(pin);
        const std::string index  = std::to_string(j);
        add_line(text.sources, "VIN_" + pin + " " + pin + " 0 PWL(0 0)");

        std::vector<double> levels;
        for (const auto& point : deck.points)
            levels.push_back(pin == point.related_pin ? (point.input_rises ? 0 : 1) : point.side.at(pin));
        add_line(text.levels, "compose p_level_" + pin + " values " + spice_list(levels) + " 0");


        std::string& alter = text.input_alter;
        add_line(alter, "  let from_level = p_level_" + pin + "[k]*vdd");
        add_line(alter, "  let to_level   = from_level");
        add_line(alter, "  if p_related[k] = " + index + "\n    let to_level = vdd - from_level\n  end");
        add_line(alter, "  let pw    = vector(6)");
        add_line(alter, "  let pw[0] = 0");
        add_line(alter, "  let pw[1] = from_level");
        add_line(alter, "  let pw[2] = t_edge");
        add_line(alter, "  let pw[3] = from_level");
        add_line(alter, "  let pw[4] = t_edge + ramp");
        add_line(alter, "  let pw[5] = to_level");
        add_line(alter, "  alter @" + source + "[pwl] = pw");
        add_line(alter, "  let pw_read = @" + source + "[pwl]");
        add_line(alter, "  let from_" + pin + " = pw_read[1]");
        add_line(alter, "  let to_" + pin + "   = pw_read[5]");
        add_line(alter, "  if p_related[k] = " + index + "\n    let slew_read = (pw_read[4] - pw_read[2])*0.6\n  end");
        text.read += " from_" + pin + "=$&from_" + pin + " to_" + pin + "=$&to_" + pin;
    }

    for (std::size_t j = 0; j < deck.outputs.size(); ++j) {
        const std::string& pin  = deck.outputs[j];
        const std::string index = std::to_string(j);
        add_line(text.loads, "CLOAD_" + pin + " " + pin + " 0 1e-15");

        std::string& alter = text.output_alter;
        add_line(alter, "  let load_now = 0");
        add_line(alter, "  if p_output[k] = " + index + "\n    let load_now = p_load[k]\n  end");
        add_line(alter, "  alter @cload_" + lower(pin) + "[capacitance] = load_now");
        add_line(alter, "  let load_" + pin + " = @cload_" + lower(pin) + "[capacitance]");
        text.read += " load_" + pin + "=$&load_" + pin;
        if (!held.count(pin)) continue;

        // hold: closed at the start of an enable point, open before its edge
        add_line(text.holds, "VHOLD_" + pin + " hold_" + lower(pin) + " 0 DC 0");
        add_line(text.holds, "VHCTL_" + pin + " hctl_" + lower(pin) + " 0 PWL(0 0)");
        add_line(text.holds,
                 "SHOLD_" + pin + " " + pin + " hold_" + lower(pin) + " hctl_" + lower(pin) + " 0 keld_hold");
        add_line(alter, "  let hold_on = 0");
        add_line(alter, "  if p_output[k] = " + index + "\n    let hold_on = p_hold[k]\n  end");
        add_line(alter, "  let hc    = vector(6)");
        add_line(alter, "  let hc[0] = 0");
        add_line(alter, "  let hc[1] = hold_on");
        add_line(alter, "  let hc[2] = release_from");
        add_line(alter, "  let hc[3] = hold_on");
        add_line(alter, "  let hc[4] = release_to");
        add_line(alter, "  let hc[5] = 0");
        add_line(alter, "  alter @vhctl_" + lower(pin) + "[pwl] = hc");
        add_line(alter, "  alter @vhold_" + lower(pin) + "[dc] = hold_level");
        add_line(alter, "  let hc_read = @vhctl_" + lower(pin) + "[pwl]");
        add_line(alter, "  let hold_on_" + pin + "  = hc_read[1]");
        add_line(alter, "  let hold_off_" + pin + " = hc_read[4]");
        add_line(alter, "  let hold_end_" + pin + " = hc_read[5]");
        add_line(alter, "  let hold_" + pin + "     = @vhold_" + lower(pin) + "[dc]");
        text.read += " hold_on_" + pin + "=$&hold_on_" + pin + " hold_off_s_" + pin + "=$&hold_off_" + pin +
                     " hold_end_" + pin + "=$&hold_end_" + pin + " hold_v_" + pin + "=$&hold_" + pin;
    }
    if (text.holds.empty()) text.holds = "* no output with an enable point";
    return text;
}

// ---------------------------------------------------------------------------
// Line checks
// ---------------------------------------------------------------------------

[[noreturn]] void line_fault(const std::string& deck, std::size_t k, const DeratePoint& point,
                             const std::string& problem) {
    throw RunError("deck " + deck + ": point " + std::to_string(k) + " (" + point_label(point) + "): " + problem);
}

void check_close(const MeasureLine& line, const std::string& key, double planned, double tolerance,
                 const std::string& deck, std::size_t k, const DeratePoint& point) {
    const double value = line.number(key);
    if (!(std::fabs(value - planned) <= tolerance))
        line_fault(deck, k, point, key + " reads " + formatted("%.10g", value) + ", planned " + formatted("%.10g", planned));
}

struct LineCheck {
    std::string deck;
    double vdd = 0.0;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::set<std::string> held;
};

void check_line(const LineCheck& check, const MeasureLine& line, std::size_t k, const DeratePoint& point) {
    const std::string& deck = check.deck;
    const double vdd        = check.vdd;
    if (line.number("point") != static_cast<double>(k))
        line_fault(deck, k, point, "the line is of point " + line.word("point"));
    if (lower(line.word("arc")) != lower(point.arc())) line_fault(deck, k, point, "arc " + line.word("arc"));
    if (line.word("edge") != point.edge()) line_fault(deck, k, point, "edge " + line.word("edge"));

    // waveform, levels, loads and holds, read back
    check_close(line, "slew_s", point.slew_ns * 1e-9, point.slew_ns * 1e-9 * readback_tolerance, deck, k, point);
    for (const auto& pin : check.inputs) {
        const bool related = pin == point.related_pin;
        const double from  = related ? (point.input_rises ? 0.0 : vdd) : point.side.at(pin) * vdd;
        const double to    = related ? vdd - from : from;
        check_close(line, "from_" + pin, from, vdd * readback_tolerance, deck, k, point);
        check_close(line, "to_" + pin, to, vdd * readback_tolerance, deck, k, point);
    }
    for (const auto& pin : check.outputs) {
        const double load = pin == point.output ? point.load_pf * 1e-12 : 0.0;
        check_close(line, "load_" + pin, load, point.load_pf * 1e-12 * readback_tolerance, deck, k, point);
        if (!check.held.count(pin)) continue;
        const bool on = pin == point.output && point.timing_type == TimingType::three_state_enable;
        check_close(line, "hold_on_" + pin, on ? 1.0 : 0.0, readback_tolerance, deck, k, point);
        check_close(line, "hold_end_" + pin, 0.0, readback_tolerance, deck, k, point);
        check_close(line, "hold_off_s_" + pin, release_to_s, release_to_s * readback_tolerance, deck, k, point);
        const double hold = point.output_rises ? 0.0 : vdd;
        if (on) check_close(line, "hold_v_" + pin, hold, vdd * readback_tolerance, deck, k, point);
    }

    // the output from the rail opposite its final level to that level
    const double end      = point.output_rises ? vdd : 0.0;
    const double start    = vdd - end;
    const double start_v  = line.number("start_v");
    const double settle_v = line.number("settle_v");
    const std::string limit = formatted("%.3g", 1000 * rail_share * vdd) + " mV of ";
    if (!(std::fabs(start_v - start) <= rail_share * vdd))
        line_fault(deck, k, point,
                   "the output starts at " + formatted("%.6g", start_v) + " V, not within " + limit + formatted("%g", start) +
                       " V");
    if (!(std::fabs(settle_v - end) <= rail_share * vdd))
        line_fault(deck, k, point,
                   "the output ends at " + formatted("%.6g", settle_v) + " V, not within " + limit + formatted("%g", end) +
                       " V after " + line.word("runs") + " runs");
    line.number("delay_s");
    line.number("transition_s");
}

}  // namespace

// ---------------------------------------------------------------------------
// Jobs
// ---------------------------------------------------------------------------

DeckJob check_derate_job(const DerateDeck& deck, const std::string& template_text, double vdd,
                         const std::string& model_lib, const std::vector<std::string>& cache_inputs) {
    if (deck.points.empty()) throw InputError("deck " + deck.name + ": no points");
    if (deck.step_divisor <= 0) throw InputError("deck " + deck.name + ": the step divisor is not positive");

    // point lists
    std::vector<double> slews, loads, arc_indices, related, outputs, input_rises, output_rises, holds;
    std::vector<std::string> labels;
    std::vector<const DeratePoint*> arcs;
    std::set<std::string> held;
    for (const auto& point : deck.points) {
        const std::string label = point_label(point);
        if (!(point.slew_ns > 0) || !(point.load_pf > 0))
            throw InputError("deck " + deck.name + ": " + label + " has a slew or load that is not positive");
        for (const auto& pin : deck.inputs)
            if (pin != point.related_pin && !point.side.count(pin))
                throw InputError("deck " + deck.name + ": " + label + " gives no level to " + pin);
        const bool enable = point.timing_type == TimingType::three_state_enable;
        if (point.timing_type != TimingType::combinational && !enable)
            throw InputError("deck " + deck.name + ": " + label + " is not of a ratio class");
        if (enable) held.insert(point.output);

        std::size_t arc = 0;
        while (arc < arcs.size() && arcs[arc]->arc() != point.arc()) ++arc;
        if (arc == arcs.size()) arcs.push_back(&point);

        arc_indices.push_back(static_cast<double>(arc));
        slews.push_back(point.slew_ns * 1e-9);
        loads.push_back(point.load_pf * 1e-12);
        related.push_back(static_cast<double>(index_of(deck.inputs, point.related_pin, "deck " + deck.name)));
        outputs.push_back(static_cast<double>(index_of(deck.outputs, point.output, "deck " + deck.name)));
        input_rises.push_back(point.input_rises ? 1 : 0);
        output_rises.push_back(point.output_rises ? 1 : 0);
        holds.push_back(enable ? 1 : 0);
        labels.push_back(label);
    }
    const DeckText text = deck_text(deck, arcs, held);
    std::string ports;
    for (const auto& net : deck.ports) ports += (ports.empty() ? "" : " ") + net;

    const std::map<std::string, std::string> values = {
        {"DECK",            deck.name},
        {"MODEL_LIB",       model_lib},
        {"NETLIST",         deck.netlist},
        {"TEMP",            spice_number(deck.temperature_c)},
        {"VDD",             spice_number(vdd)},
        {"INPUT_SOURCES",   text.sources},
        {"OUTPUT_LOADS",    text.loads},
        {"HOLD_ELEMENTS",   text.holds},
        {"PORTS",           ports},
        {"CELL",            deck.cell},
        {"SLEWS",           spice_list(slews)},
        {"LOADS",           spice_list(loads)},
        {"ARCS",            spice_list(arc_indices)},
        {"RELATED",         spice_list(related)},
        {"OUTPUTS",         spice_list(outputs)},
        {"INPUT_RISES",     spice_list(input_rises)},
        {"OUTPUT_RISES",    spice_list(output_rises)},
        {"HOLDS",           spice_list(holds)},
        {"LEVEL_LISTS",     text.levels},
        {"N_POINTS",        std::to_string(deck.points.size())},
        {"PREROLL",         spice_number(preroll_s)},
        {"RELEASE_FROM",    spice_number(release_from_s)},
        {"RELEASE_TO",      spice_number(release_to_s)},
        {"SETTLE_SHARE",    spice_number(settle_share)},
        {"SELECT_NODES",    text.select},
        {"INPUT_ALTER",     text.input_alter},
        {"OUTPUT_ALTER",    text.output_alter},
        {"MAX_RUNS",        std::to_string(max_runs)},
        {"STEP_DIVISOR",    std::to_string(deck.step_divisor)},
        {"WINDOW",          spice_number(window_s)},
        {"MAX_TIME_POINTS", spice_number(derate_max_time_points)},
        {"READ_FIELDS",     text.read},
    };

    DeckJob job;
    job.name           = deck.name;
    job.text           = fill_template(template_text, values, derate_check_template);
    job.included_files = {deck.netlist};
    job.included_files.insert(job.included_files.end(), cache_inputs.begin(), cache_inputs.end());
    job.planned_lines   = deck.points.size();
    job.point_labels    = labels;
    job.lines_per_point = 1;

    LineCheck check{deck.name, vdd, deck.inputs, deck.outputs, held};
    job.check_values = [points = deck.points, check](const std::vector<std::string>& lines) {
        const std::vector<MeasureLine> parsed = parse_measure_lines(lines, check.deck);
        if (parsed.size() != points.size())
            throw RunError("deck " + check.deck + ": " + std::to_string(parsed.size()) + " KELD lines, " +
                           std::to_string(points.size()) + " planned");
        for (std::size_t k = 0; k < points.size(); ++k) check_line(check, parsed[k], k, points[k]);
    };
    return job;
}

namespace {

// One field of every line of a run, in point order, in ns
std::vector<double> deck_times(const DeckResult& result, std::size_t points, const std::string& key) {
    const std::vector<MeasureLine> lines = parse_measure_lines(result.lines, result.name);
    if (lines.size() != points)
        throw RunError("deck " + result.name + ": " + std::to_string(lines.size()) + " KELD lines, " +
                       std::to_string(points) + " planned");
    std::vector<double> times;
    for (const auto& line : lines) times.push_back(line.number(key) * 1e9);
    return times;
}

}  // namespace

std::vector<double> derate_deck_delays(const DeckResult& result, std::size_t points) {
    return deck_times(result, points, "delay_s");
}

std::vector<double> derate_deck_transitions(const DeckResult& result, std::size_t points) {
    const std::vector<double> transitions = deck_times(result, points, "transition_s");
    for (std::size_t k = 0; k < transitions.size(); ++k)
        if (!(transitions[k] > 0))
            throw RunError("deck " + result.name + ": point " + std::to_string(k) + " gives a transition of " +
                           formatted("%.6g", transitions[k]) + " ns, not a positive one");
    return transitions;
}

}  // namespace keld
