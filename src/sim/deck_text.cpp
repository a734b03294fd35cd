// ---------------------------------------------------------------------------
// deck_text.cpp  Template values and line checks of every kind
// ---------------------------------------------------------------------------
#include "sim/deck_text.h"

#include <cmath>
#include <filesystem>

#include "base/errors.h"
#include "base/names.h"
#include "base/text.h"
#include "sim/deck_builder.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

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

}  // namespace

// ---------------------------------------------------------------------------
// Template values
// ---------------------------------------------------------------------------

std::map<std::string, std::string> offset_values(const DeckPlan& plan, const std::string& name) {
    std::map<std::string, std::string> values = {{"OFFSET_VECTORS", ""}, {"OFFSET_ALTER", ""}, {"OFFSET_READ", ""}};
    if (plan.offset_sets.empty() && plan.offset_instances.empty()) {
        for (std::size_t k = 0; k < plan.points.size(); ++k)
            if (plan.points[k].offsets >= 0)
                point_fault(name, k, point_label(plan, plan.points[k]), "names an offset set, but the plan has none");
        return values;
    }
    if (plan.offset_instances.empty() || plan.offset_sets.empty())
        throw InputError(name + ": an offset schedule needs its instances and at least one set");
    std::vector<double> chosen;
    for (std::size_t k = 0; k < plan.points.size(); ++k) {
        const int set = plan.points[k].offsets;
        if (set < 0 || static_cast<std::size_t>(set) >= plan.offset_sets.size())
            point_fault(name, k, point_label(plan, plan.points[k]), "names no set of the offset schedule");
        chosen.push_back(set);
    }
    std::string& vectors = values["OFFSET_VECTORS"];
    std::string& alter   = values["OFFSET_ALTER"];
    std::string& read    = values["OFFSET_READ"];
    vectors = "\ncompose p_offsets values " + spice_list(chosen) + " 0";
    alter   = "\n  let offset_set = p_offsets[k]";
    read    = " offsets=$&offset_set";
    for (std::size_t i = 0; i < plan.offset_instances.size(); ++i) {
        const std::string& instance = plan.offset_instances[i];
        const std::string tag       = lower(instance);
        std::vector<double> column;
        for (const auto& set : plan.offset_sets) {
            if (set.size() != plan.offset_instances.size())
                throw InputError(name + ": an offset set holds " + std::to_string(set.size()) + " values for " +
                                 std::to_string(plan.offset_instances.size()) + " instances");
            column.push_back(set[i]);
        }
        const std::string source = "v.xdut.v" + tag + "_age";
        vectors += "\ncompose o_" + tag + " values " + spice_list(column) + " 0";
        alter += "\n  let offset_now = o_" + tag + "[offset_set]";
        alter += "\n  alter " + source + " dc = offset_now";
        alter += "\n  let offset_read_" + tag + " = @" + source + "[dc]";
        read += " offset_" + instance + "=$&offset_read_" + tag;
    }
    return values;
}

double own_capacitance_pf(const DeckPlan& plan, bool output_rise) {
    return output_rise ? plan.own_rise_pf : plan.own_fall_pf;
}

double capacitor_pf(double load_pf, double own_pf) { return load_pf > own_pf ? load_pf - own_pf : 0.0; }

std::map<std::string, std::string> own_load_values(const DeckPlan& plan, const std::string& name) {
    const bool combinational = plan.kind == DeckKind::combinational;
    std::map<std::string, std::string> values = {{"OWN_LOAD", ""}, {"OWN_READ", ""}};
    if (combinational) values.insert({{"OWN_LOAD_EDGE", ""}, {"OWN_READ_EDGE", ""}});
    for (double own : {plan.own_rise_pf, plan.own_fall_pf})
        if (!(own >= 0) || !std::isfinite(own))
            throw InputError(name + ": the output's own capacitance is not a number of at least zero");
    if (plan.own_rise_pf == 0 && plan.own_fall_pf == 0) return values;
    if (plan.own_rise_pf == 0 || plan.own_fall_pf == 0)
        throw InputError(name + ": the output's own capacitance is given for one edge alone");

    const std::string note =
        "\n\n  * the capacitor holds the load less the output's own capacitance for\n"
        "  * the output edge, because a timing tool adds that to the net; a load\n"
        "  * under it gets none, since a negative capacitor stalls the time step";
    const std::string rise = spice_number(plan.own_rise_pf * 1e-12);
    const std::string fall = spice_number(plan.own_fall_pf * 1e-12);
    if (combinational) {
        const bool negative = plan.timing_sense == TimingSense::negative_unate;
        values["OWN_LOAD"] = note + "\n  compose own_after values " + (negative ? fall + " " + rise : rise + " " + fall) +
                             "\n  let res_cload = vector(2)";
        values["OWN_LOAD_EDGE"] = "\n      let cload_set = load_now - own_after[e]"
                                  "\n      if cload_set < 0"
                                  "\n        let cload_set = 0"
                                  "\n      end"
                                  "\n      alter @cload[capacitance] = cload_set"
                                  "\n      let cload_read   = @cload[capacitance]"
                                  "\n      let res_cload[e] = cload_read";
        values["OWN_READ_EDGE"] = "\n    let own_now    = own_after[e]"
                                  "\n    let cload_now  = res_cload[e]";
        values["OWN_READ"] = " own_f=$&own_now cload_f=$&cload_now";
        return values;
    }
    const bool enable = plan.kind == DeckKind::three_state_enable;
    values["OWN_LOAD"] = note + "\n  let own_now = " + (enable ? fall : rise) + "\n  if level > 0.5\n    let own_now = " +
                         (enable ? rise : fall) +
                         "\n  end\n  let cload_set = load_now - own_now\n  if cload_set < 0\n    let cload_set = 0"
                         "\n  end\n  alter @cload[capacitance] = cload_set\n  let cload_read = @cload[capacitance]";
    values["OWN_READ"] = " own_f=$&own_now cload_f=$&cload_read";
    return values;
}

