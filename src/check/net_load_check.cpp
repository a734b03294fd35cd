// ---------------------------------------------------------------------------
// net_load_check.cpp  Output tables read at the net's load
// ---------------------------------------------------------------------------
#include "check/net_load_check.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>

#include <toml++/toml.hpp>

#include "base/errors.h"
#include "base/files.h"
#include "base/names.h"
#include "base/text.h"
#include "base/toml_input.h"
#include "char/tables.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "sim/deck_kinds.h"
#include "timing/interp.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

const char* const kind_names[] = {"combinational", "three_state_enable", "three_state_disable"};

std::string kind_list() { return "combinational, three_state_enable or three_state_disable"; }

DeckKind deck_kind_of(TimingType kind) {
    switch (kind) {
        case TimingType::combinational:       return DeckKind::combinational;
        case TimingType::three_state_enable:  return DeckKind::three_state_enable;
        case TimingType::three_state_disable: return DeckKind::three_state_disable;
        case TimingType::other:               break;
    }
    throw InputError(std::string("timing type ") + liberty_name(kind) + " is no kind of the net-load check");
}

// A key of one [[point]] that must be a string
std::string row_text(const std::string& path, const toml::table& entry, const toml::node& node, const char* key) {
    const toml::node* value = entry.get(key);
    if (!value) throw InputError(toml_place(path, node) + ": point has no " + key);
    const auto text = value->value<std::string>();
    if (!value->is_string() || !text || trim(*text).empty())
        throw InputError(toml_place(path, *value) + ": point." + key + " is not a name");
    return *text;
}

