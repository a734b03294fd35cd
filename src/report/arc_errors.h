// ---------------------------------------------------------------------------
// arc_errors.h  Table errors of the sign-off's arc items
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "report/signoff_run.h"

namespace keld {

// Bound of a table entry in the specification: this share of ngspice's
// value or the floor, whichever is larger. The floor rules below 40 ps.
inline constexpr double arc_bound_share    = 0.05;
inline constexpr double arc_bound_floor_ps = 2.0;

double arc_bound_ps(double ngspice_ps);

// Error of a delay or slew item against the slowest side state, the
// greatest of ngspice's values
struct ArcError {
    const ArcItem* item = nullptr;
    bool measured = false;          // ngspice gave a value
    double error_ps = 0.0;          // table_ps less the greatest ngspice_ps
    double error_pct = 0.0;         // error over the greatest ngspice_ps, in %
    double bound_share = 0.0;       // |error| over the bound, the order of "worst"
};

ArcError arc_error(const ArcItem& item);

// The worst of the items: an item that ngspice gave no value for, or else
// the one of largest |error| against its bound. Of equal items the first is
// taken. None for no item.
std::optional<ArcError> worst_error(const std::vector<const ArcItem*>& items);

// ---------------------------------------------------------------------------
// Items of one cell at one corner
// ---------------------------------------------------------------------------

enum ArcGroup : std::size_t { delay_on_grid, delay_between, slew_on_grid, slew_between, arc_group_count };

const char* arc_group_title(std::size_t group);

struct CellCornerArcs {
    std::string cell;
    std::string corner;
    std::array<std::vector<const ArcItem*>, arc_group_count> timed;
    std::size_t capacitance = 0;
    std::map<std::string, std::size_t> other_kinds;   // kind and count
    std::map<std::string, std::size_t> statuses;      // sign-off status and count
    std::size_t items = 0;
};

// One entry per cell and corner of the configuration, in its order. An item
// of a cell or corner that the configuration does not list throws
// InputError naming the item, because the two files are then of other runs.
std::vector<CellCornerArcs> arcs_by_cell_and_corner(const SignoffConfig& config, const SignoffRun& run);

}  // namespace keld