std::map<std::string, std::string> common_values(const DeckSettings& settings, const DeckCell& cell,
                                                 const std::vector<PinState>& states, const std::string& pin,
                                                 const std::string& name) {
    SideText side = side_text(states, spice_number(settings.vdd));
    return {
        {"DECK",          name},
        {"MODEL_LIB",     settings.model_lib},
        {"NETLIST",       netlist_path(settings, cell.netlist)},
        {"VDD",           spice_number(settings.vdd)},
        {"TEMP",          spice_number(cell.temperature_c)},
        {"SIDE_SOURCES",  side.sources},
        {"STATE_VECTORS", side.vectors},
        {"SIDE_ALTER",    side.alter},
        {"SIDE_READ",     side.read},
        {"PIN",           pin},
        {"PORTS",         ports_text(*cell.subckt)},
        {"CELL",          cell.cell},
        {"SLEW_SPAN",     spice_number(settings.slew_span)},
    };
}

double transition_per_load(const DeckSettings& settings, const DeckPlan& plan) {
    const Pin* output  = plan.cell.kit_cell->find_pin(plan.output);
    double max_load_pf = output && output->max_capacitance > 0 ? output->max_capacitance : plan.largest_load_pf;
    return settings.header->default_max_transition * 1e-9 / (max_load_pf * 1e-12);
}

std::string options_text(const DeckSettings& settings) {
    return settings.reltol > 0 ? ".option reltol=" + spice_number(settings.reltol) : "* ngspice's default tolerances";
}

// ---------------------------------------------------------------------------
// Jobs
// ---------------------------------------------------------------------------

