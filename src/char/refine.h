// ---------------------------------------------------------------------------
// refine.h  Grid refinement from simulated cell centres
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace keld {

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

// A centre misses when the bilinear value from its four corners is further
// from the simulated value than both limits, which are 60% of the sign-off
// bound of 5% or 2 ps.
constexpr double kRefineRelativeLimit = 0.03;     // of the simulated centre value
constexpr double kRefineAbsoluteLimit = 0.0012;   // ns (1.2 ps)
constexpr int    kRefineMaxPasses     = 2;        // refinement passes per table

// ---------------------------------------------------------------------------
// Types
// ---------------------------------------------------------------------------

struct GridPoint {
    double slew = 0.0;   // ns, index_1
    double load = 0.0;   // pF, index_2
};

struct CentreMiss {
    std::size_t i = 0;            // interval of index_1
    std::size_t j = 0;            // interval of index_2
    GridPoint   centre;
    double      interpolated = 0.0;
    double      simulated    = 0.0;
    double      limit        = 0.0;   // largest error allowed at this centre
};

struct Refinement {
    std::vector<CentreMiss> misses;   // in order of i, then j
    std::vector<double>     index_1;  // old index plus inserted midpoints
    std::vector<double>     index_2;
};

struct PendingPoints {
    std::vector<GridPoint> grid_points;
    std::vector<GridPoint> centres;
};

// ---------------------------------------------------------------------------
// Functions
// ---------------------------------------------------------------------------

// Largest error allowed at a centre whose simulated value is given (ns).
double centre_limit(double simulated);

// Arithmetic midpoints of every grid cell, centre (i, j) at i * (n2 - 1) + j.
// Throws InputError when an index has fewer than two points, is unsorted or
// is not finite.
std::vector<GridPoint> grid_centres(const std::vector<double>& index_1,
                                    const std::vector<double>& index_2);

// Compares every simulated centre with the bilinear value of its grid cell and
// inserts the midpoint of each interval that holds a miss. grid_values is
// n1 x n2 and centre_values (n1 - 1) x (n2 - 1). Throws InputError on a shape
// mismatch, a non-finite value or an index grid_centres rejects.
Refinement refine_grid(const std::vector<double>& index_1,
                       const std::vector<double>& index_2,
                       const std::vector<std::vector<double>>& grid_values,
                       const std::vector<std::vector<double>>& centre_values);

// Grid points and centres of the new grid that are neither grid points nor
// centres of the old one, in grid order. Throws InputError when the new
// indexes drop an old point or either grid is one grid_centres rejects.
PendingPoints points_to_simulate(const std::vector<double>& old_index_1,
                                 const std::vector<double>& old_index_2,
                                 const std::vector<double>& new_index_1,
                                 const std::vector<double>& new_index_2);

}  // namespace keld
