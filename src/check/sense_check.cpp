// ---------------------------------------------------------------------------
// sense_check.cpp  Aged-over-fresh direction of a single-stage arc
// ---------------------------------------------------------------------------
#include "check/sense_check.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <limits>
#include <vector>

#include "base/build_paths.h"
#include "base/errors.h"
#include "base/names.h"
#include "base/text.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"

namespace keld {

namespace {

// Index entries are matched to the value the caller gives within this margin.
constexpr double index_match = 1e-9;

// ---------------------------------------------------------------------------
// Liberty look-up
// ---------------------------------------------------------------------------

struct EdgePoint {
    double slew_ns  = 0.0;
    double delay_ns = 0.0;
};

struct ArcDelays {
    EdgePoint rise;
    EdgePoint fall;
};

std::string format(const char* pattern, double value) {
    char text[48];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

EdgePoint table_point(const TimingGroup& arc, const std::string& table_name, double load_pf,
                      const std::string& where) {
    const auto found = arc.tables.find(table_name);
    if (found == arc.tables.end()) throw InputError(where + ": no " + table_name + " table");
    const Table& table = found->second;

    if (table.index_1.empty() || table.index_2.empty())
        throw InputError(where + ": " + table_name + " has no slew and load index");
    if (table.values.size() != table.index_1.size())
        throw InputError(where + ": " + table_name + " has " + std::to_string(table.values.size()) +
                         " value rows for " + std::to_string(table.index_1.size()) + " slews");

    size_t column = table.index_2.size();
    for (size_t i = 0; i < table.index_2.size(); ++i)
        if (std::fabs(table.index_2[i] - load_pf) <= index_match) column = i;
    if (column == table.index_2.size())
        throw InputError(where + ": load " + format("%.10g", load_pf) + " pF is not an index_2 entry of " +
                         table_name);
    if (table.values.front().size() != table.index_2.size())
        throw InputError(where + ": " + table_name + " first row does not match index_2");

    return {table.index_1.front(), table.values.front()[column]};
}

ArcDelays read_arc(const std::string& path, const std::string& cell_name, const std::string& related_pin,
                   const std::string& output_pin, double load_pf) {
    const KitLibrary library = read_liberty(path, {cell_name});
    const std::string where = path + ": " + cell_name;

    const LibHeader& header = library.header;
    if (lower(header.time_unit) != "1ns")
        throw InputError(path + ": time_unit '" + header.time_unit + "' is not 1ns");
    if (lower(header.capacitive_load_unit) != "pf" || header.capacitive_load_value != 1.0)
        throw InputError(path + ": capacitive_load_unit is not 1 pf");

    const auto cell = library.cells.find(cell_name);
    if (cell == library.cells.end()) throw InputError(path + ": cell " + cell_name + " is not in the file");
    const Pin* output = cell->second.find_pin(output_pin);
    if (!output) throw InputError(where + ": no pin " + output_pin);

    std::vector<const TimingGroup*> arcs;
    for (const auto& group : output->timing)
        if (group.related_pin == related_pin) arcs.push_back(&group);
    const std::string arc_name = related_pin + "-" + output_pin;
    if (arcs.empty()) throw InputError(where + ": no timing arc " + arc_name);
    if (arcs.size() > 1)
        throw InputError(where + ": " + std::to_string(arcs.size()) + " timing groups for arc " + arc_name +
                         ", expected one");

    const std::string arc_where = where + " " + arc_name;
    return {table_point(*arcs.front(), "cell_rise", load_pf, arc_where),
            table_point(*arcs.front(), "cell_fall", load_pf, arc_where)};
}

// ---------------------------------------------------------------------------
// Report lines
// ---------------------------------------------------------------------------

void print_edge(std::ostream& out, const std::string& label, const char* edge, double fresh, double aged,
                double ratio, const std::string& limit, bool pass) {
    out << label << ' ' << edge << "  fresh " << format("%.5f", fresh) << " ns  aged " << format("%.5f", aged)
        << " ns  ratio " << format("%.4f", ratio) << "  limit " << limit << "  " << (pass ? "pass" : "fail")
        << '\n';
}

bool same_slew(std::ostream& out, const std::string& label, const char* edge, const EdgePoint& fresh,
               const EdgePoint& aged) {
    if (std::fabs(fresh.slew_ns - aged.slew_ns) <= index_match) return true;
    out << label << ' ' << edge << "  smallest slew " << format("%.10g", fresh.slew_ns) << " ns fresh, "
        << format("%.10g", aged.slew_ns) << " ns aged  fail\n";
    return false;
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

SenseResult judge_sense(double fresh_rise, double aged_rise, double fresh_fall, double aged_fall) {
    const auto ratio = [](double fresh, double aged) {
        const bool usable = std::isfinite(fresh) && std::isfinite(aged) && fresh > 0.0 && aged > 0.0;
        return usable ? aged / fresh : std::numeric_limits<double>::quiet_NaN();
    };

    SenseResult result;
    result.rise_ratio = ratio(fresh_rise, aged_rise);
    result.fall_ratio = ratio(fresh_fall, aged_fall);

    // NaN compares false, so an unusable delay fails both limits
    result.rise_pass = result.rise_ratio > sense_rise_ratio_floor;
    result.fall_pass = std::fabs(result.fall_ratio - 1.0) <= sense_fall_ratio_band;
    return result;
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

int run_check_sense(const std::string& fresh_lib, const std::string& aged_lib, const std::string& cell,
                    const std::string& related_pin, const std::string& output_pin, double middle_load_pf,
                    std::ostream& out) {
    const std::string label = short_name(cell) + " " + related_pin + "-" + output_pin;

    ArcDelays fresh;
    ArcDelays aged;
    try {
        fresh = read_arc(fresh_lib, cell, related_pin, output_pin, middle_load_pf);
        aged  = read_arc(aged_lib, cell, related_pin, output_pin, middle_load_pf);
    } catch (const InputError& error) {
        out << label << "  " << error.what() << "  fail\n";
        return 1;
    }

    // both libraries at the same smallest slew
    if (!same_slew(out, label, "rise", fresh.rise, aged.rise)) return 1;
    if (!same_slew(out, label, "fall", fresh.fall, aged.fall)) return 1;

    out << label << "  slew " << format("%.5f", fresh.rise.slew_ns) << " ns  load "
        << format("%.7f", middle_load_pf) << " pF\n";

    const SenseResult result = judge_sense(fresh.rise.delay_ns, aged.rise.delay_ns,
                                           fresh.fall.delay_ns, aged.fall.delay_ns);
    print_edge(out, label, "rise", fresh.rise.delay_ns, aged.rise.delay_ns, result.rise_ratio,
               "> " + format("%.2f", sense_rise_ratio_floor), result.rise_pass);
    print_edge(out, label, "fall", fresh.fall.delay_ns, aged.fall.delay_ns, result.fall_ratio,
               "1 +/- " + format("%.2f", sense_fall_ratio_band), result.fall_pass);

    // verdict line, naming each failing edge
    if (result.pass()) {
        out << "sense check: pass\n";
        return 0;
    }
    if (!result.rise_pass) out << "sense check: fail on " << label << " rise\n";
    if (!result.fall_pass) out << "sense check: fail on " << label << " fall\n";
    return 1;
}

int run_check_sense_on_libraries(const std::string& liberty_folder, std::ostream& out) {
    KitLibrary library = read_liberty(kit_paths().liberty_tt, {sense_cell});
    const Pin* output = library.cells.at(sense_cell).find_pin(sense_output_pin);
    const TimingGroup* arc = nullptr;
    if (output)
        for (const auto& group : output->timing)
            if (group.related_pin == sense_related_pin) arc = &group;
    if (!arc || !arc->tables.count("cell_rise") || arc->tables.at("cell_rise").index_2.empty())
        throw InputError(library.header.source_file + ": " + sense_cell + " has no " + sense_related_pin + "-" +
                         sense_output_pin + " cell_rise index");
    const auto& index_2 = arc->tables.at("cell_rise").index_2;
    return run_check_sense(liberty_file(liberty_folder, sense_fresh_corner),
                           liberty_file(liberty_folder, sense_aged_corner), sense_cell, sense_related_pin,
                           sense_output_pin, index_2[index_2.size() / 2], out);
}

}  // namespace keld
