// ---------------------------------------------------------------------------
// tcl_writer.cpp  OpenSTA derate commands of an aged corner
// ---------------------------------------------------------------------------
#include "derate/tcl_writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "base/names.h"
#include "stress/alpha.h"

namespace keld {

namespace {

const char* const edges[] = {"rise", "fall"};

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

// Letters, digits and '_' only, so that the name is one Tcl word and one
// OpenSTA pattern without wildcards
void check_name(const std::string& name, const std::string& what) {
    if (name.empty()) throw InputError(what + " is empty");
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            throw InputError(what + " '" + name + "' holds a character other than a letter, digit or '_'");
}

std::string class_label(const ClassDerate& derate) {
    return "class " + derate.cell + " " + liberty_name(derate.timing_type) + " " + derate.edge;
}

void check_class(const ClassDerate& derate, const std::string& corner) {
    check_name(derate.cell, "cell name of a class of corner " + corner);
    const std::string where = class_label(derate);
    if (derate.corner != corner)
        throw InputError(where + " is of corner " + derate.corner + ", not " + corner);
    if (derate.edge != "rise" && derate.edge != "fall")
        throw InputError(where + ": edge is neither rise nor fall");
    if (derate.timing_type == TimingType::other)
        throw InputError(where + ": timing type is not one that KELD characterises");
    if (derate.has_ratio && !(std::isfinite(derate.ratio) && derate.ratio > 0.0))
        throw InputError(where + ": ratio " + exact_decimal(derate.ratio) + " is not a finite positive number");
    if (!derate.has_ratio && !std::isfinite(derate.shift_ps))
        throw InputError(where + ": shift " + exact_decimal(derate.shift_ps) + " ps is not finite");
}

// ---------------------------------------------------------------------------
// Edges
// ---------------------------------------------------------------------------

// Senses of one cell's arcs by timing type, and its arc names by type
struct CellArcs {
    std::map<TimingType, std::set<TimingSense>> senses;
    std::map<TimingType, std::set<std::string>> arcs;
};

CellArcs cell_arcs(const LibCell& cell) {
    CellArcs found;
    for (const Pin& pin : cell.pins)
        for (const TimingGroup& group : pin.timing) {
            const std::string where = "cell " + cell.name + " arc " + arc_name(group.related_pin, pin.name);

            // OpenSTA would scale such an arc by a factor measured on other arcs
            if (group.timing_type == TimingType::other)
                throw InputError(where + " has timing type " + group.other_type +
                                 ", which KELD does not characterise");
            if (!group.timing_sense) throw InputError(where + " has no timing_sense");

            found.senses[group.timing_type].insert(*group.timing_sense);
            found.arcs[group.timing_type].insert(arc_name(group.related_pin, pin.name));
        }
    return found;
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

// Comment rows with each column padded to its widest entry
std::string comment_table(const std::vector<std::vector<std::string>>& rows) {
    std::vector<std::size_t> widths;
    for (const auto& row : rows)
        for (std::size_t k = 0; k < row.size(); ++k) {
            if (widths.size() <= k) widths.push_back(0);
            widths[k] = std::max(widths[k], row[k].size());
        }
    std::string text;
    for (const auto& row : rows) {
        std::string line = "#   ";
        for (std::size_t k = 0; k < row.size(); ++k)
            line += k + 1 < row.size() ? row[k] + std::string(widths[k] - row[k].size() + 2, ' ') : row[k];
        text += line + "\n";
    }
    return text;
}

std::string shift_text(double shift_ps) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g ps", shift_ps);
    return buffer;
}

// "0.428 to 1.000 over 150 entries"
std::string spread_text(const ClassDerate& derate) {
    char buffer[80];
    std::snprintf(buffer, sizeof buffer, "%.3f to %.3f over %d entries", derate.spread_low, derate.spread_high,
                  derate.spread_entries);
    return buffer;
}

struct Factor {
    std::string cell;
    std::string input_edge;
    const ClassDerate* source = nullptr;
};

}  // namespace

// ---------------------------------------------------------------------------
// Edges
// ---------------------------------------------------------------------------

std::set<std::string> input_edges(TimingType type, TimingSense sense, const std::string& output_edge) {
    const std::string other = output_edge == "rise" ? "fall" : "rise";
    if (sense == TimingSense::non_unate) return {"rise", "fall"};
    if (type == TimingType::combinational)
        return {sense == TimingSense::positive_unate ? output_edge : other};
    return {sense == TimingSense::positive_unate ? "rise" : "fall"};
}

// ---------------------------------------------------------------------------
// Derate Tcl text
// ---------------------------------------------------------------------------

std::string derate_tcl_text(const std::vector<ClassDerate>& classes, const std::vector<LibCell>& cells,
                            const std::string& corner, const std::string& library_name,
                            const std::string& generator) {
    check_name(corner, "aged corner name");
    if (classes.empty()) throw InputError("corner " + corner + " has no derate classes");
    if (generator.empty() || generator.find_first_of("\n\r") != std::string::npos)
        throw InputError("corner " + corner + ": generator must be one non-empty line");

    // Classes in cell, timing type and edge order
    std::vector<const ClassDerate*> ordered;
    for (const ClassDerate& derate : classes) {
        check_class(derate, corner);
        ordered.push_back(&derate);
    }
    const auto key = [](const ClassDerate* derate) {
        return std::make_tuple(derate->cell, static_cast<int>(derate->timing_type), derate->edge != "rise");
    };
    std::sort(ordered.begin(), ordered.end(),
              [&](const ClassDerate* a, const ClassDerate* b) { return key(a) < key(b); });
    for (std::size_t k = 1; k < ordered.size(); ++k)
        if (key(ordered[k]) == key(ordered[k - 1]))
            throw InputError(class_label(*ordered[k]) + " is given twice");

    // Fresh twin and its library
    const std::string fresh_corner = ordered.front()->fresh_corner;
    check_name(fresh_corner, "fresh twin of corner " + corner);
    for (const ClassDerate* derate : ordered)
        if (derate->fresh_corner != fresh_corner)
            throw InputError(class_label(*derate) + " has fresh twin " + derate->fresh_corner + ", not " +
                             fresh_corner);
    if (library_name != library_prefix + fresh_corner)
        throw InputError("corner " + corner + ": library " + library_name + " is not " + library_prefix +
                         fresh_corner + ", the Liberty of its fresh twin");

    // Arcs of every cell
    std::map<std::string, CellArcs> arcs_of;
    for (const LibCell& cell : cells) {
        check_name(cell.name, "cell name of library " + library_name);
        if (!arcs_of.emplace(cell.name, cell_arcs(cell)).second)
            throw InputError("cell " + cell.name + " is given twice in library " + library_name);
    }
    for (const ClassDerate* derate : ordered) {
        const auto cell = arcs_of.find(derate->cell);
        if (cell == arcs_of.end())
            throw InputError(class_label(*derate) + ": library " + library_name + " has no such cell");
        const auto type_arcs = cell->second.arcs.find(derate->timing_type);
        if (type_arcs == cell->second.arcs.end() || !type_arcs->second.count(derate->arc))
            throw InputError(class_label(*derate) + ": the cell has no " + liberty_name(derate->timing_type) +
                             " arc " + derate->arc);
    }

    // Every timing type and edge of every cell has its class
    std::set<std::tuple<std::string, TimingType, std::string>> present;
    for (const ClassDerate* derate : ordered)
        present.insert({derate->cell, derate->timing_type, derate->edge});
    for (const auto& [cell, arcs] : arcs_of) {
        if (arcs.senses.empty()) throw InputError("cell " + cell + " has no delay arcs");
        bool any = false;
        for (const ClassDerate* derate : ordered) any = any || derate->cell == cell;
        if (!any) throw InputError("cell " + cell + " has no class at corner " + corner);
        for (const auto& type_senses : arcs.senses)
            for (const char* edge : edges)
                if (!present.count({cell, type_senses.first, edge}))
                    throw InputError("cell " + cell + " has " + liberty_name(type_senses.first) +
                                     " arcs but no class for output edge " + edge);
    }

    // Largest ratio per cell and input edge
    std::vector<Factor> factors;
    std::vector<std::pair<std::string, std::string>> uncovered;
    for (const auto& [cell, arcs] : arcs_of)
        for (const char* input_edge : edges) {
            Factor factor{cell, input_edge, nullptr};
            for (const ClassDerate* derate : ordered) {
                if (derate->cell != cell || !derate->has_ratio) continue;
                bool reaches = false;
                for (TimingSense sense : arcs.senses.at(derate->timing_type))
                    reaches = reaches || input_edges(derate->timing_type, sense, derate->edge).count(input_edge);
                if (reaches && (!factor.source || derate->ratio > factor.source->ratio)) factor.source = derate;
            }
            if (factor.source)
                factors.push_back(factor);
            else
                uncovered.emplace_back(cell, input_edge);
        }

    // Header
    const std::string rule(75, '-');
    std::ostringstream out;
    out << "# " << rule << "\n"
        << "# derates_" << corner << ".tcl  Cell delay derates of one aged corner\n"
        << "# " << rule << "\n"
        << "# Generated by " << generator << ", which writes the whole file.\n"
        << "# Aged corner " << corner << ", fresh twin " << fresh_corner << ".\n"
        << "# Sourced in OpenSTA after the fresh Liberty of the twin, library " << library_name << ".\n"
        << "#\n"
        << "# OpenSTA holds one cell_delay factor per library cell and edge (and per\n"
        << "# early or late, clock or data), so a second command for the same cell and\n"
        << "# edge replaces the first. Each cell and edge therefore takes the largest\n"
        << "# ratio over the classes that reach it. OpenSTA 3.1 picks the factor by the\n"
        << "# input edge of an arc, so -rise scales the arcs that a rising input starts.\n"
        << "# A class reaches the input edges that give its output edge through the\n"
        << "# cell's arcs of its timing type: the same edge for a positive_unate\n"
        << "# combinational arc, the other edge for a negative_unate one, both edges for\n"
        << "# non_unate, and the enabling or disabling edge of a three-state arc.\n"
        << "# A cell and edge that no ratio class reaches gets no command. The factors\n"
        << "# are late ones, so they scale the cell delays of max paths only. A factor\n"
        << "# under 1 (an output edge that ages faster) shortens late delays as measured,\n"
        << "# and no early factor is written, so hold paths are not derated here.\n"
        << "#\n"
        << "# Each factor is the class's ratio at the reference point, the middle entry\n"
        << "# of the arc's kit index in slew and load. Away from it the ratio of the\n"
        << "# written tables spreads over the range given (entries whose fresh delay is\n"
        << "# at least 20 ps), so a path far from the reference point ages more or less\n"
        << "# than its factor says; the aged corner's own Liberty holds every entry.\n"
        << "#\n"
        << "# Factors (aged over fresh delay at the reference point) and their classes:\n";
    std::vector<std::vector<std::string>> rows = {
        {"cell", "input edge", "factor", "timing type", "output edge", "arc", "state", "table spread"}};
    for (const Factor& factor : factors)
        rows.push_back({factor.cell, factor.input_edge, exact_decimal(factor.source->ratio),
                        liberty_name(factor.source->timing_type), factor.source->edge, factor.source->arc,
                        factor.source->state, spread_text(*factor.source)});
    out << comment_table(rows);

    out << "#\n# Cells and input edges without a command:\n";
    if (uncovered.empty()) {
        out << "#   none\n";
    } else {
        rows = {{"cell", "input edge"}};
        for (const auto& [cell, edge] : uncovered) rows.push_back({cell, edge});
        out << comment_table(rows);
    }

    out << "#\n"
        << "# Classes without a ratio, with their shift of greatest magnitude. OpenSTA takes\n"
        << "# no derate for them, and it scales their arcs by the cell's factor for\n"
        << "# their input edge where the cell has one:\n";
    rows = {{"cell", "timing type", "output edge", "shift", "arc", "state"}};
    for (const ClassDerate* derate : ordered)
        if (!derate->has_ratio)
            rows.push_back({derate->cell, liberty_name(derate->timing_type), derate->edge,
                            shift_text(derate->shift_ps), derate->arc, derate->state});
    if (rows.size() == 1)
        out << "#   none\n";
    else
        out << comment_table(rows);

    // Commands
    out << "\n";
    for (const Factor& factor : factors)
        out << "set_timing_derate -late -cell_delay -" << factor.input_edge << " "
            << exact_decimal(factor.source->ratio) << " [get_lib_cells " << library_name << "/" << factor.cell
            << "]\n";
    return out.str();
}

}  // namespace keld