// A key of one [[point]] that must be a positive number
double row_number(const std::string& path, const toml::table& entry, const toml::node& node, const char* key) {
    const toml::node* value = entry.get(key);
    if (!value) throw InputError(toml_place(path, node) + ": point has no " + key);
    if (!value->is_number()) throw InputError(toml_place(path, *value) + ": point." + key + " is not a number");
    const double number = *value->value<double>();
    if (!(number > 0) || !std::isfinite(number))
        throw InputError(toml_place(path, *value) + ": point." + key + " " + formatted("%.10g", number) +
                         " is not positive");
    return number;
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

NetLoadJudgement judge_net_load(double table_ns, double direct_ns) {
    return judge_disable(table_ns, direct_ns);
}

// ---------------------------------------------------------------------------
// Case files
// ---------------------------------------------------------------------------

NetLoadCase read_net_load_case(const std::string& path) {
    if (!fs::is_regular_file(path)) throw InputError(path + ": no net-load case file");
    const toml::table root = read_toml_file(path);
    reject_unknown_keys(path, root, {"cell", "point"}, "");

    NetLoadCase file;
    file.path = path;
    const auto cell = root["cell"].value<std::string>();
    if (!root["cell"].is_string() || !cell || trim(*cell).empty()) throw InputError(path + ": no cell name");
    file.cell = *cell;

    const toml::array* points = root["point"].as_array();
    if (!points || points->empty()) throw InputError(path + ": no [[point]] entries");
    for (const auto& node : *points) {
        const toml::table* entry = node.as_table();
        if (!entry) throw InputError(toml_place(path, node) + ": point is not a table");
        reject_unknown_keys(path, *entry, {"kind", "related_pin", "output", "slew_ns", "external_pf"}, "point.");

        NetLoadRow row;
        row.line = static_cast<int>(node.source().begin.line);
        const std::string kind = row_text(path, *entry, node, "kind");
        if (kind == kind_names[0]) row.kind = TimingType::combinational;
        else if (kind == kind_names[1]) row.kind = TimingType::three_state_enable;
        else if (kind == kind_names[2]) row.kind = TimingType::three_state_disable;
        else
            throw InputError(toml_place(path, *entry->get("kind")) + ": unknown kind '" + kind + "', not " +
                             kind_list());
        row.related_pin = row_text(path, *entry, node, "related_pin");
        row.output      = row_text(path, *entry, node, "output");
        row.slew_ns     = row_number(path, *entry, node, "slew_ns");
        row.external_pf = row_number(path, *entry, node, "external_pf");
        file.rows.push_back(row);
    }
    return file;
}

// ---------------------------------------------------------------------------
// Table reading
// ---------------------------------------------------------------------------

const std::vector<std::string>& net_load_tables(TimingType kind) {
    return deck_kind(deck_kind_of(kind)).tables;
}

double table_own_capacitance(const Pin& output, const std::string& table, const std::string& where) {
    if (!is_table_name(table)) throw InputError(where + ": " + table + " is not a timing table");
    if (output.three_state.empty()) return 0.0;
    const bool rise       = is_rise_table(table);
    const double value    = rise ? output.rise_capacitance : output.fall_capacitance;
    const char* attribute = rise ? "rise_capacitance" : "fall_capacitance";
    if (!(value > 0) || !std::isfinite(value))
        throw InputError(where + ": pin " + output.name + " has no positive " + attribute + " (read " +
                         formatted("%.10g", value) + " pF), which a timing tool adds to the net under " + table);
    return value;
}

const TimingGroup& row_group(const Pin& output, const NetLoadRow& row, const std::string& where) {
    const TimingGroup* found = nullptr;
    std::size_t count = 0;
    for (const auto& group : output.timing)
        if (group.timing_type == row.kind && group.related_pin == row.related_pin) {
            found = &group;
            ++count;
        }
    if (count != 1)
        throw InputError(where + ": pin " + output.name + " has " + std::to_string(count) + " " +
                         liberty_name(row.kind) + " groups related to " + row.related_pin + ", not one");
    return *found;
}

std::vector<NetLoadReading> read_net_load_tables(const KitLibrary& written, const std::string& path,
                                                 const std::string& cell, const NetLoadRow& row) {
    const auto found_cell = written.cells.find(cell);
    if (found_cell == written.cells.end()) throw InputError(path + ": no cell " + cell);
    const Pin* output = found_cell->second.find_pin(row.output);
    if (!output || output->direction != "output")
        throw InputError(path + ": " + cell + " has no output pin " + row.output);
    const std::string where  = path + ": " + cell + " " + row.arc() + " " + liberty_name(row.kind);
    const TimingGroup& group = row_group(*output, row, where);

    std::vector<NetLoadReading> readings;
    for (const auto& name : net_load_tables(row.kind)) {
        const auto found = group.tables.find(name);
        if (found == group.tables.end()) throw InputError(where + ": no " + name + " table");
        NetLoadReading reading;
        reading.table  = name;
        reading.own_pf = table_own_capacitance(*output, name, where);
        reading.net_pf = row.external_pf + reading.own_pf;
        try {
            reading.table_ns = interpolate(found->second, row.slew_ns, reading.net_pf);
        } catch (const InputError& error) {
            throw InputError(where + ": " + name + ": " + error.what());
        }
        readings.push_back(reading);
    }
    return readings;
}

// ---------------------------------------------------------------------------
// Direct runs
// ---------------------------------------------------------------------------

const ArcPlan& row_arc(const std::vector<ArcPlan>& arcs, const NetLoadRow& row, const std::string& where) {
    const ArcPlan* found = nullptr;
    std::size_t count = 0;
    for (const auto& arc : arcs)
        if (arc.output == row.output && arc.related_pin == row.related_pin && arc.timing_type == row.kind) {
            found = &arc;
            ++count;
        }
    if (count != 1)
        throw InputError(where + ": the kit gives " + std::to_string(count) + " " + liberty_name(row.kind) + " arcs " +
                         row.arc() + ", not one");
    return *found;
}

std::vector<DeratePoint> net_load_derate_points(const LibCell& kit_cell, const NetLoadRow& row,
                                                const std::string& where) {
    std::vector<DeratePoint> points;
    for (auto point : derate_points(kit_cell, {})) {
        if (point.related_pin != row.related_pin || point.output != row.output || point.timing_type != row.kind)
            continue;
        point.slew_ns = row.slew_ns;
        point.load_pf = row.external_pf;
        points.push_back(point);
    }
    if (points.empty())
        throw InputError(where + ": the derate check's deck gives no " + liberty_name(row.kind) + " point of " +
                         row.arc());
    return points;
}

std::vector<DisablePoint> net_load_disable_points(const ArcPlan& arc, const std::string& data_pin,
                                                  const NetLoadRow& row, const std::string& where) {
    std::vector<DisablePoint> points;
    for (std::size_t state = 0; state < arc.side_states.size(); ++state) {
        const PinState& side = arc.side_states[state];
        const auto level     = side.find(data_pin);
        if (side.size() != 1 || level == side.end())
            throw InputError(where + ": side state " + format_state(side) + " gives no level to the data input " +
                             data_pin + " alone");
        if (state >= arc.driven_levels.size()) throw InputError(where + ": a side state without a driven level");

        DisablePoint point;
        point.table      = arc.driven_levels[state] == 0 ? "cell_rise" : "cell_fall";
        point.place      = "case";
        point.slew_ns    = row.slew_ns;
        point.load_pf    = row.external_pf;
        point.data_level = level->second;
        points.push_back(point);
    }
    if (points.empty()) throw InputError(where + ": the kit arc has no side state");
    return points;
}

std::vector<DirectEdge> derate_point_edges(const ArcPlan& arc, const std::vector<DeratePoint>& points,
                                           const std::string& where) {
    std::vector<DirectEdge> edges;
    for (const auto& point : points) {
        const auto found = std::find(arc.side_states.begin(), arc.side_states.end(), point.side);
        if (found == arc.side_states.end())
            throw InputError(where + ": a point of side state " + format_state(point.side) + ", which the kit arc " +
                             arc.name() + " lacks");
        DirectEdge edge;
        edge.state = static_cast<int>(found - arc.side_states.begin());
        edge.rise  = point.output_rises;
        edges.push_back(edge);
    }
    return edges;
}

double direct_value(const std::vector<DirectEdge>& edges, std::size_t state_count, const NetLoadRow& row,
                    const std::string& table) {
    ArcResults results;
    for (const auto& edge : edges) {
        if (edge.state < 0 || static_cast<std::size_t>(edge.state) >= state_count)
            throw InputError(row.arc() + ": a direct edge of side state " + std::to_string(edge.state) +
                             ", which the arc does not hold");
        PointResult& stored = results[point_key(edge.state, row.slew_ns, row.external_pf)];
        (edge.rise ? stored.rise : stored.fall) = edge.value;
    }
    return table_entry(results, state_count, table, row.slew_ns, row.external_pf);
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

namespace {

// One row of one cell at one corner, planned for its run
struct PlannedRow {
    std::string cell;
    std::string corner;
    NetLoadRow row;
    std::vector<NetLoadReading> readings;
    std::size_t state_count = 0;        // side states of the kit arc
    std::vector<DirectEdge> edges;      // one a deck point, values filled by the run
    DeckJob job;
};

struct Tally {
    std::size_t items = 0;
    std::vector<std::string> verdicts;      // one line per failing item or input
};

std::string row_label(const std::string& cell, const std::string& corner, const NetLoadRow& row) {
    return short_name(cell) + " " + corner + " " + liberty_name(row.kind) + " " + row.arc();
}

std::string point_text(const NetLoadRow& row) {
    return liberty_name(row.kind) + std::string(", slew ") + formatted("%.6g", row.slew_ns) + " ns, external " +
           formatted("%.6g", row.external_pf) + " pF";
}

void input_fault(std::ostream& out, Tally& tally, const std::string& label, const std::string& what,
                 const std::string& message) {
    out << label << "  " << message << "  fail\n";
    tally.verdicts.push_back("net-load check: fail on " + what + ": not read or run");
}

void run_fault(std::ostream& out, Tally& tally, const std::string& message) {
    out << "net-load check  " << message << "  fail\n";
    tally.verdicts.push_back("net-load check: fail: the direct runs did not finish");
}

// The written Liberty must measure as the check decks do: delays from 50% to
// 50% and transitions from 20% to 80%
void check_header(const LibHeader& written, const std::string& path) {
    if (lower(written.time_unit) != "1ns") throw InputError(path + ": time_unit '" + written.time_unit + "' is not 1ns");
    if (lower(written.capacitive_load_unit) != "pf" || written.capacitive_load_value != 1.0)
        throw InputError(path + ": capacitive_load_unit is not 1 pf");
    const bool same = written.input_threshold_pct_rise == 50 && written.input_threshold_pct_fall == 50 &&
                      written.output_threshold_pct_rise == 50 && written.output_threshold_pct_fall == 50 &&
                      written.slew_lower_threshold_pct_rise == 20 && written.slew_upper_threshold_pct_rise == 80 &&
                      written.slew_lower_threshold_pct_fall == 20 && written.slew_upper_threshold_pct_fall == 80;
    if (!same)
        throw InputError(path + ": its thresholds are not 50% for delays and 20% and 80% for transitions, as the "
                                "check decks measure");
}

// What the decks of one cell at one corner are built from
struct CellDecks {
    const LibCell* kit_cell     = nullptr;
    const Subckt* kit_netlist   = nullptr;
    const LibCell* written_cell = nullptr;
    const std::vector<ArcPlan>* arcs = nullptr;
    const NetLoadCorner* corner = nullptr;
    std::string netlist;                // the set's netlist of the corner
};

// One row: its tables from the written Liberty and its deck
PlannedRow plan_row(const NetLoadCheckSetup& setup, const KitLibrary& written, const CellDecks& cell,
                    const NetLoadRow& row, std::size_t number) {
    const std::string& name = cell.kit_cell->name;
    const std::string where = cell.corner->liberty + ": " + name + " " + row.arc() + " " + liberty_name(row.kind);
    PlannedRow planned;
    planned.cell     = name;
    planned.corner   = cell.corner->name;
    planned.row      = row;
    planned.readings = read_net_load_tables(written, cell.corner->liberty, name, row);

    const ArcPlan& arc  = row_arc(*cell.arcs, row, name);
    planned.state_count = arc.side_states.size();
    const std::string deck_name = "check_net_load/" + cell.corner->name + "/" + short_name(name) + "/point" +
                                  std::to_string(number) + "_" + row.arc() + "_" + liberty_name(row.kind);

    // disable: the disable check's deck of the written group
    if (row.kind == TimingType::three_state_disable) {
        const Pin& output = *cell.written_cell->find_pin(row.output);
        const DisableCorner corner{cell.corner->name, cell.corner->temperature_c, cell.corner->liberty,
                                   setup.build.netlists() + "/" + cell.corner->name, {name}};
        DisableDeck deck = disable_group_deck(*cell.written_cell, output, row_group(output, row, where), corner, where);
        deck.name   = deck_name;
        deck.points = net_load_disable_points(arc, deck.data_pin, row, where);
        for (std::size_t k = 0; k < deck.points.size(); ++k)
            planned.edges.push_back({static_cast<int>(k), deck.points[k].rises(), {}});
        planned.job = check_disable_job(deck, setup.disable_deck_text, setup.vdd, setup.runner.model_lib,
                                        setup.cache_inputs);
        return planned;
    }

    // combinational and enable: the derate check's deck
    DerateDeck deck;
    deck.name          = deck_name;
    deck.cell          = name;
    deck.netlist       = fs::absolute(cell.netlist).string();
    deck.inputs        = cell.kit_cell->input_pins();
    deck.temperature_c = cell.corner->temperature_c;
    deck.points        = net_load_derate_points(*cell.kit_cell, row, where);
    for (const auto& pin : cell.kit_cell->pins)
        if (pin.direction == "output") deck.outputs.push_back(pin.name);
    for (const auto& port : cell.kit_netlist->ports) deck.ports.push_back(deck_net(port));
    planned.edges = derate_point_edges(arc, deck.points, where);
    planned.job   = check_derate_job(deck, setup.derate_deck_text, setup.vdd, setup.runner.model_lib,
                                     setup.cache_inputs);
    return planned;
}

// The delays and transitions of a row's run, into its edges
void read_run(PlannedRow& planned, const DeckResult& result) {
    const std::size_t points = planned.edges.size();
    if (planned.row.kind == TimingType::three_state_disable) {
        const std::vector<double> delays = disable_deck_delays(result, points);
        for (std::size_t k = 0; k < points; ++k) planned.edges[k].value = {delays[k], 0.0};
        return;
    }
    const std::vector<double> delays      = derate_deck_delays(result, points);
    const std::vector<double> transitions = derate_deck_transitions(result, points);
    for (std::size_t k = 0; k < points; ++k) planned.edges[k].value = {delays[k], transitions[k]};
}

void print_item(std::ostream& out, const PlannedRow& planned, const NetLoadReading& reading, double direct_ns,
                const NetLoadJudgement& judgement) {
    out << row_label(planned.cell, planned.corner, planned.row) << ' ' << reading.table << "  slew "
        << formatted("%.6g", planned.row.slew_ns) << " ns  external " << formatted("%.6g", planned.row.external_pf)
        << " pF  net " << formatted("%.6g", reading.net_pf) << " pF  table " << formatted("%.5f", reading.table_ns)
        << " ns  direct " << formatted("%.5f", direct_ns) << " ns  error "
        << formatted("%+.3f", 1000 * judgement.error_ns) << " ps  limit " << formatted("%.3f", 1000 * judgement.limit_ns)
        << " ps  " << (judgement.pass ? "pass" : "fail") << '\n';
}

}  // namespace

int run_check_net_load(const NetLoadCheckSetup& setup, std::ostream& out) {
    Tally tally;

    // case files of the chosen cells
    std::map<std::string, NetLoadCase> cases;
    std::vector<std::string> case_cells;
    for (const auto& cell : setup.cells) {
        const std::string path = setup.case_folder + "/" + short_name(cell) + ".toml";
        if (!fs::exists(path)) continue;
        try {
            NetLoadCase file = read_net_load_case(path);
            if (file.cell != cell) throw InputError(path + ": points of " + file.cell + ", not of " + cell);
            cases.emplace(cell, std::move(file));
        } catch (const InputError& error) {
            input_fault(out, tally, short_name(cell), short_name(cell), error.what());
        }
        case_cells.push_back(cell);
    }
    if (case_cells.empty()) {
        std::string cells;
        for (const auto& cell : setup.cells) cells += (cells.empty() ? "" : ", ") + short_name(cell);
        out << "net-load check: no chosen cell (" << cells << ") has a case file in " << setup.case_folder
            << ", so nothing is judged  fail\n";
        return 1;
    }

    // kit cells, their subcircuits and their arcs
    KitLibrary library;
    std::map<std::string, Subckt> subckts;
    std::map<std::string, std::vector<ArcPlan>> arcs;
    try {
        const KitPaths kit = kit_paths();
        library            = read_liberty(kit.liberty_tt, case_cells);
        for (const auto& [cell, file] : cases) {
            subckts[cell] = read_subckt(kit.spice, cell);
            arcs[cell]    = plan_arcs(library.cells.at(cell));
        }
    } catch (const InputError& error) {
        out << "net-load check: the kit cannot be read: " << error.what() << "  fail\n";
        return 1;
    }

    // tables and decks of every row that can be read
    std::vector<PlannedRow> planned;
    for (const auto& corner : setup.corners) {
        std::vector<std::string> cells;
        for (const auto& cell : corner.cells)
            if (cases.count(cell)) cells.push_back(cell);
        if (cells.empty()) continue;

        KitLibrary written;
        std::string fault;
        try {
            written = read_liberty(corner.liberty, cells);
            check_header(written.header, corner.liberty);
        } catch (const InputError& error) {
            fault = error.what();
        }
        for (const auto& cell : cells) {
            const NetLoadCase& file = cases.at(cell);
            CellDecks decks;
            decks.kit_cell    = &library.cells.at(cell);
            decks.kit_netlist = &subckts.at(cell);
            decks.arcs        = &arcs.at(cell);
            decks.corner      = &corner;
            decks.netlist     = setup.build.netlist(corner.name, cell);
            for (std::size_t number = 0; number < file.rows.size(); ++number) {
                const NetLoadRow& row   = file.rows[number];
                const std::string label = row_label(cell, corner.name, row);
                const std::string what  = short_name(cell) + " " + row.arc() + " at " + corner.name + " (" +
                                         point_text(row) + ")";
                try {
                    if (!fault.empty()) throw InputError(fault);
                    if (!fs::is_regular_file(decks.netlist)) throw InputError(decks.netlist + ": no netlist of " + cell);
                    const auto found = written.cells.find(cell);
                    if (found == written.cells.end()) throw InputError(corner.liberty + ": no cell " + cell);
                    decks.written_cell = &found->second;
                    planned.push_back(plan_row(setup, written, decks, row, number));
                } catch (const InputError& error) {
                    input_fault(out, tally, label, what, file.path + ":" + std::to_string(row.line) + ": " + error.what());
                }
            }
        }
    }

    // direct runs
    std::vector<DeckJob> jobs;
    std::vector<DeckResult> results;
    try {
        for (const auto& row : planned) jobs.push_back(row.job);
        if (!jobs.empty()) results = run_decks(jobs, setup.runner);
    } catch (const InputError& error) {
        run_fault(out, tally, error.what());
    } catch (const RunError& error) {
        run_fault(out, tally, error.what());
    }

    // judgement of every item that ran
    for (std::size_t r = 0; r < results.size(); ++r) {
        PlannedRow& row = planned[r];
        const std::string what =
            short_name(row.cell) + " " + row.row.arc() + " at " + row.corner + " (" + point_text(row.row) + ")";
        std::vector<double> direct;
        try {
            read_run(row, results[r]);
            for (const auto& reading : row.readings)
                direct.push_back(direct_value(row.edges, row.state_count, row.row, reading.table));
        } catch (const InputError& error) {
            input_fault(out, tally, row_label(row.cell, row.corner, row.row), what, error.what());
            continue;
        } catch (const RunError& error) {
            input_fault(out, tally, row_label(row.cell, row.corner, row.row), what, error.what());
            continue;
        }
        for (std::size_t t = 0; t < row.readings.size(); ++t) {
            const NetLoadReading& reading     = row.readings[t];
            const NetLoadJudgement judgement  = judge_net_load(reading.table_ns, direct[t]);
            print_item(out, row, reading, direct[t], judgement);
            ++tally.items;
            if (!judgement.pass)
                tally.verdicts.push_back("net-load check: fail on " + short_name(row.cell) + " " + row.row.arc() + " " +
                                         reading.table + " at " + row.corner + " (" + point_text(row.row) + ")");
        }
    }

    // verdict
    if (tally.verdicts.empty() && tally.items > 0) {
        out << "net-load check: pass\n";
        return 0;
    }
    if (tally.verdicts.empty()) tally.verdicts.push_back("net-load check: fail: no item was judged");
    for (const auto& line : tally.verdicts) out << line << '\n';
    return 1;
}

NetLoadCheckSetup net_load_check_setup(const LibraryConfig& config, const Chosen& chosen, const BuildPaths& build,
                                       unsigned jobs) {
    NetLoadCheckSetup setup;
    setup.cells = chosen.cells;
    setup.build = build;
    setup.vdd   = config.vdd;
    for (const auto& name : chosen.corners) {
        const Corner& corner = config.corner(name);
        setup.corners.push_back({name, corner.temperature_c, build.liberty(name), chosen.cells_at(name)});
    }

    // The kit's release file keys the cache where the kit has one
    const KitPaths kit     = kit_paths();
    setup.derate_deck_text  = read_file_bytes(derate_check_template);
    setup.disable_deck_text = read_file_bytes(disable_template);
    if (!kit.version_file.empty()) setup.cache_inputs.push_back(kit.version_file);

    setup.runner      = build_runner(build, kit.model_lib, "net-load check");
    setup.runner.jobs = jobs;
    return setup;
}

}  // namespace keld
