// ---------------------------------------------------------------------------
// refine.cpp  Grid refinement from simulated cell centres
// ---------------------------------------------------------------------------
#include "char/refine.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "kit/cell.h"

namespace keld {

namespace {

// Coordinates closer than this fraction of their size are one point, so an
// index read back from a written file still matches the midpoint it came from.
constexpr double kSamePointTolerance = 1e-9;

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

void check_matrix(const std::vector<std::vector<double>>& matrix, std::size_t rows,
                  std::size_t columns, const char* matrix_name) {
    if (matrix.size() != rows) {
        std::ostringstream message;
        message << "refinement " << matrix_name << " has " << matrix.size() << " rows, "
                << rows << " expected";
        throw InputError(message.str());
    }
    for (std::size_t i = 0; i < rows; ++i) {
        if (matrix[i].size() != columns) {
            std::ostringstream message;
            message << "refinement " << matrix_name << " row " << i << " has "
                    << matrix[i].size() << " entries, " << columns << " expected";
            throw InputError(message.str());
        }
        for (std::size_t j = 0; j < columns; ++j) {
            if (!std::isfinite(matrix[i][j])) {
                std::ostringstream message;
                message << "refinement " << matrix_name << " [" << i << "][" << j << "] is "
                        << matrix[i][j];
                throw InputError(message.str());
            }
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

std::vector<double> midpoints(const std::vector<double>& index) {
    std::vector<double> result;
    for (std::size_t k = 0; k + 1 < index.size(); ++k) result.push_back(0.5 * (index[k] + index[k + 1]));
    return result;
}

// Points already simulated
struct SimulatedSet {
    std::vector<double> grid_1, grid_2, centre_1, centre_2;

    bool holds(const GridPoint& point) const {
        return (contains(grid_1, point.slew) && contains(grid_2, point.load)) ||
               (contains(centre_1, point.slew) && contains(centre_2, point.load));
    }
};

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

std::vector<double> with_midpoints(const std::vector<double>& index,
                                   const std::set<std::size_t>& intervals) {
    std::vector<double> result = index;
    for (std::size_t k : intervals) result.push_back(0.5 * (index[k] + index[k + 1]));
    std::sort(result.begin(), result.end());
    return result;
}

}  // namespace

// ---------------------------------------------------------------------------
// Public entry points
// ---------------------------------------------------------------------------

double centre_limit(double simulated) {
    return std::max(kRefineRelativeLimit * std::fabs(simulated), kRefineAbsoluteLimit);
}

std::vector<GridPoint> grid_centres(const std::vector<double>& index_1,
                                    const std::vector<double>& index_2) {
    check_index(index_1, "index_1");
    check_index(index_2, "index_2");

    std::vector<GridPoint> centres;
    for (double slew : midpoints(index_1))
        for (double load : midpoints(index_2)) centres.push_back({slew, load});
    return centres;
}

Refinement refine_grid(const std::vector<double>& index_1,
                       const std::vector<double>& index_2,
                       const std::vector<std::vector<double>>& grid_values,
                       const std::vector<std::vector<double>>& centre_values) {
    const std::vector<GridPoint> centres = grid_centres(index_1, index_2);
    const std::size_t n1 = index_1.size();
    const std::size_t n2 = index_2.size();
    check_matrix(grid_values, n1, n2, "grid values");
    check_matrix(centre_values, n1 - 1, n2 - 1, "centre values");

    Refinement result;
    std::set<std::size_t> split_1;
    std::set<std::size_t> split_2;

    for (std::size_t i = 0; i + 1 < n1; ++i) {
        for (std::size_t j = 0; j + 1 < n2; ++j) {
            // Bilinear value at the midpoint is the mean of the four corners
            const double interpolated = 0.25 * (grid_values[i][j] + grid_values[i][j + 1] +
                                                grid_values[i + 1][j] + grid_values[i + 1][j + 1]);
            const double simulated = centre_values[i][j];
            const double limit = centre_limit(simulated);
            if (std::fabs(interpolated - simulated) <= limit) continue;

            result.misses.push_back({i, j, centres[i * (n2 - 1) + j], interpolated, simulated, limit});
            split_1.insert(i);
            split_2.insert(j);
        }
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
    const std::vector<GridPoint> new_centres = grid_centres(new_index_1, new_index_2);

    check_kept(old_index_1, new_index_1, "index_1");
    check_kept(old_index_2, new_index_2, "index_2");

    const SimulatedSet simulated{old_index_1, old_index_2, midpoints(old_index_1),
                                 midpoints(old_index_2)};

    PendingPoints pending;
    for (double slew : new_index_1) {
        for (double load : new_index_2) {
            const GridPoint point{slew, load};
            if (!simulated.holds(point)) pending.grid_points.push_back(point);
        }
    }
    for (const GridPoint& centre : new_centres)
        if (!simulated.holds(centre)) pending.centres.push_back(centre);
    return pending;
}

}  // namespace keld
