// ---------------------------------------------------------------------------
// disable_check.cpp  Disable tables against direct ngspice runs
// ---------------------------------------------------------------------------
#include "check/disable_check.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>

#include "base/arc_kind.h"
#include "base/errors.h"
#include "base/files.h"
#include "base/names.h"
#include "base/text.h"
#include "char/arcs.h"
#include "char/tables.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "sim/deck_builder.h"
#include "sim/measure.h"
#include "stress/logic_function.h"
#include "timing/interp.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

// Read-back values print with six digits
constexpr double readback_tolerance = 1e-5;

std::string format(const char* pattern, double value) {
    char text[48];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string point_label(const DisablePoint& point) {
    const std::string net = point.net_pf > 0 ? " net " + format("%.6g", point.net_pf) + " pF" : "";
    return point.table + " " + point.place + " slew " + format("%.6g", point.slew_ns) + " ns" + net + " capacitor " +
           format("%.6g", point.load_pf) + " pF";
}

// ---------------------------------------------------------------------------
// Line checks
// ---------------------------------------------------------------------------

[[noreturn]] void line_fault(const std::string& deck, std::size_t k, const DisablePoint& point,
                             const std::string& problem) {
    throw RunError("deck " + deck + ": point " + std::to_string(k) + " (" + point_label(point) + "): " + problem);
}

void check_close(const MeasureLine& line, const std::string& key, double planned, double tolerance,
                 const std::string& deck, std::size_t k, const DisablePoint& point) {
    const double value = line.number(key);
    if (std::fabs(value - planned) > tolerance)
        line_fault(deck, k, point, key + " reads " + format("%.10g", value) + ", planned " + format("%.10g", planned));
}

void check_line(const MeasureLine& line, std::size_t k, const DisablePoint& point, double vdd,
                const std::string& deck) {
    if (line.number("point") != static_cast<double>(k))
        line_fault(deck, k, point, "the line is of point " + line.word("point"));
    const std::string edge = point.rises() ? "rise" : "fall";
    if (line.word("edge") != edge) line_fault(deck, k, point, "edge " + line.word("edge") + ", planned " + edge);

    // waveform, load and levels, read back
    check_close(line, "slew_s", point.slew_ns * 1e-9, point.slew_ns * 1e-9 * readback_tolerance, deck, k, point);
    check_close(line, "load_f", point.load_pf * 1e-12, point.load_pf * 1e-12 * readback_tolerance, deck, k, point);
    check_close(line, "high_v", vdd, vdd * readback_tolerance, deck, k, point);
    check_close(line, "data_v", point.data_level * vdd, vdd * readback_tolerance, deck, k, point);
    check_close(line, "pull_v", point.rises() ? vdd : 0.0, vdd * readback_tolerance, deck, k, point);
    line.number("delay_s");

    // Z driven low before a rise and high before a fall
    const double driven = line.number("driven_v");
    const bool own_side = point.rises() ? driven < vdd / 2 : driven > vdd / 2;
    if (!(driven > 0.0 && driven < vdd) || !own_side)
        line_fault(deck, k, point,
                   "driven level " + format("%.6g", driven) + " V is not between the rails on the " +
                       (point.rises() ? "low" : "high") + " side of VDD/2");
}

// ---------------------------------------------------------------------------
// Liberty reading
// ---------------------------------------------------------------------------

void check_header(const LibHeader& header, const std::string& path) {
    if (lower(header.time_unit) != "1ns") throw InputError(path + ": time_unit '" + header.time_unit + "' is not 1ns");
    if (lower(header.capacitive_load_unit) != "pf" || header.capacitive_load_value != 1.0)
        throw InputError(path + ": capacitive_load_unit is not 1 pf");

    // the deck's ramp and trip point
    if (header.slew_lower_threshold_pct_rise != 20 || header.slew_upper_threshold_pct_rise != 80 ||
        header.input_threshold_pct_rise != 50)
        throw InputError(path + ": rising slew thresholds are not 20% and 80% with the input trip at 50%, as the "
                                "disable deck measures");
}

const Table& delay_table(const TimingGroup& group, const std::string& name, const std::string& where) {
    const auto found = group.tables.find(name);
    if (found == group.tables.end()) throw InputError(where + ": no " + name + " table");
    const Table& table = found->second;
    if (table.index_1.empty() || table.index_2.empty())
        throw InputError(where + ": " + name + " is not a two-dimensional table");
    try {
        check_table(table);
    } catch (const InputError& error) {
        throw InputError(where + ": " + error.what());
    }
    if (table.index_1.size() < 3 || table.index_2.size() < 3)
        throw InputError(where + ": " + name + " has " + std::to_string(table.index_1.size()) + " slews and " +
                         std::to_string(table.index_2.size()) + " loads; an interior entry needs three of each");
    return table;
}

void check_zero_transition(const TimingGroup& group, const std::string& name, const std::string& where) {
    const auto found = group.tables.find(name);
    if (found == group.tables.end()) throw InputError(where + ": no " + name + " table");
    const Table& table = found->second;
    const bool scalar = table.index_1.empty() && table.index_2.empty() && table.values.size() == 1 &&
                        table.values.front().size() == 1;
    if (!scalar)
        throw InputError(where + ": " + name + " is not a scalar zero (" + std::to_string(table.index_1.size()) +
                         " by " + std::to_string(table.index_2.size()) + " entries)");
    if (table.values.front().front() != 0.0)
        throw InputError(where + ": " + name + " is not a scalar zero (value " +
                         format("%.10g", table.values.front().front()) + ")");
}

// The data input's level that drives Z to `driven` with the related pin low
// and leaves Z floating with it high
int data_level(const Pin& output, const std::string& related, const std::string& data, int driven,
               const std::string& where) {
    try {
        const LogicFunction function(output.function);
        const LogicFunction three_state(output.three_state);
        for (int level : {0, 1}) {
            const PinState enabled  = {{related, 0}, {data, level}};
            const PinState disabled = {{related, 1}, {data, level}};
            if (three_state.evaluate(enabled) == 0 && three_state.evaluate(disabled) == 1 &&
                function.evaluate(enabled) == driven)
                return level;
        }
    } catch (const InputError& error) {
        throw InputError(where + ": " + error.what());
    }
    throw InputError(where + ": no level of " + data + " drives " + output.name + " to " + std::to_string(driven) +
                     " with " + related + " low and floats it with " + related + " high");
}

// Deck nets of the cell's .subckt line, continuation lines included
std::vector<std::string> subckt_nets(const std::string& netlist, const std::string& cell,
                                     const std::vector<std::string>& signals) {
    const std::vector<std::string> lines = split_lines(read_file_bytes(netlist));
    std::vector<std::string> ports;
    bool found = false;
    for (std::size_t i = 0; i < lines.size() && !found; ++i) {
        std::istringstream first(lines[i]);
        std::string card, name;
        first >> card >> name;
        if (lower(card) != ".subckt" || lower(name) != lower(cell)) continue;
        found = true;
        for (std::string token; first >> token;) ports.push_back(token);
        for (std::size_t j = i + 1; j < lines.size() && starts_with(trim(lines[j]), "+"); ++j) {
            std::istringstream more(trim(lines[j]).substr(1));
            for (std::string token; more >> token;) ports.push_back(token);
        }
    }
    if (!found) throw InputError(netlist + ": no .subckt " + cell);

    std::vector<std::string> nets;
    for (const auto& port : ports) {
        if (port.find('=') != std::string::npos) continue;
        bool known = is_supply_net(port);
        for (const auto& signal : signals) known = known || port == signal;
        if (!known)
            throw InputError(netlist + ": port " + port + " of " + cell + " is neither a rail nor a pin of the arc");
        nets.push_back(deck_net(port));
    }
    for (const auto& signal : signals) {
        bool listed = false;
        for (const auto& port : ports) listed = listed || port == signal;
        if (!listed) throw InputError(netlist + ": " + cell + " has no port " + signal);
    }
    return nets;
}

// The deck of one disable group; throws InputError naming file, cell and table
DisableDeck plan_group(const LibCell& cell, const Pin& output, const TimingGroup& group, const DisableCorner& corner,
                       const std::string& where) {
    DisableDeck deck;
    deck.cell          = cell.name;
    deck.corner        = corner.name;
    deck.related_pin   = group.related_pin;
    deck.output_pin    = output.name;
    deck.temperature_c = corner.temperature_c;
    deck.name = "check_disable/" + corner.name + "/" + cell.name + "." + arc_name(group.related_pin, output.name);

    // pins
    if (output.three_state.empty()) throw InputError(where + ": pin " + output.name + " has no three_state");
    const std::vector<std::string> inputs = cell.input_pins();
    std::vector<std::string> data;
    bool related_is_input = false;
    for (const auto& pin : inputs) {
        if (pin == group.related_pin) related_is_input = true;
        else data.push_back(pin);
    }
    if (!related_is_input) throw InputError(where + ": related_pin " + group.related_pin + " is not an input");
    if (data.size() != 1)
        throw InputError(where + ": the deck drives one data input, and " + cell.name + " has " +
                         std::to_string(data.size()) + " beside " + group.related_pin);
    deck.data_pin = data.front();

    // tables and points
    const PinCapacitance own = own_capacitance(cell, output.name);
    for (const char* name : {"rise_transition", "fall_transition"}) check_zero_transition(group, name, where);
    for (const char* name : {"cell_rise", "cell_fall"}) {
        const Table& table = delay_table(group, name, where);
        const std::size_t row    = (table.index_1.size() - 1) / 2;
        const std::size_t column = (table.index_2.size() - 1) / 2;
        const int driven         = is_rise_table(name) ? 0 : 1;
        const int level          = data_level(output, deck.related_pin, deck.data_pin, driven, where);

        DisablePoint grid;
        grid.table      = name;
        grid.place      = "grid";
        grid.slew_ns    = table.index_1[row];
        grid.net_pf     = table.index_2[column];
        grid.data_level = level;
        DisablePoint between = grid;
        between.place   = "between";
        between.slew_ns = (table.index_1[row] + table.index_1[row + 1]) / 2;
        between.net_pf  = (table.index_2[column] + table.index_2[column + 1]) / 2;
        for (DisablePoint* point : {&grid, &between}) {
            point->table_ns = interpolate(table, point->slew_ns, point->net_pf);
            point->load_pf  = point->net_pf - table_own_pf(own, name);
            if (!(point->load_pf > 0))
                throw InputError(where + ": " + name + " at " + format("%.6g", point->net_pf) +
                                 " pF is not larger than the output's own capacitance");
            deck.points.push_back(*point);
        }
    }

    // netlist that the characterisation ran
    deck.netlist = fs::absolute(corner.netlists + "/" + cell.name + ".sp").string();
    deck.ports   = subckt_nets(deck.netlist, cell.name, {deck.related_pin, deck.data_pin, deck.output_pin});
    return deck;
}

// ---------------------------------------------------------------------------
// Report lines
// ---------------------------------------------------------------------------

struct Tally {
    std::size_t items    = 0;
    std::size_t misses   = 0;
    std::size_t failures = 0;   // inputs that could not be read or run
};

void input_fault(std::ostream& out, Tally& tally, const std::string& label, const std::string& message) {
    out << label << "  " << message << "  fail\n";
    ++tally.failures;
}

std::string cell_label(const std::string& cell, const std::string& corner) {
    return short_name(cell) + " " + corner;
}

// Every deck of one corner's written Liberty; the cells found with a
// three-state output are added to three_state
void plan_corner(const DisableCheckSetup& setup, const DisableCorner& corner, std::vector<DisableDeck>& decks,
                 std::set<std::string>& three_state, std::ostream& out, Tally& tally) {
    KitLibrary library;
    try {
        library = read_liberty(corner.liberty, corner.cells);
        check_header(library.header, corner.liberty);
    } catch (const InputError& error) {
        if (setup.kit_three_state.empty()) input_fault(out, tally, corner.name, error.what());
        for (const auto& cell : setup.kit_three_state)
            input_fault(out, tally, cell_label(cell, corner.name) + " three_state_disable", error.what());
        return;
    }

    for (const auto& name : corner.cells) {
        const LibCell& cell = library.cells.at(name);
        const std::string where = corner.liberty + ": " + name;
        bool has_group = false;
        bool written_three_state = false;
        for (const auto& pin : cell.pins) {
            std::size_t groups = 0;
            for (const auto& group : pin.timing) {
                if (group.timing_type != TimingType::three_state_disable) continue;
                ++groups;
                const std::string arc = arc_name(group.related_pin, pin.name);
                try {
                    decks.push_back(plan_group(cell, pin, group, corner, where + " " + arc + " three_state_disable"));
                } catch (const InputError& error) {
                    input_fault(out, tally, cell_label(name, corner.name) + " " + arc, error.what());
                }
            }
            if (!pin.three_state.empty() && groups == 0)
                input_fault(out, tally, cell_label(name, corner.name),
                            where + ": pin " + pin.name + " has a three_state output but no three_state_disable group");
            has_group = has_group || groups > 0;
            written_three_state = written_three_state || !pin.three_state.empty();
            if (!pin.three_state.empty() || groups > 0) three_state.insert(name);
        }
        if (setup.kit_three_state.count(name) && !has_group && !written_three_state) {
            input_fault(out, tally, cell_label(name, corner.name),
                        where + ": the kit gives the cell a three-state output, but the file holds no "
                                "three_state_disable group");
        }
    }
}

void print_item(std::ostream& out, const DisableDeck& deck, const DisablePoint& point, double direct_ns,
                const DisableJudgement& judgement) {
    out << cell_label(deck.cell, deck.corner) << ' ' << arc_name(deck.related_pin, deck.output_pin) << ' '
        << point.table << ' ' << point.place << "  slew " << format("%.6g", point.slew_ns) << " ns  net "
        << format("%.6g", point.net_pf) << " pF  capacitor " << format("%.6g", point.load_pf) << " pF  table " << format("%.5f", point.table_ns) << " ns  direct "
        << format("%.5f", direct_ns) << " ns  error " << format("%+.3f", 1000 * judgement.error_ns) << " ps  limit "
        << format("%.3f", 1000 * judgement.limit_ns) << " ps  " << (judgement.pass ? "pass" : "fail") << '\n';
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

DisableJudgement judge_disable(double table_ns, double direct_ns) {
    DisableJudgement judgement;
    judgement.error_ns = table_ns - direct_ns;
    judgement.limit_ns = std::max(disable_relative_limit * std::fabs(direct_ns), disable_floor_ns);

    // NaN compares false, so a value that is not finite fails
    judgement.pass = std::isfinite(table_ns) && std::isfinite(direct_ns) &&
                     std::fabs(judgement.error_ns) <= judgement.limit_ns;
    return judgement;
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

DeckJob check_disable_job(const DisableDeck& deck, const std::string& template_text, double vdd,
                         const std::string& model_lib, const std::vector<std::string>& cache_inputs) {
    if (deck.points.empty()) throw InputError("deck " + deck.name + ": no points");
    std::vector<double> slews, loads, levels, pulls;
    std::vector<std::string> labels;
    for (const auto& point : deck.points) {
        if (!(point.slew_ns > 0) || !(point.load_pf > 0))
            throw InputError("deck " + deck.name + ": " + point_label(point) + " is not positive");
        slews.push_back(point.slew_ns * 1e-9);
        loads.push_back(point.load_pf * 1e-12);
        levels.push_back(point.data_level);
        pulls.push_back(point.rises() ? 1 : 0);
        labels.push_back(point_label(point));
    }
    std::string ports;
    for (const auto& net : deck.ports) ports += (ports.empty() ? "" : " ") + net;

    const std::map<std::string, std::string> values = {
        {"DECK",            deck.name},
        {"MODEL_LIB",       model_lib},
        {"NETLIST",         deck.netlist},
        {"TEMP",            spice_number(deck.temperature_c)},
        {"VDD",             spice_number(vdd)},
        {"RELATED",         deck.related_pin},
        {"DATA",            deck.data_pin},
        {"OUT",             deck.output_pin},
        {"ARC",             arc_name(deck.related_pin, deck.output_pin)},
        {"PORTS",           ports},
        {"CELL",            deck.cell},
        {"SLEWS",           spice_list(slews)},
        {"LOADS",           spice_list(loads)},
        {"DATA_LEVELS",     spice_list(levels)},
        {"PULLS",           spice_list(pulls)},
        {"N_POINTS",        std::to_string(deck.points.size())},
        {"MAX_TIME_POINTS", spice_number(disable_max_time_points)},
    };

    DeckJob job;
    job.name           = deck.name;
    job.text           = fill_template(template_text, values, disable_template);
    job.included_files = {deck.netlist};
    job.included_files.insert(job.included_files.end(), cache_inputs.begin(), cache_inputs.end());
    job.planned_lines   = deck.points.size();
    job.point_labels    = labels;
    job.lines_per_point = 1;
    job.check_values = [points = deck.points, vdd, name = deck.name](const std::vector<std::string>& lines) {
        const std::vector<MeasureLine> parsed = parse_measure_lines(lines, name);
        if (parsed.size() != points.size())
            throw RunError("deck " + name + ": " + std::to_string(parsed.size()) + " KELD lines, " +
                           std::to_string(points.size()) + " planned");
        for (std::size_t k = 0; k < points.size(); ++k) check_line(parsed[k], k, points[k], vdd, name);
    };
    return job;
}

std::vector<double> disable_deck_delays(const DeckResult& result, std::size_t points) {
    const std::vector<MeasureLine> lines = parse_measure_lines(result.lines, result.name);
    if (lines.size() != points)
        throw RunError("deck " + result.name + ": " + std::to_string(lines.size()) + " KELD lines, " +
                       std::to_string(points) + " planned");
    std::vector<double> delays;
    for (const auto& line : lines) delays.push_back(line.number("delay_s") * 1e9);
    return delays;
}

DisableDeck disable_group_deck(const LibCell& cell, const Pin& output, const TimingGroup& group,
                               const DisableCorner& corner, const std::string& where) {
    return plan_group(cell, output, group, corner, where);
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

int run_check_disable(const DisableCheckSetup& setup, std::ostream& out) {
    Tally tally;
    std::vector<DisableDeck> decks;
    std::set<std::string> three_state = setup.kit_three_state;
    for (const auto& corner : setup.corners) plan_corner(setup, corner, decks, three_state, out, tally);

    if (three_state.empty()) {
        std::string cells;
        for (const auto& cell : setup.cells) cells += (cells.empty() ? "" : ", ") + short_name(cell);
        out << "disable check: no chosen cell has a three-state output (" << cells << "), so nothing is judged  fail\n";
        return 1;
    }

    // direct runs
    std::vector<DeckJob> jobs;
    for (const auto& deck : decks)
        jobs.push_back(check_disable_job(deck, setup.template_text, setup.vdd, setup.runner.model_lib,
                                        setup.cache_inputs));
    std::vector<DeckResult> results;
    if (!jobs.empty()) {
        try {
            results = run_decks(jobs, setup.runner);
        } catch (const RunError& error) {
            input_fault(out, tally, "disable check", error.what());
        }
    }

    // judgement of every item that ran
    for (std::size_t d = 0; d < results.size(); ++d) {
        const std::vector<double> delays = disable_deck_delays(results[d], decks[d].points.size());
        for (std::size_t k = 0; k < decks[d].points.size(); ++k) {
            const DisablePoint& point = decks[d].points[k];
            const double direct_ns = delays[k];
            const DisableJudgement judgement = judge_disable(point.table_ns, direct_ns);
            print_item(out, decks[d], point, direct_ns, judgement);
            ++tally.items;
            if (!judgement.pass) ++tally.misses;
        }
    }

    // verdict
    if (tally.misses == 0 && tally.failures == 0 && tally.items > 0) {
        out << "disable check: pass, " << tally.items << " items\n";
        return 0;
    }
    out << "disable check: fail, " << tally.misses << " of " << tally.items << " items missed, " << tally.failures
        << (tally.failures == 1 ? " input" : " inputs") << " not read or run\n";
    return 1;
}

DisableCheckSetup disable_check_setup(const LibraryConfig& config, const Chosen& chosen, const BuildPaths& build) {
    DisableCheckSetup setup;
    setup.cells = chosen.cells;
    setup.vdd   = config.vdd;

    // the kit's word on which cells have a three-state output
    const KitPaths kit = kit_paths();
    const KitLibrary library = read_liberty(kit.liberty_tt, chosen.cells);
    for (const auto& [name, cell] : library.cells)
        for (const auto& pin : cell.pins)
            if (!pin.three_state.empty()) setup.kit_three_state.insert(name);

    for (const auto& name : chosen.corners) {
        const Corner& corner = config.corner(name);
        setup.corners.push_back(
            {name, corner.temperature_c, build.liberty(name), build.netlists() + "/" + name, chosen.cells_at(name)});
    }

    // The kit's release file keys the cache where the kit has one
    setup.template_text = read_file_bytes(disable_template);
    if (!kit.version_file.empty()) setup.cache_inputs.push_back(kit.version_file);

    setup.runner = build_runner(build, kit.model_lib, "disable check");
    return setup;
}

}  // namespace keld
