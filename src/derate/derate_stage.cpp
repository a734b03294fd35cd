// ---------------------------------------------------------------------------
// derate_stage.cpp  Derate decks over lifetime and data probability
// ---------------------------------------------------------------------------
#include "derate/derate_stage.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <set>

#include "base/names.h"
#include "base/text.h"
#include "char/arcs.h"
#include "derate/tcl_writer.h"
#include "sim/deck_kinds.h"
#include "stress/alpha.h"

namespace keld {

namespace {

std::string scenario_text(const DerateScenario& scenario) {
    return formatted("%g", scenario.years) + " years at DP " + formatted("%g", scenario.data_probability);
}

// "B=1,C=0", or "-" for an arc without side inputs
std::string state_text(const PinState& state) {
    std::string text;
    for (const auto& [pin, value] : state) text += (text.empty() ? "" : ",") + pin + "=" + std::to_string(value);
    return text.empty() ? "-" : text;
}

}  // namespace

// ---------------------------------------------------------------------------
// Scenarios and offsets
// ---------------------------------------------------------------------------

std::vector<DerateScenario> table_scenarios(const std::vector<DerateScenario>& extra) {
    std::vector<DerateScenario> scenarios;
    for (double years : derate_years())
        for (double probability : derate_data_probabilities()) scenarios.push_back({years, probability});
    for (const auto& scenario : extra) {
        const bool known = std::any_of(scenarios.begin(), scenarios.end(), [&](const DerateScenario& item) {
            return item.years == scenario.years && item.data_probability == scenario.data_probability;
        });
        if (!known) scenarios.push_back(scenario);
    }
    return scenarios;
}

OffsetSchedule offset_schedule(const Subckt& netlist, const LibCell& kit_cell, const NbtiParams& params,
                               double stress_temperature_c, const std::vector<DerateScenario>& scenarios) {
    OffsetSchedule schedule;
    for (const auto& device : netlist.devices)
        if (device.is_pfet()) schedule.instances.push_back(device.name);
    if (schedule.instances.empty()) throw InputError(netlist.name + ": no PMOS to age");
    schedule.sets.push_back(std::vector<double>(schedule.instances.size(), 0.0));
    schedule.alphas.push_back(std::vector<double>(schedule.instances.size(), 0.0));

    for (const auto& scenario : scenarios) {
        const std::string where = netlist.name + ", scenario " + scenario_text(scenario);
        if (!(scenario.years > 0) || !std::isfinite(scenario.years))
            throw InputError(where + ": the lifetime is not positive");
        if (!(scenario.data_probability >= 0 && scenario.data_probability <= 1))
            throw InputError(where + ": the data probability lies outside [0, 1]");
        DataProbabilities probabilities;
        for (const auto& pin : kit_cell.input_pins()) probabilities[pin] = scenario.data_probability;
        const std::map<std::string, double> alpha = pmos_alpha(netlist, kit_cell, probabilities);
        std::vector<double> set, alphas;
        for (const auto& instance : schedule.instances) {
            const double stress_alpha = alpha.at(instance);
            try {
                set.push_back(delta_vth(params, Stress{stress_alpha, scenario.years, stress_temperature_c}));
            } catch (const ModelError& error) {
                throw InputError(where + ", " + instance + ": " + error.what());
            }
            alphas.push_back(stress_alpha);
        }
        schedule.scenarios.push_back(scenario);
        schedule.sets.push_back(set);
        schedule.alphas.push_back(alphas);
    }
    return schedule;
}

std::size_t set_of(const OffsetSchedule& schedule, const DerateScenario& scenario) {
    for (std::size_t i = 0; i < schedule.scenarios.size(); ++i)
        if (schedule.scenarios[i].years == scenario.years &&
            schedule.scenarios[i].data_probability == scenario.data_probability)
            return i + 1;
    throw InputError("scenario " + scenario_text(scenario) + " is not among the derate deck's offset sets");
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

std::vector<PlannedDeck> derate_decks(DerateCellRun& run, const DeckCell& cell, const LibCell& written_fresh,
                                      const DeckSettings& settings) {
    std::vector<PlannedDeck> decks;
    const std::vector<ArcPlan> arcs = plan_arcs(*cell.kit_cell);
    DerateCellRun* target = &run;
    for (std::size_t group = 0; group < arcs.size(); ++group) {
        const ArcPlan& arc = arcs[group];
        const ReferencePoint point =
            reference_point(arc.index_1, arc.index_2, cell.cell + " " + arc.name() + " " + liberty_name(arc.timing_type));

        DeckPlan plan;
        plan.kind             = arc.deck_kind;
        plan.cell             = cell;
        plan.related_pin      = arc.related_pin;
        plan.output           = arc.output;
        plan.timing_sense     = arc.timing_sense;
        plan.side_states      = arc.side_states;
        plan.driven_levels    = arc.driven_levels;
        plan.largest_load_pf  = arc.index_2.back();
        const PinCapacitance own = own_capacitance(written_fresh, arc.output);
        if (!(point.load_pf > own.rise_pf && point.load_pf > own.fall_pf))
            throw InputError(cell.cell + " " + arc.name() + ": the reference load is not larger than the output's "
                                                            "own capacitance in the fresh twin's Liberty");
        plan.own_rise_pf      = own.rise_pf;
        plan.own_fall_pf      = own.fall_pf;
        plan.offset_instances = run.schedule.instances;
        plan.offset_sets      = run.schedule.sets;
        for (std::size_t state = 0; state < arc.side_states.size(); ++state)
            for (std::size_t set = 0; set < run.schedule.sets.size(); ++set)
                plan.points.push_back({static_cast<int>(state), point.slew_ns, point.load_pf, set == 0, "",
                                       static_cast<int>(set)});

        const std::string name = run.fresh_corner + "/" + short_name(cell.cell) + "/" + arc.name() + "/" +
                                 liberty_name(arc.timing_type) + "_" + liberty_name(arc.timing_sense) + "/derates";
        const int group_number = static_cast<int>(group);
        const TimingType type  = arc.timing_type;
        const std::vector<PinState> states = arc.side_states;
        const std::string arc_label = arc.name();
        decks.push_back({plan, &settings, name, run.fresh_corner,
                         [target, group_number, type, states, arc_label, point](
                             const DeckPlan& done, const std::vector<DeckMeasure>& measures) {
                             for (const auto& measure : measures) {
                                 const DeckPoint& planned = done.points[measure.point];
                                 const std::string edge   = measure.rise ? "rise" : "fall";
                                 auto found = std::find_if(
                                     target->series.begin(), target->series.end(), [&](const ReferenceSeries& item) {
                                         return item.group == group_number && item.state_index == planned.state &&
                                                item.edge == edge;
                                     });
                                 if (found == target->series.end()) {
                                     ReferenceSeries series;
                                     series.group       = group_number;
                                     series.state_index = planned.state;
                                     series.arc         = arc_label;
                                     series.state       = state_text(states.at(static_cast<std::size_t>(planned.state)));
                                     series.timing_type = type;
                                     series.edge        = edge;
                                     series.point       = point;
                                     series.delay_ns.assign(target->schedule.sets.size(),
                                                            std::numeric_limits<double>::quiet_NaN());
                                     target->series.push_back(series);
                                     found = target->series.end() - 1;
                                 }
                                 found->delay_ns.at(static_cast<std::size_t>(planned.offsets)) = measure.value.delay_ns;
                             }
                         }});
    }
    return decks;
}

std::vector<ReferenceDelay> reference_delays(const DerateCellRun& run, std::size_t set) {
    std::vector<ReferenceDelay> delays;
    for (const auto& series : run.series) {
        const double fresh = series.delay_ns.at(0);
        const double aged  = series.delay_ns.at(set);
        if (std::isnan(fresh) || std::isnan(aged))
            throw InputError(run.cell + " " + series.arc + " " + series.edge + " at " + run.fresh_corner +
                             ": offset set " + std::to_string(set) + " was not measured");
        delays.push_back({series.arc, series.state, series.timing_type, series.edge, fresh, aged});
    }
    if (delays.empty()) throw InputError(run.cell + " at " + run.fresh_corner + ": no reference delay was measured");
    return delays;
}

std::vector<DerateTable> derate_tables(const DerateCellRun& run, const NbtiParams& params,
                                       double stress_temperature_c) {
    std::vector<DerateTable> tables;
    for (const std::string edge : {"rise", "fall"}) {
        DerateTable table;
        table.cell                 = run.cell;
        table.edge                 = edge;
        table.temperature_c        = run.temperature_c;
        table.stress_temperature_c = stress_temperature_c;
        table.exponent_n           = params.selected_exponent().n;
        table.parameter_file       = params.path;
        table.parameter_sha256     = params.sha256;
        table.years                = derate_years();
        table.data_probabilities   = derate_data_probabilities();
        for (double years : table.years) {
            std::vector<DerateEntry> row;
            for (double probability : table.data_probabilities) {
                const std::size_t set = set_of(run.schedule, {years, probability});
                bool found = false;
                DerateEntry best;
                for (const auto& item : class_derates(run.cell, reference_delays(run, set))) {
                    if (!item.has_ratio || item.edge != edge) continue;
                    if (!found || item.ratio > best.ratio)
                        best = {item.ratio, item.arc, item.state, item.fresh_ns, item.aged_ns};
                    found = true;
                }
                if (!found)
                    throw InputError(run.cell + " at " + run.fresh_corner + ": no class of output edge " + edge +
                                     " has a ratio, so it has no derate table");
                row.push_back(best);
            }
            table.entries.push_back(row);
        }
        check_derate_table(table);
        tables.push_back(table);
    }
    return tables;
}

std::map<std::string, double> input_edge_factors(const LibCell& cell, const std::map<std::string, double>& by_output) {
    std::map<std::string, double> factors;
    for (const auto& arc : plan_arcs(cell)) {
        if (arc.timing_type == TimingType::three_state_disable) continue;
        for (const auto& [output, reading] : by_output)
            for (const auto& input : input_edges(arc.timing_type, arc.timing_sense, output))
                if (!factors.count(input) || reading > factors[input]) factors[input] = reading;
    }
    return factors;
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

const Corner& fresh_twin(const LibraryConfig& config, const Corner& aged) {
    for (const auto& corner : config.corners)
        if (!corner.aged() && corner.temperature_c == aged.temperature_c) return corner;
    throw InputError(config.path + ": aged corner " + aged.name + " has no fresh corner at " +
                     formatted("%g", aged.temperature_c) + " C to be derated against");
}

double stress_temperature(const LibraryConfig& config, const Chosen& chosen) {
    std::set<double> temperatures;
    for (const auto& name : chosen.corners) {
        const Corner& corner = config.corner(name);
        if (corner.aged()) temperatures.insert(corner.scenario->stress_temperature_c);
    }
    if (temperatures.empty()) throw InputError("derates: no aged corner is chosen, so there is nothing to derate");
    if (temperatures.size() > 1)
        throw InputError("derates: the chosen aged corners are stressed at different temperatures, and a derate "
                         "table holds one");
    return *temperatures.begin();
}

}  // namespace keld
