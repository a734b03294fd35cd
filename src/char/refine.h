// ---------------------------------------------------------------------------
// refine.h  Grid refinement from probes at cell centres and edges
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

#include "base/errors.h"

namespace keld {

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

// A probe misses when the value interpolated from the grid is further from the
// simulated value than both limits, which are 60% of the sign-off bound of 5%
// or 2 ps.
constexpr double kRefineRelativeLimit = 0.03;     // of the simulated probe value
constexpr double kRefineAbsoluteLimit = 0.0012;   // ns (1.2 ps)
constexpr int    kRefineMaxPasses     = 2;        // refinement passes per table

// ---------------------------------------------------------------------------
// Types
// ---------------------------------------------------------------------------

struct GridPoint {
    double slew = 0.0;   // ns, index_1
    double load = 0.0;   // pF, index_2
};

// A centre probe is checked against the bilinear value of its grid cell. An
// edge probe is checked against the linear value along its own edge, because a
// centre averages the errors of its edges and halves curvature on one of them.
enum class ProbeKind {
    centre,      // midpoint of index_1 interval i and of index_2 interval j
    slew_edge,   // midpoint of index_1 interval i at index_2[j]
    load_edge,   // index_1[i] at the midpoint of index_2 interval j
};

struct Probe {
    ProbeKind   kind = ProbeKind::centre;
    std::size_t i    = 0;
    std::size_t j    = 0;
    GridPoint   point;
};

struct ProbeMiss {
    Probe  probe;
    double interpolated = 0.0;
    double simulated    = 0.0;
    double limit        = 0.0;   // largest error allowed at this probe
};

struct Refinement {
    std::vector<ProbeMiss> misses;    // in the order of grid_probes
    std::vector<double>    index_1;   // old index plus inserted midpoints
    std::vector<double>    index_2;
};

struct PendingPoints {
    std::vector<GridPoint> grid_points;   // in grid order
    std::vector<GridPoint> probes;        // in the order of grid_probes
};

// ---------------------------------------------------------------------------
// Functions
// ---------------------------------------------------------------------------

// Largest error allowed at a probe whose simulated value is given (ns).
double probe_limit(double simulated);

// Every centre, then every slew edge, then every load edge, each kind in order
// of i, then j. Throws InputError when an index has fewer than two points, is
// unsorted or is not finite.
std::vector<Probe> grid_probes(const std::vector<double>& index_1,
                               const std::vector<double>& index_2);

// Compares every simulated probe with the value interpolated from the grid and
// inserts midpoints where a probe misses: both intervals for a centre, the
// index_1 interval for a slew edge, the index_2 interval for a load edge.
// grid_values is n1 x n2 and probe_values follows grid_probes. Throws
// InputError on a shape mismatch, a non-finite value or an index that
// grid_probes rejects.
Refinement refine_grid(const std::vector<double>& index_1,
                       const std::vector<double>& index_2,
                       const std::vector<std::vector<double>>& grid_values,
                       const std::vector<double>& probe_values);

// Grid points and probes of the new grid that are neither grid points nor
// probes of the old one. Throws InputError when the new indexes drop an old
// point or either grid has an index that grid_probes rejects.
PendingPoints points_to_simulate(const std::vector<double>& old_index_1,
                                 const std::vector<double>& old_index_2,
                                 const std::vector<double>& new_index_1,
                                 const std::vector<double>& new_index_2);

}  // namespace keld
