// ---------------------------------------------------------------------------
// derate_check.cpp  Derate tables against independent direct runs
// ---------------------------------------------------------------------------
#include "check/derate_check.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>

#include "ageing/scenario.h"
#include "base/errors.h"
#include "base/files.h"
#include "base/markdown.h"
#include "base/names.h"
#include "base/text.h"
#include "char/arcs.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/netlist_writer.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

bool same(double left, double right) { return std::fabs(left - right) <= 1e-9 * std::max(1.0, std::fabs(right)); }

std::string scenario_name(const DerateScenario& scenario) {
    return formatted("%g", scenario.years) + "y_dp" + formatted("%g", scenario.data_probability);
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

DerateJudgement judge_derate(double figure, double direct) {
    DerateJudgement judgement;
    judgement.difference = figure - direct;

    // NaN compares false, so a value that is not finite fails
    judgement.pass = std::isfinite(figure) && std::isfinite(direct) &&
                     std::fabs(judgement.difference) <= derate_check_limit;
    return judgement;
}

DirectRatio largest_ratio(const std::vector<ReferenceDelay>& delays, const std::string& edge,
                          std::optional<TimingType> timing_type, const std::string& what) {
    std::optional<DirectRatio> largest;
    for (const auto& delay : delays) {
        if (delay.edge != edge || (timing_type && delay.timing_type != *timing_type)) continue;
        const std::string where = what + ": " + delay.arc + " side " + delay.state;
        if (!std::isfinite(delay.fresh_ns) || !std::isfinite(delay.aged_ns))
            throw InputError(where + ": a direct delay is not finite");
        if (!(delay.fresh_ns > 0.0))
            throw InputError(where + ": the fresh delay " + formatted("%.6g", delay.fresh_ns) + " ns is not positive");
        const double ratio = delay.aged_ns / delay.fresh_ns;
        if (!largest || ratio > largest->ratio)
            largest = DirectRatio{ratio, delay.arc, delay.state, delay.fresh_ns, delay.aged_ns};
    }
    if (!largest) throw InputError(what + ": no direct delay of the " + edge + " edge");
    return *largest;
}

// ---------------------------------------------------------------------------
// Scenarios
// ---------------------------------------------------------------------------

std::vector<DerateScenario> checked_entries() {
    std::vector<DerateScenario> entries;
    for (double data_probability : {0.01, 0.05, 0.1, 0.5, 0.95, 0.99}) entries.push_back({10.0, data_probability});
    return entries;
}

// The four scenarios of the architecture, then three in the end intervals of
// the DP axis, where a reading linear in DP misses the model by about 0.02
// (clkinv_8 at 10 years and DP 0.999: 1.0262 by the rule, 1.0037 linear)
std::vector<DerateScenario> checked_readings() {
    return {{6.0, 0.97}, {4.0, 0.03}, {12.0, 0.4}, {1.5, 0.7}, {10.0, 0.001}, {10.0, 0.995}, {10.0, 0.999}};
}

std::vector<DerateScenario> direct_scenarios(const Scenario& corner_scenario) {
    std::set<DerateScenario> all;
    for (const auto& scenario : checked_entries()) all.insert(scenario);
    for (const auto& scenario : checked_readings()) all.insert(scenario);
    all.insert({corner_scenario.years, corner_scenario.data_probability});
    return {all.begin(), all.end()};
}

// ---------------------------------------------------------------------------
// Items
// ---------------------------------------------------------------------------

namespace {

const DerateTable* table_of(const std::vector<DerateTable>& tables, const std::string& edge) {
    for (const auto& table : tables)
        if (table.edge == edge) return &table;
    return nullptr;
}

std::optional<std::size_t> entry_index(const std::vector<double>& axis, double value) {
    for (std::size_t i = 0; i < axis.size(); ++i)
        if (same(axis[i], value)) return i;
    return std::nullopt;
}

// The direct ratio of the item's scenario, or the reason it has none
void add_direct(DerateItem& item, const std::map<DerateScenario, std::vector<ReferenceDelay>>& direct,
                std::optional<TimingType> timing_type) {
    const auto found = direct.find(item.scenario);
    if (found == direct.end()) {
        item.note = "no direct run of " + scenario_name(item.scenario);
        return;
    }
    try {
        const std::string what = "direct runs of " + scenario_name(item.scenario);
        item.direct = largest_ratio(found->second, item.edge, timing_type, what);
    } catch (const InputError& error) {
        item.note = error.what();
    }
}

void judge(DerateItem& item) {
    if (!item.has_figure || !item.direct || !item.note.empty()) {
        item.pass = false;
        return;
    }
    item.judgement = judge_derate(item.figure, item.direct->ratio);
    item.pass      = item.judgement.pass;
}

}  // namespace

std::vector<DerateItem> derate_items(const std::string& cell, const std::string& corner, const Scenario& scenario,
                                     const std::vector<DerateTable>& tables, const std::vector<ClassDerate>& classes,
                                     const std::map<DerateScenario, std::vector<ReferenceDelay>>& direct) {
    std::vector<DerateItem> items;
    const DerateScenario own{scenario.years, scenario.data_probability};
    for (const char* edge : {"rise", "fall"}) {
        DerateItem base;
        base.cell   = cell;
        base.corner = corner;
        base.edge   = edge;
        const DerateTable* table = table_of(tables, edge);

        // table entries
        for (const auto& entry : checked_entries()) {
            DerateItem item = base;
            item.kind     = "table entry";
            item.scenario = entry;
            const auto year = table ? entry_index(table->years, entry.years) : std::nullopt;
            const auto dp   = table ? entry_index(table->data_probabilities, entry.data_probability) : std::nullopt;
            add_direct(item, direct, std::nullopt);
            if (!table) item.note = "the derate file holds no " + std::string(edge) + " table";
            else if (!year || !dp) item.note = "the table has no entry at " + scenario_name(entry);
            else {
                item.has_figure = true;
                item.figure     = table->at(*year, *dp).ratio;
                item.figure_arc = table->at(*year, *dp).arc;
            }
            judge(item);
            items.push_back(item);
        }

        // class derates at the corner's own scenario
        std::set<TimingType> listed;
        for (const auto& derate : classes) {
            if (derate.edge != edge) continue;
            listed.insert(derate.timing_type);
            DerateItem item = base;
            item.kind       = std::string("class derate (") + liberty_name(derate.timing_type) + ")";
            item.scenario   = own;
            item.figure_arc = derate.arc;
            if (!derate.has_ratio && derate.timing_type == TimingType::three_state_disable) {
                item.judged     = false;
                item.pass       = true;
                item.has_figure = true;
                item.figure     = derate.shift_ps;
                item.note       = "no ratio, as every three_state_disable class gives its shift; the disable "
                                  "check judges its tables";
                items.push_back(item);
                continue;
            }
            add_direct(item, direct, derate.timing_type);
            item.has_figure = derate.has_ratio;
            item.figure     = derate.ratio;
            if (!derate.has_ratio) item.note = "the classes file gives a ratio class no ratio";
            judge(item);
            items.push_back(item);
        }

        // a ratio class that the direct runs find and the classes file lacks
        const auto found = direct.find(own);
        if (found != direct.end()) {
            std::set<TimingType> seen;
            for (const auto& delay : found->second)
                if (delay.edge == edge && !listed.count(delay.timing_type) && seen.insert(delay.timing_type).second) {
                    DerateItem item = base;
                    item.kind       = std::string("class derate (") + liberty_name(delay.timing_type) + ")";
                    item.scenario   = own;
                    item.figure_arc = delay.arc;
                    item.note       = "the classes file holds no such class";
                    judge(item);
                    items.push_back(item);
                }
        }

        // table readings between entries
        for (const auto& reading : checked_readings()) {
            DerateItem item = base;
            item.kind     = "table reading";
            item.scenario = reading;
            add_direct(item, direct, std::nullopt);
            if (!table) item.note = "the derate file holds no " + std::string(edge) + " table";
            else {
                try {
                    item.figure     = read_derate(*table, reading.years, reading.data_probability);
                    item.has_figure = true;
                } catch (const InputError& error) {
                    item.note = error.what();
                }
            }
            judge(item);
            items.push_back(item);
        }
    }
    return items;
}

std::string item_line(const DerateItem& item) {
    const std::string arc = item.direct ? item.direct->arc : item.figure_arc.empty() ? "-" : item.figure_arc;
    std::string line = std::string(!item.judged ? "not judged" : item.pass ? "pass" : "fail on") + " " +
                       short_name(item.cell) + " " + arc + " " + item.edge + " at DP " +
                       formatted("%g", item.scenario.data_probability) + ", " + formatted("%g", item.scenario.years) +
                       " y, " + item.corner + ": " + item.kind;
    if (!item.judged) return line + ", shift " + formatted("%+.3f", item.figure) + " ps, " + item.note;

    if (item.has_figure) line += " " + formatted("%.4f", item.figure);
    if (item.direct && item.note.empty()) {
        const DirectRatio& direct = *item.direct;
        line += ", direct " + formatted("%.4f", direct.ratio) + " (side " + direct.state + ", fresh " +
                formatted("%.3f", 1000 * direct.fresh_ns) + " ps, aged " + formatted("%.3f", 1000 * direct.aged_ns) +
                " ps), difference " + formatted("%+.4f", item.judgement.difference);
    } else {
        line += ", " + item.note;
    }
    return line + ", limit " + formatted("%g", derate_check_limit);
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

namespace {

struct Tally {
    std::size_t items      = 0;
    std::size_t misses     = 0;
    std::size_t not_judged = 0;
    std::size_t failures   = 0;   // inputs that could not be read or run
    std::vector<DerateItem> judged;
    std::vector<std::string> faults;
};

void input_fault(std::ostream& out, Tally& tally, const std::string& label, const std::string& message) {
    out << "fail  " << label << ": " << message << '\n';
    tally.faults.push_back(label + ": " + message);
    ++tally.failures;
}

// One cell at one aged corner: its files, its decks and where their jobs sit
struct CellPlan {
    std::string cell;
    const DerateCheckCorner* corner = nullptr;
    std::vector<DerateTable> tables;
    std::vector<ClassDerate> classes;
    std::vector<DeratePoint> points;
    std::size_t fresh_job = 0;
    std::map<DerateScenario, std::size_t> aged_jobs;
};

std::vector<DerateTable> read_tables(const DerateCheckSetup& setup, const DerateCheckCorner& corner,
                                     const std::string& cell) {
    const std::string path = derate_table_path(setup.build, corner.fresh_twin, cell);
    std::vector<DerateTable> tables = read_derate_file(path);
    for (const char* edge : {"rise", "fall"}) {
        int count = 0;
        for (const auto& table : tables) count += table.edge == edge ? 1 : 0;
        if (count != 1) throw InputError(path + ": " + std::to_string(count) + " " + edge + " tables, not one");
    }
    for (const auto& table : tables) {
        if (full_cell_name(table.cell) != cell)
            throw InputError(path + ": a table of " + table.cell + ", not of " + cell);
        if (!same(table.temperature_c, corner.temperature_c))
            throw InputError(path + ": the " + table.edge + " table is timed at " + formatted("%g", table.temperature_c) +
                             " C, not at the corner's " + formatted("%g", corner.temperature_c) + " C");
        if (!same(table.stress_temperature_c, corner.scenario.stress_temperature_c))
            throw InputError(path + ": the " + table.edge + " table is stressed at " +
                             formatted("%g", table.stress_temperature_c) + " C, not at the scenario's " +
                             formatted("%g", corner.scenario.stress_temperature_c) + " C");
    }
    return tables;
}

std::vector<ClassDerate> classes_of(const std::vector<ClassDerate>& all, const DerateCheckSetup& setup,
                                    const DerateCheckCorner& corner, const std::string& cell) {
    const std::string path = class_derate_path(setup.build, corner.name);
    std::vector<ClassDerate> classes;
    for (const auto& derate : all) {
        if (full_cell_name(derate.cell) != cell) continue;
        if (derate.corner != corner.name || derate.fresh_corner != corner.fresh_twin)
            throw InputError(path + ": a class of " + cell + " is of " + derate.corner + " against " +
                             derate.fresh_corner + ", not of " + corner.name + " against " + corner.fresh_twin);
        classes.push_back(derate);
    }
    if (classes.empty()) throw InputError(path + ": no class of " + cell);
    return classes;
}

std::vector<std::string> netlist_header(const DerateCheckSetup& setup, const DerateCheckCorner& corner,
                                        const std::string& cell, const std::optional<DerateScenario>& scenario,
                                        const std::string& labels) {
    std::vector<std::string> lines = {"KELD derate check netlist of " + cell + ", written by keld check derates."};
    if (!scenario) {
        lines.push_back("Fresh netlist: the kit's subcircuit unchanged.");
        return lines;
    }
    lines.push_back(formatted("%g", scenario->years) + " years at data probability " +
                    formatted("%g", scenario->data_probability) + " on every input, stressed at " +
                    formatted("%g", corner.scenario.stress_temperature_c) + " C; alpha from the gate labels of " +
                    labels + ".");
    lines.push_back("NBTI exponent n = " + setup.params.selected + "; parameter file " + setup.params.path +
                    ", SHA-256 " + setup.params.sha256 + ".");
    lines.push_back(assumed_notice);
    return lines;
}

// Reads the cell's files, writes its netlists and adds its decks to the jobs
CellPlan plan_cell(const DerateCheckSetup& setup, const DerateCheckCorner& corner, const std::string& cell,
                   const KitLibrary& library, const std::vector<ClassDerate>& all_classes, std::vector<DeckJob>& jobs) {
    CellPlan plan;
    plan.cell    = cell;
    plan.corner  = &corner;
    plan.tables  = read_tables(setup, corner, cell);
    plan.classes = classes_of(all_classes, setup, corner, cell);

    // kit cell, labels and points
    const std::string labels_path = setup.label_folder + "/" + short_name(cell) + ".toml";
    const GateLabels labels       = read_gate_labels(labels_path);
    const Subckt netlist          = read_subckt(setup.kit_spice, cell);
    const auto kit_cell           = library.cells.find(cell);
    if (kit_cell == library.cells.end()) throw InputError(setup.kit_liberty + ": no cell " + cell);
    const std::vector<std::string> inputs = kit_cell->second.input_pins();
    check_gate_labels(labels, netlist, inputs);

    // the output's own capacitance in the fresh twin's written Liberty
    const std::string fresh_liberty = setup.build.liberty(corner.fresh_twin);
    const KitLibrary written        = read_liberty(fresh_liberty, {cell});
    std::map<std::string, PinCapacitance> own;
    for (const auto& pin : kit_cell->second.pins)
        if (pin.direction == "output") own[pin.name] = own_capacitance(written.cells.at(cell), pin.name);
    plan.points = derate_points(kit_cell->second, own);

    DerateDeck deck;
    deck.cell          = cell;
    deck.inputs        = inputs;
    deck.temperature_c = corner.temperature_c;
    deck.points        = plan.points;
    for (const auto& pin : kit_cell->second.pins)
        if (pin.direction == "output") deck.outputs.push_back(pin.name);
    for (const auto& port : netlist.ports) deck.ports.push_back(deck_net(port));

    // netlists and decks, fresh first
    const std::string folder = setup.netlist_folder + "/" + corner.name + "/" + short_name(cell);
    std::vector<std::optional<DerateScenario>> runs = {std::nullopt};
    for (const auto& scenario : direct_scenarios(corner.scenario)) runs.push_back(scenario);
    for (const auto& scenario : runs) {
        const std::string name = scenario ? scenario_name(*scenario) : "fresh";
        const std::string path = fs::absolute(folder + "/" + name + ".sp").string();
        const std::vector<std::string> header = netlist_header(setup, corner, cell, scenario, labels_path);
        if (!scenario) {
            write_fresh_netlist(path, netlist, header);
        } else {
            std::map<std::string, double> probability;
            for (const auto& pin : inputs) probability[pin] = scenario->data_probability;
            std::map<std::string, InstanceAgeing> ageing;
            for (const auto& [instance, alpha] : labelled_alpha(labels, inputs, probability)) {
                try {
                    const Stress stress{alpha, scenario->years, corner.scenario.stress_temperature_c};
                    ageing[instance] = {alpha, alpha == 0.0 ? 0.0 : delta_vth(setup.params, stress)};
                } catch (const ModelError& error) {
                    throw InputError(labels_path + ": " + instance + " at " + name + ": " + error.what());
                }
            }
            write_aged_netlist(path, netlist, ageing, header);
        }
        deck.name    = "check_derates/" + corner.name + "/" + short_name(cell) + "/" + name;
        deck.netlist = path;
        if (scenario) plan.aged_jobs[*scenario] = jobs.size();
        else plan.fresh_job = jobs.size();
        jobs.push_back(check_derate_job(deck, setup.template_text, setup.vdd, setup.runner.model_lib,
                                        setup.cache_inputs));
    }
    return plan;
}

// Fresh and aged delays of every point, by scenario; none without results
std::map<DerateScenario, std::vector<ReferenceDelay>> direct_delays(const CellPlan& plan,
                                                                    const std::vector<DeckResult>& results) {
    std::map<DerateScenario, std::vector<ReferenceDelay>> direct;
    if (results.empty()) return direct;
    const std::vector<double> fresh = derate_deck_delays(results.at(plan.fresh_job), plan.points.size());
    for (const auto& [scenario, job] : plan.aged_jobs) {
        const std::vector<double> aged = derate_deck_delays(results.at(job), plan.points.size());
        std::vector<ReferenceDelay>& delays = direct[scenario];
        for (std::size_t k = 0; k < plan.points.size(); ++k) {
            const DeratePoint& point = plan.points[k];
            delays.push_back({point.arc(), point.side.empty() ? "-" : format_state(point.side), point.timing_type,
                              point.edge(), fresh[k], aged[k]});
        }
    }
    return direct;
}

int check_derates(const DerateCheckSetup& setup, std::ostream& out, Tally& tally) {
    if (setup.corners.empty()) {
        std::string corners;
        for (const auto& corner : setup.corners_chosen) corners += (corners.empty() ? "" : ", ") + corner;
        out << "fail  derate check: no aged corner is chosen (" << corners << "), so nothing is judged\n";
        return 1;
    }

    // kit cells, read once
    std::set<std::string> cells;
    for (const auto& corner : setup.corners) cells.insert(corner.cells.begin(), corner.cells.end());
    KitLibrary library;
    std::string kit_fault;
    try {
        library = read_liberty(setup.kit_liberty, {cells.begin(), cells.end()});
    } catch (const InputError& error) {
        kit_fault = error.what();
    }

    // files, netlists and decks of every cell that can be read
    std::vector<CellPlan> plans;
    std::vector<DeckJob> jobs;
    for (const auto& corner : setup.corners) {
        std::vector<ClassDerate> classes;
        std::string classes_fault;
        try {
            classes = read_class_derates(class_derate_path(setup.build, corner.name));
        } catch (const InputError& error) {
            classes_fault = error.what();
        }
        for (const auto& cell : corner.cells) {
            const std::string label = short_name(cell) + " " + corner.name;
            if (!kit_fault.empty() || !classes_fault.empty()) {
                input_fault(out, tally, label, kit_fault.empty() ? classes_fault : kit_fault);
                continue;
            }
            try {
                plans.push_back(plan_cell(setup, corner, cell, library, classes, jobs));
            } catch (const InputError& error) {
                input_fault(out, tally, label, error.what());
            }
        }
    }

    // direct runs
    std::vector<DeckResult> results;
    if (!jobs.empty()) {
        try {
            results = run_decks(jobs, setup.runner);
        } catch (const RunError& error) {
            input_fault(out, tally, "derate check", error.what());
        }
    }

    // judgement of every cell that was planned
    for (const auto& plan : plans) {
        const DerateCheckCorner& corner = *plan.corner;
        const auto direct = direct_delays(plan, results);
        const auto items  = derate_items(plan.cell, corner.name, corner.scenario, plan.tables, plan.classes, direct);
        for (const auto& item : items) {
            out << item_line(item) << '\n';
            tally.judged.push_back(item);
            ++tally.items;
            if (!item.judged) ++tally.not_judged;
            else if (!item.pass) ++tally.misses;
        }
    }

    // verdict
    if (tally.misses == 0 && tally.failures == 0 && tally.items > tally.not_judged) {
        out << "derate check: pass, " << tally.items - tally.not_judged << " items, " << tally.not_judged
            << " not judged\n";
        return 0;
    }
    out << "derate check: fail, " << tally.misses << " of " << tally.items - tally.not_judged << " items missed, "
        << tally.failures << (tally.failures == 1 ? " input" : " inputs") << " not read or run\n";
    return 1;
}

}  // namespace

int run_check_derates(const DerateCheckSetup& setup, std::ostream& out, const std::string& report) {
    Tally tally;
    const int status = check_derates(setup, out, tally);
    if (!report.empty()) {
        replace_file(report, derate_check_report(tally.judged, tally.faults));
        out << "derate check: report written to " << report << '\n';
    }
    return status;
}

std::string derate_check_report(const std::vector<DerateItem>& items, const std::vector<std::string>& faults) {
    // one row a cell and corner: its count and its largest difference
    struct Summary {
        std::string cell, corner;
        std::size_t judged = 0, passed = 0, not_judged = 0;
        const DerateItem* largest = nullptr;
    };
    std::vector<Summary> rows;
    std::size_t judged = 0, passed = 0;
    for (const auto& item : items) {
        auto row = std::find_if(rows.begin(), rows.end(),
                                [&](const Summary& found) { return found.cell == item.cell && found.corner == item.corner; });
        if (row == rows.end()) {
            rows.push_back({item.cell, item.corner});
            row = rows.end() - 1;
        }
        if (!item.judged) {
            ++row->not_judged;
            continue;
        }
        ++row->judged;
        ++judged;
        if (item.pass) {
            ++row->passed;
            ++passed;
        }
        const bool measured = item.direct && item.note.empty() && item.has_figure;
        if (measured && (!row->largest ||
                         std::fabs(item.judgement.difference) > std::fabs(row->largest->judgement.difference)))
            row->largest = &item;
    }
    auto scenario = [](const DerateItem& item) {
        return formatted("%g", item.scenario.years) + " y, DP " + formatted("%g", item.scenario.data_probability);
    };
    MarkdownTable summary({"Cell", "Corner", "Items judged", "Passed", "Not judged", "Largest difference",
                           "Its item"});
    for (const auto& row : rows)
        summary.add_row({short_name(row.cell), row.corner, std::to_string(row.judged), std::to_string(row.passed),
                         std::to_string(row.not_judged),
                         row.largest ? formatted("%+.4f", row.largest->judgement.difference) : "none",
                         row.largest ? row.largest->kind + " " + row.largest->edge + " at " + scenario(*row.largest) +
                                           " (" + formatted("%.4f", row.largest->figure) + " against " +
                                           formatted("%.4f", row.largest->direct->ratio) + ")"
                                     : "none"});

    std::string text = "The derate check judged " + std::to_string(judged) + " items, of which " +
                       std::to_string(passed) + " passed within " + formatted("%g", derate_check_limit) + ", and left " +
                       std::to_string(items.size() - judged) +
                       " not judged. Each item's KELD figure is a table entry, a table reading by the interpolation "
                       "rule or a scalar class derate, and its direct ratio the largest aged-over-fresh delay ratio "
                       "of the check's own decks at the reference point. The table below gives, per cell and aged "
                       "corner, the count and the item of largest difference.\n\n";
    text += summary.text();

    // every item that did not pass, with its reason
    MarkdownTable others({"Result", "Cell", "Corner", "Output edge", "Item", "Scenario", "KELD figure",
                          "Direct ratio or reason"});
    for (const auto& item : items) {
        if (item.judged && item.pass) continue;
        const bool direct = item.direct && item.note.empty();
        others.add_row({item.judged ? "fail" : "not judged", short_name(item.cell), item.corner, item.edge, item.kind,
                        scenario(item),
                        !item.judged ? "shift " + formatted("%+.3f", item.figure) + " ps"
                                     : item.has_figure ? formatted("%.4f", item.figure) : "none",
                        direct ? formatted("%.4f", item.direct->ratio) : item.note});
    }
    if (others.rows() > 0) text += "\nThe items below did not pass, each with its figure and reason.\n\n" + others.text();
    if (!faults.empty()) {
        text += "\nThe inputs below could not be read or run, and the check failed on them:\n\n";
        for (const auto& fault : faults) text += "- " + fault + "\n";
    }
    return text;
}

DerateCheckSetup derate_check_setup(const LibraryConfig& config, const Chosen& chosen, const BuildPaths& build) {
    DerateCheckSetup setup;
    setup.corners_chosen = chosen.corners;
    for (const auto& name : chosen.corners) {
        const Corner& corner = config.corner(name);
        if (!corner.aged()) continue;
        std::vector<std::string> twins;
        for (const auto& other : config.corners)
            if (!other.aged() && same(other.temperature_c, corner.temperature_c)) twins.push_back(other.name);
        if (twins.size() != 1)
            throw InputError(config.path + ": aged corner " + name + " has " + std::to_string(twins.size()) +
                             " fresh corners at " + formatted("%g", corner.temperature_c) + " C, not one");
        setup.corners.push_back({name, twins.front(), corner.temperature_c, *corner.scenario, chosen.cells_at(name)});
    }

    const KitPaths kit = kit_paths();
    setup.build          = build;
    setup.netlist_folder = build.owner() + "/check/derates";
    setup.kit_spice      = kit.spice;
    setup.kit_liberty    = kit.liberty_tt;
    setup.params         = read_nbti_params(config.parameters);
    setup.vdd            = config.vdd;

    // The kit's release file keys the cache where the kit has one
    setup.template_text = read_file_bytes(derate_check_template);
    if (!kit.version_file.empty()) setup.cache_inputs.push_back(kit.version_file);

    setup.runner = build_runner(build, kit.model_lib, "derate check");
    return setup;
}

}  // namespace keld