DeckJob job_of(const DeckSettings& settings, const DeckCell& cell, const std::string& name, std::string text,
               std::vector<std::string> point_labels, std::size_t lines_per_point, ValueCheck check) {
    DeckJob job;
    job.name = name;
    job.text = std::move(text);
    job.included_files = {cell.netlist};
    if (!settings.kit_version_file.empty()) job.included_files.push_back(settings.kit_version_file);
    job.planned_lines   = lines_per_point * point_labels.size();
    job.point_labels    = std::move(point_labels);
    job.lines_per_point = lines_per_point;

    DeckSettings light = settings;
    light.templates.clear();
    job.check_values = [light, check = std::move(check)](const std::vector<std::string>& lines) { check(light, lines); };
    return job;
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

void point_fault(const std::string& name, std::size_t index, const std::string& label, const std::string& cause) {
    throw RunError("deck " + name + ", point " + std::to_string(index) + " (" + label + "): " + cause);
}

std::string side_label(const PinState& state) { return state.empty() ? "" : "side " + format_state(state) + ", "; }

void check_positive(double slew_ns, double load_pf, const std::string& name, std::size_t index,
                    const std::string& label) {
    if (!(slew_ns > 0 && std::isfinite(slew_ns))) point_fault(name, index, label, "the slew is not positive");
    if (!(load_pf > 0 && std::isfinite(load_pf))) point_fault(name, index, label, "the load is not positive");
}

void check_time_points(double planned, const std::string& name, std::size_t index, const std::string& label,
                       const std::string& what) {
    if (planned > 0 && planned <= max_time_points) return;
    const std::string count = std::isfinite(planned) ? spice_number(planned) : std::string("unbounded");
    point_fault(name, index, label,
                what + " plans " + count + " time points (window over step), outside 1 to the limit of " +
                    spice_number(max_time_points));
}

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

void check_offset_readback(const MeasureLine& line, const DeckPlan& plan, const DeckPoint& point,
                           const std::string& name, std::size_t index, const std::string& label) {
    if (point.offsets < 0) {
        if (line.fields.count("offsets"))
            point_fault(name, index, label, "the line holds offsets that the plan did not set");
        return;
    }
    if (line.number("offsets") != point.offsets)
        point_fault(name, index, label, "ran offset set " + line.word("offsets") + ", not " +
                                            std::to_string(point.offsets));
    const std::vector<double>& set = plan.offset_sets.at(static_cast<std::size_t>(point.offsets));
    for (std::size_t i = 0; i < plan.offset_instances.size(); ++i) {
        const std::string key = "offset_" + plan.offset_instances[i];
        const double read     = line.number(key);

        // ngspice prints six significant digits
        if (std::fabs(read - set[i]) > 1e-5 * std::fabs(set[i]) + 1e-12)
            point_fault(name, index, label, "offset source of " + plan.offset_instances[i] + " read back at " +
                                                line.word(key) + " V, not the set's " + spice_number(set[i]) + " V");
    }
}

void check_own_load(const MeasureLine& line, const DeckPlan& plan, const DeckPoint& point, bool output_rise,
                    const std::string& name, std::size_t index, const std::string& label) {
    const double own_pf = own_capacitance_pf(plan, output_rise);
    if (plan.own_rise_pf == 0 && plan.own_fall_pf == 0) {
        if (line.fields.count("own_f") || line.fields.count("cload_f"))
            point_fault(name, index, label, "the line holds an own capacitance that the plan did not set");
        return;
    }

    // ngspice prints six significant digits
    const double own_f   = own_pf * 1e-12;
    const double cload_f = capacitor_pf(point.load_pf, own_pf) * 1e-12;
    if (std::fabs(line.number("own_f") - own_f) > 1e-5 * own_f)
        point_fault(name, index, label, "the output's own capacitance reads " + line.word("own_f") + " F, not the " +
                                            "planned " + spice_number(own_f) + " F");
    if (std::fabs(line.number("cload_f") - cload_f) > 1e-5 * point.load_pf * 1e-12)
        point_fault(name, index, label, "the capacitor read back at " + line.word("cload_f") + " F, not the load " +
                                            "less the output's own capacitance, " + spice_number(cload_f) + " F");
}

void check_planned_point(const MeasureLine& line, std::size_t line_number, std::size_t index, const DeckPoint& point,
                         const std::string& edge, const std::string& name, const std::string& label) {
    const double slew_ns = line.number("slew_s") * 1e9;
    const double load_pf = line.number("load_f") * 1e12;
    if (line.number("point") != static_cast<double>(index))
        point_fault(name, index, label, "KELD line " + std::to_string(line_number) + " is for point " +
                                            line.word("point"));
    if (line.number("state") != point.state || std::fabs(slew_ns - point.slew_ns) > 1e-5 * point.slew_ns ||
        std::fabs(load_pf - point.load_pf) > 1e-5 * point.load_pf)
        point_fault(name, index, label, "KELD line " + std::to_string(line_number) + " (state " +
                                            line.word("state") + ", slew " + spice_number(slew_ns) + " ns, load " +
                                            spice_number(load_pf) + " pF) is not the planned point");
    if (line.word("edge") != edge)
        point_fault(name, index, label, "KELD line " + std::to_string(line_number) + " holds output edge " +
                                            line.word("edge") + ", not " + edge);
}

void check_ramp_readback(const MeasureLine& line, double pwl_values, double slew_ns, double slew_span,
                         const std::string& name, std::size_t index, const std::string& label) {
    // The ramp is read back exactly and printed with six digits
    constexpr double ramp_tolerance = 1e-5;
    const double ramp_s = slew_ns * 1e-9 / slew_span;
    if (line.number("pwl_values") != pwl_values)
        point_fault(name, index, label, "the input waveform read back holds " + line.word("pwl_values") +
                                            " values, not " + spice_number(pwl_values));
    if (!(std::fabs(line.number("ramp_s") - ramp_s) <= ramp_tolerance * ramp_s))
        point_fault(name, index, label, "the input ramp read back is " + line.word("ramp_s") + " s, not " +
                                            spice_number(ramp_s) + " s");
}

std::string point_label(const DeckPlan& plan, const DeckPoint& point) {
    const PinState empty;
    const PinState& side = point.state >= 0 && static_cast<std::size_t>(point.state) < plan.side_states.size()
                               ? plan.side_states[static_cast<std::size_t>(point.state)]
                               : empty;
    const std::string after = point.before.empty() ? "" : "after an edge of " + point.before + ", ";
    return after + side_label(side) + "slew " + spice_number(point.slew_ns) + " ns, load " +
           spice_number(point.load_pf) + " pF";
}

std::vector<MeasureLine> planned_lines(const std::vector<std::string>& lines, std::size_t planned,
                                       const std::string& name) {
    if (lines.size() != planned)
        throw RunError("deck " + name + ": " + std::to_string(lines.size()) + " KELD lines, " +
                       std::to_string(planned) + " planned");
    return parse_measure_lines(lines, name);
}

}  // namespace keld
