// ---------------------------------------------------------------------------
// arc_errors.cpp  Table errors of the sign-off's arc items
// ---------------------------------------------------------------------------
#include "report/arc_errors.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace keld {

double arc_bound_ps(double ngspice_ps) { return std::max(arc_bound_share * std::abs(ngspice_ps), arc_bound_floor_ps); }

ArcError arc_error(const ArcItem& item) {
    ArcError error;
    error.item = &item;
    if (!item.table_ps || !item.ngspice_ps) return error;

    const double slowest = item.ngspice_ps->second;
    error.measured    = true;
    error.error_ps    = *item.table_ps - slowest;
    error.error_pct   = slowest != 0.0 ? 100.0 * error.error_ps / slowest : std::numeric_limits<double>::quiet_NaN();
    error.bound_share = std::abs(error.error_ps) / arc_bound_ps(slowest);
    return error;
}

std::optional<ArcError> worst_error(const std::vector<const ArcItem*>& items) {
    std::optional<ArcError> worst;
    for (const ArcItem* item : items) {
        if (worst && !worst->measured) break;
        const ArcError error = arc_error(*item);
        if (!worst || !error.measured || error.bound_share > worst->bound_share) worst = error;
    }
    return worst;
}

const char* arc_group_title(std::size_t group) {
    static const char* const titles[arc_group_count] = {"Delay, on grid", "Delay, between", "Slew, on grid",
                                                        "Slew, between"};
    return titles[group];
}

std::vector<CellCornerArcs> arcs_by_cell_and_corner(const SignoffConfig& config, const SignoffRun& run) {
    std::vector<CellCornerArcs> table;
    std::map<std::pair<std::string, std::string>, std::size_t> place;
    for (const auto& cell : config.cells)
        for (const auto& corner : config.corners) {
            place[{cell, corner}] = table.size();
            table.push_back({});
            table.back().cell   = cell;
            table.back().corner = corner;
        }

    for (const auto& item : run.arc_items) {
        if (!item.of_cell()) continue;
        const auto found = place.find({item.cell, item.corner});
        if (found == place.end())
            throw InputError(run.path + ": item " + item.name + " is of a cell or corner that " + config.path +
                             " does not list");
        CellCornerArcs& entry = table[found->second];
        ++entry.items;
        ++entry.statuses[item.status];
        if (item.kind == "capacitance") {
            ++entry.capacitance;
        } else if (item.timed()) {
            const std::size_t group = (item.kind == "delay" ? delay_on_grid : slew_on_grid) + (item.between ? 1 : 0);
            entry.timed[group].push_back(&item);
        } else {
            ++entry.other_kinds[item.kind];
        }
    }
    return table;
}

}  // namespace keld
