// ---------------------------------------------------------------------------
// refine.cpp  Grid refinement from probes at cell centres and edges
// ---------------------------------------------------------------------------
#include "char/refine.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "base/errors.h"

namespace keld {

namespace {

// Positions closer than this fraction of their size are one point, so an index
// entry written as a decimal still matches the midpoint computed from its neighbours.
constexpr double kSamePointTolerance = 1e-12;

const char* kind_name(ProbeKind kind) {
    static const char* const names[] = {"centre", "slew_edge", "load_edge"};
    return names[static_cast<int>(kind)];
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

void check_index(const std::vector<double>& index, const char* index_name) {
    if (index.size() < 2) {
        std::ostringstream message;
        message << "refinement " << index_name << " has " << index.size()
                << " points, at least 2 are needed";
        throw InputError(message.str());
    }
    for (std::size_t k = 0; k < index.size(); ++k) {
        if (!std::isfinite(index[k]) || (k > 0 && !(index[k] > index[k - 1]))) {
            std::ostringstream message;
            message << "refinement " << index_name << " entry " << k << " (" << index[k]
                    << ") is not finite and increasing";
            throw InputError(message.str());
        }
    }
}

void check_grid(const std::vector<std::vector<double>>& grid, std::size_t rows,
                std::size_t columns) {
    if (grid.size() != rows) {
        std::ostringstream message;
        message << "refinement grid values have " << grid.size() << " rows, " << rows
                << " expected";
        throw InputError(message.str());
    }
    for (std::size_t i = 0; i < rows; ++i) {
        if (grid[i].size() != columns) {
            std::ostringstream message;
            message << "refinement grid values row " << i << " has " << grid[i].size()
                    << " entries, " << columns << " expected";
            throw InputError(message.str());
        }
        for (std::size_t j = 0; j < columns; ++j) {
            if (!std::isfinite(grid[i][j])) {
                std::ostringstream message;
                message << "refinement grid value [" << i << "][" << j << "] is " << grid[i][j];
                throw InputError(message.str());
            }
        }
    }
}

void check_probe_values(const std::vector<Probe>& probes, const std::vector<double>& values) {
    if (values.size() != probes.size()) {
        std::ostringstream message;
        message << "refinement has " << values.size() << " probe values, " << probes.size()
                << " expected";
        throw InputError(message.str());
    }
    for (std::size_t k = 0; k < probes.size(); ++k) {
        if (!std::isfinite(values[k])) {
            const Probe& probe = probes[k];
            std::ostringstream message;
            message << "refinement probe value " << k << " (" << kind_name(probe.kind) << " "
                    << probe.i << "," << probe.j << " at " << probe.point.slew << " ns, "
                    << probe.point.load << " pF) is " << values[k];
            throw InputError(message.str());
        }
    }
}

// ---------------------------------------------------------------------------
// Point sets
// ---------------------------------------------------------------------------

bool same_coordinate(double a, double b) {
    return std::fabs(a - b) <= kSamePointTolerance * std::max(std::fabs(a), std::fabs(b));
}

bool contains(const std::vector<double>& coordinates, double x) {
    return std::any_of(coordinates.begin(), coordinates.end(),
                       [x](double c) { return same_coordinate(c, x); });
}

void check_kept(const std::vector<double>& old_index, const std::vector<double>& new_index,
                const char* index_name) {
    for (double x : old_index) {
        if (!contains(new_index, x)) {
            std::ostringstream message;
            message.precision(10);
            message << "refined " << index_name << " drops the old point " << x;
            throw InputError(message.str());
        }
    }
}

std::vector<double> midpoints(const std::vector<double>& index) {
    std::vector<double> result;
    for (std::size_t k = 0; k + 1 < index.size(); ++k) result.push_back(0.5 * (index[k] + index[k + 1]));
    return result;
}

// Grid points and the three probe kinds together pair every index entry or
// midpoint of one axis with every index entry or midpoint of the other.
std::vector<double> entries_and_midpoints(const std::vector<double>& index) {
    std::vector<double> result = index;
    const std::vector<double> middle = midpoints(index);
    result.insert(result.end(), middle.begin(), middle.end());
    std::sort(result.begin(), result.end());
    return result;
}

std::vector<double> with_midpoints(const std::vector<double>& index,
                                   const std::set<std::size_t>& intervals) {
    std::vector<double> result = index;
    for (std::size_t k : intervals) result.push_back(0.5 * (index[k] + index[k + 1]));
    std::sort(result.begin(), result.end());
    return result;
}

// ---------------------------------------------------------------------------
// Interpolation
// ---------------------------------------------------------------------------

// An edge probe takes its two end points twice each, so the mean of the four
// corners is the linear value along that edge.
double interpolate(const Probe& probe, const std::vector<std::vector<double>>& grid) {
    const std::size_t i      = probe.i;
    const std::size_t j      = probe.j;
    const std::size_t i_next = probe.kind == ProbeKind::load_edge ? i : i + 1;
    const std::size_t j_next = probe.kind == ProbeKind::slew_edge ? j : j + 1;
    return 0.25 * (grid[i][j] + grid[i][j_next] + grid[i_next][j] + grid[i_next][j_next]);
}

}  // namespace

// ---------------------------------------------------------------------------
// Public entry points
// ---------------------------------------------------------------------------

double probe_limit(double simulated) {
    return std::max(kRefineRelativeLimit * std::fabs(simulated), kRefineAbsoluteLimit);
}

std::vector<Probe> grid_probes(const std::vector<double>& index_1,
                               const std::vector<double>& index_2) {
    check_index(index_1, "index_1");
    check_index(index_2, "index_2");
    const std::vector<double> middle_1 = midpoints(index_1);
    const std::vector<double> middle_2 = midpoints(index_2);

    std::vector<Probe> probes;

    // Cell centres
    for (std::size_t i = 0; i < middle_1.size(); ++i)
        for (std::size_t j = 0; j < middle_2.size(); ++j)
            probes.push_back({ProbeKind::centre, i, j, {middle_1[i], middle_2[j]}});

    // Slew edges
    for (std::size_t i = 0; i < middle_1.size(); ++i)
        for (std::size_t j = 0; j < index_2.size(); ++j)
            probes.push_back({ProbeKind::slew_edge, i, j, {middle_1[i], index_2[j]}});

    // Load edges
    for (std::size_t i = 0; i < index_1.size(); ++i)
        for (std::size_t j = 0; j < middle_2.size(); ++j)
            probes.push_back({ProbeKind::load_edge, i, j, {index_1[i], middle_2[j]}});

    return probes;
}

Refinement refine_grid(const std::vector<double>& index_1,
                       const std::vector<double>& index_2,
                       const std::vector<std::vector<double>>& grid_values,
                       const std::vector<double>& probe_values) {
    const std::vector<Probe> probes = grid_probes(index_1, index_2);
    check_grid(grid_values, index_1.size(), index_2.size());
    check_probe_values(probes, probe_values);

    Refinement result;
    std::set<std::size_t> split_1;
    std::set<std::size_t> split_2;

    for (std::size_t k = 0; k < probes.size(); ++k) {
        const Probe& probe = probes[k];
        const double interpolated = interpolate(probe, grid_values);
        const double simulated    = probe_values[k];
        const double limit        = probe_limit(simulated);
        if (std::fabs(interpolated - simulated) <= limit) continue;

        result.misses.push_back({probe, interpolated, simulated, limit});
        if (probe.kind != ProbeKind::load_edge) split_1.insert(probe.i);
        if (probe.kind != ProbeKind::slew_edge) split_2.insert(probe.j);
    }

    result.index_1 = with_midpoints(index_1, split_1);
    result.index_2 = with_midpoints(index_2, split_2);
    return result;
}

PendingPoints points_to_simulate(const std::vector<double>& old_index_1,
                                 const std::vector<double>& old_index_2,
                                 const std::vector<double>& new_index_1,
                                 const std::vector<double>& new_index_2) {
    check_index(old_index_1, "old index_1");
    check_index(old_index_2, "old index_2");
    const std::vector<Probe> new_probes = grid_probes(new_index_1, new_index_2);

    check_kept(old_index_1, new_index_1, "index_1");
    check_kept(old_index_2, new_index_2, "index_2");

    const std::vector<double> simulated_1 = entries_and_midpoints(old_index_1);
    const std::vector<double> simulated_2 = entries_and_midpoints(old_index_2);
    const auto simulated = [&](const GridPoint& point) {
        return contains(simulated_1, point.slew) && contains(simulated_2, point.load);
    };

    PendingPoints pending;
    for (double slew : new_index_1) {
        for (double load : new_index_2) {
            const GridPoint point{slew, load};
            if (!simulated(point)) pending.grid_points.push_back(point);
        }
    }
    for (const Probe& probe : new_probes)
        if (!simulated(probe.point)) pending.probes.push_back(probe.point);
    return pending;
}

}  // namespace keld
