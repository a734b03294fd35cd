// ---------------------------------------------------------------------------
// refine_test.cpp  Probe misses and inserted index points
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <iterator>
#include <limits>
#include <vector>

#include "base/errors.h"
#include "char/refine.h"

namespace {

using keld::ProbeKind;
using Matrix = std::vector<std::vector<double>>;

constexpr double kTolerance = 1e-12;

const std::vector<double> kSlews = {0.1, 0.3, 0.7};
const std::vector<double> kLoads = {0.01, 0.03, 0.05};

// Centres interpolate to 0.26, 0.3275, 0.335 and 0.4175 ns.
const Matrix kGrid = {{0.20, 0.26, 0.31},
                      {0.24, 0.34, 0.40},
                      {0.35, 0.41, 0.52}};

const Matrix kSmallGrid = {{0.010, 0.014, 0.018},
                           {0.012, 0.016, 0.020},
                           {0.016, 0.020, 0.024}};

// Probe values that sit exactly on the interpolated surface
std::vector<double> exact_probes(const Matrix& grid) {
    std::vector<double> values;
    for (const keld::Probe& probe : keld::grid_probes(kSlews, kLoads)) {
        const std::size_t i = probe.i;
        const std::size_t j = probe.j;
        switch (probe.kind) {
            case ProbeKind::centre:
                values.push_back(0.25 * (grid[i][j] + grid[i][j + 1] + grid[i + 1][j] + grid[i + 1][j + 1]));
                break;
            case ProbeKind::slew_edge:
                values.push_back(0.5 * (grid[i][j] + grid[i + 1][j]));
                break;
            case ProbeKind::load_edge:
                values.push_back(0.5 * (grid[i][j] + grid[i][j + 1]));
                break;
        }
    }
    return values;
}

void set_probe(std::vector<double>& values, ProbeKind kind, std::size_t i, std::size_t j,
               double value) {
    const std::vector<keld::Probe> probes = keld::grid_probes(kSlews, kLoads);
    for (std::size_t k = 0; k < probes.size(); ++k) {
        if (probes[k].kind == kind && probes[k].i == i && probes[k].j == j) {
            values.at(k) = value;
            return;
        }
    }
    ADD_FAILURE() << "no probe (" << i << ", " << j << ") of the asked kind";
}

void expect_index(const std::vector<double>& actual, const std::vector<double>& expected) {
    ASSERT_EQ(actual.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(actual[k], expected[k], kTolerance) << "entry " << k;
}

void expect_points(const std::vector<keld::GridPoint>& actual,
                   const std::vector<keld::GridPoint>& expected) {
    ASSERT_EQ(actual.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k) {
        EXPECT_NEAR(actual[k].slew, expected[k].slew, kTolerance) << "point " << k;
        EXPECT_NEAR(actual[k].load, expected[k].load, kTolerance) << "point " << k;
    }
}

// The one miss of a refinement: its probe's kind, cell, point and the value
// that interpolation gave there
void expect_single_miss(const keld::Refinement& result, ProbeKind kind, std::size_t i, std::size_t j,
                        double slew, double load, double interpolated) {
    ASSERT_EQ(result.misses.size(), 1u);
    const keld::ProbeMiss& miss = result.misses[0];
    EXPECT_EQ(miss.probe.kind, kind);
    EXPECT_EQ(miss.probe.i, i);
    EXPECT_EQ(miss.probe.j, j);
    EXPECT_NEAR(miss.probe.point.slew, slew, kTolerance);
    EXPECT_NEAR(miss.probe.point.load, load, kTolerance);
    EXPECT_NEAR(miss.interpolated, interpolated, kTolerance);
}

}  // namespace

// ---------------------------------------------------------------------------
// Centre misses
// ---------------------------------------------------------------------------

TEST(Refine, ExactProbesInsertNothing) {
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, exact_probes(kGrid));
    EXPECT_TRUE(result.misses.empty());
    expect_index(result.index_1, kSlews);
    expect_index(result.index_2, kLoads);
}

TEST(Refine, CentreJustPastRelativeLimitInsertsOnBothAxes) {
    // Centre (0,0) interpolates to 0.26 ns. A simulated 0.2524 ns misses by
    // 7.6 ps, 3.01% of 0.2524 and above 1.2 ps.
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::centre, 0, 0, 0.2524);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);

    expect_single_miss(result, ProbeKind::centre, 0, 0, 0.2, 0.02, 0.26);
    ASSERT_EQ(result.misses.size(), 1u);
    EXPECT_NEAR(result.misses[0].simulated, 0.2524, kTolerance);
    EXPECT_NEAR(result.misses[0].limit, 0.03 * 0.2524, kTolerance);
    expect_index(result.index_1, {0.1, 0.2, 0.3, 0.7});
    expect_index(result.index_2, {0.01, 0.02, 0.03, 0.05});
}

TEST(Refine, CentreAboveBilinearJustPastRelativeLimitInserts) {
    // Centre (1,0) interpolates to 0.335 ns. A simulated 0.3454 ns misses by
    // 10.4 ps, 3.01% of 0.3454.
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::centre, 1, 0, 0.3454);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);

    ASSERT_EQ(result.misses.size(), 1u);
    expect_index(result.index_1, {0.1, 0.3, 0.5, 0.7});
    expect_index(result.index_2, {0.01, 0.02, 0.03, 0.05});
}

TEST(Refine, CentreJustInsideRelativeLimitInsertsNothing) {
    // A simulated 0.2525 ns misses 0.26 ns by 7.5 ps, 2.97% of 0.2525.
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::centre, 0, 0, 0.2525);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);
    EXPECT_TRUE(result.misses.empty());
    expect_index(result.index_1, kSlews);
    expect_index(result.index_2, kLoads);
}

TEST(Refine, SmallMissUnderAbsoluteLimitInsertsNothing) {
    // Centre (0,0) interpolates to 13 ps. A simulated 14.1 ps misses by 1.1 ps,
    // which is 7.8% but under 1.2 ps.
    std::vector<double> probes = exact_probes(kSmallGrid);
    set_probe(probes, ProbeKind::centre, 0, 0, 0.0141);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kSmallGrid, probes);
    EXPECT_TRUE(result.misses.empty());
    expect_index(result.index_1, kSlews);
    expect_index(result.index_2, kLoads);
}

TEST(Refine, SmallMissJustPastAbsoluteLimitInserts) {
    // A simulated 14.3 ps misses 13 ps by 1.3 ps, above 1.2 ps and 3%.
    std::vector<double> probes = exact_probes(kSmallGrid);
    set_probe(probes, ProbeKind::centre, 0, 0, 0.0143);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kSmallGrid, probes);
    ASSERT_EQ(result.misses.size(), 1u);
    EXPECT_NEAR(result.misses[0].limit, keld::kRefineAbsoluteLimit, kTolerance);
    expect_index(result.index_1, {0.1, 0.2, 0.3, 0.7});
    expect_index(result.index_2, {0.01, 0.02, 0.03, 0.05});
}

// ---------------------------------------------------------------------------
// Edge misses
// ---------------------------------------------------------------------------

TEST(Refine, CurvedSlewEdgeInsertsOnIndex1Only) {
    // Slew edge (1,2) at 0.5 ns and 0.05 pF interpolates to 0.46 ns, and a
    // simulated 0.438 ns misses by 22 ps (5.02%). The edge at 0.03 pF is
    // straight, so centre (1,1) carries half the error, 11 ps against a
    // simulated 0.4065 ns (2.71%), and misses nothing.
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::slew_edge, 1, 2, 0.438);
    set_probe(probes, ProbeKind::centre, 1, 1, 0.4065);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);

    expect_single_miss(result, ProbeKind::slew_edge, 1, 2, 0.5, 0.05, 0.46);
    expect_index(result.index_1, {0.1, 0.3, 0.5, 0.7});
    expect_index(result.index_2, kLoads);
}

TEST(Refine, LoadEdgeJustPastRelativeLimitInsertsOnIndex2Only) {
    // Load edge (0,1) at 0.1 ns and 0.04 pF interpolates to 0.285 ns. A
    // simulated 0.2766 ns misses by 8.4 ps, 3.04% of 0.2766.
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::load_edge, 0, 1, 0.2766);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);

    expect_single_miss(result, ProbeKind::load_edge, 0, 1, 0.1, 0.04, 0.285);
    expect_index(result.index_1, kSlews);
    expect_index(result.index_2, {0.01, 0.03, 0.04, 0.05});
}

TEST(Refine, LoadEdgeJustInsideRelativeLimitInsertsNothing) {
    // A simulated 0.2768 ns misses 0.285 ns by 8.2 ps, 2.96% of 0.2768.
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::load_edge, 0, 1, 0.2768);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);
    EXPECT_TRUE(result.misses.empty());
    expect_index(result.index_2, kLoads);
}

// ---------------------------------------------------------------------------
// Several misses
// ---------------------------------------------------------------------------

TEST(Refine, UnequalCentreMissesGiveSameIndexInBothOrders) {
    // Centres (0,1) and (1,0) miss by 40 ps and 20 ps, then the other way round.
    std::vector<double> first = exact_probes(kGrid);
    set_probe(first, ProbeKind::centre, 0, 1, 0.3275 + 0.040);
    set_probe(first, ProbeKind::centre, 1, 0, 0.335 + 0.020);
    std::vector<double> second = exact_probes(kGrid);
    set_probe(second, ProbeKind::centre, 0, 1, 0.3275 + 0.020);
    set_probe(second, ProbeKind::centre, 1, 0, 0.335 + 0.040);

    for (const std::vector<double>& probes : {first, second}) {
        const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);
        ASSERT_EQ(result.misses.size(), 2u);
        EXPECT_EQ(result.misses[0].probe.i, 0u);
        EXPECT_EQ(result.misses[0].probe.j, 1u);
        EXPECT_EQ(result.misses[1].probe.i, 1u);
        EXPECT_EQ(result.misses[1].probe.j, 0u);
        EXPECT_NEAR(result.misses[0].simulated, probes[1], kTolerance);
        EXPECT_NEAR(result.misses[1].simulated, probes[2], kTolerance);
        expect_index(result.index_1, {0.1, 0.2, 0.3, 0.5, 0.7});
        expect_index(result.index_2, {0.01, 0.02, 0.03, 0.04, 0.05});
    }
}

TEST(Refine, UnequalEdgeMissesGiveSameIndexInBothOrders) {
    // Slew edge (0,0) interpolates to 0.22 ns and load edge (2,1) to 0.465 ns.
    // They miss by 30 ps and 15 ps, then the other way round.
    std::vector<double> first = exact_probes(kGrid);
    set_probe(first, ProbeKind::slew_edge, 0, 0, 0.22 + 0.030);
    set_probe(first, ProbeKind::load_edge, 2, 1, 0.465 + 0.015);
    std::vector<double> second = exact_probes(kGrid);
    set_probe(second, ProbeKind::slew_edge, 0, 0, 0.22 + 0.015);
    set_probe(second, ProbeKind::load_edge, 2, 1, 0.465 + 0.030);

    for (const std::vector<double>& probes : {first, second}) {
        const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);
        ASSERT_EQ(result.misses.size(), 2u);
        EXPECT_EQ(result.misses[0].probe.kind, ProbeKind::slew_edge);
        EXPECT_EQ(result.misses[1].probe.kind, ProbeKind::load_edge);
        expect_index(result.index_1, {0.1, 0.2, 0.3, 0.7});
        expect_index(result.index_2, {0.01, 0.03, 0.04, 0.05});
    }
}

TEST(Refine, CentreAndEdgeOnOneIntervalInsertItOnce) {
    // Centre (0,0) and slew edge (0,0) both miss by 20 ps on index_1 interval 0.
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::centre, 0, 0, 0.26 + 0.020);
    set_probe(probes, ProbeKind::slew_edge, 0, 0, 0.22 + 0.020);
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, probes);
    ASSERT_EQ(result.misses.size(), 2u);
    expect_index(result.index_1, {0.1, 0.2, 0.3, 0.7});
    expect_index(result.index_2, {0.01, 0.02, 0.03, 0.05});
}

// ---------------------------------------------------------------------------
// Probe positions
// ---------------------------------------------------------------------------

TEST(Refine, ProbesComeByKindThenGridOrder) {
    struct Expected {
        ProbeKind   kind;
        std::size_t i, j;
        double      slew, load;
    };
    const Expected expected[] = {
        {ProbeKind::centre,    0, 0, 0.2, 0.02}, {ProbeKind::centre,    0, 1, 0.2, 0.04},
        {ProbeKind::centre,    1, 0, 0.5, 0.02}, {ProbeKind::centre,    1, 1, 0.5, 0.04},
        {ProbeKind::slew_edge, 0, 0, 0.2, 0.01}, {ProbeKind::slew_edge, 0, 1, 0.2, 0.03},
        {ProbeKind::slew_edge, 0, 2, 0.2, 0.05}, {ProbeKind::slew_edge, 1, 0, 0.5, 0.01},
        {ProbeKind::slew_edge, 1, 1, 0.5, 0.03}, {ProbeKind::slew_edge, 1, 2, 0.5, 0.05},
        {ProbeKind::load_edge, 0, 0, 0.1, 0.02}, {ProbeKind::load_edge, 0, 1, 0.1, 0.04},
        {ProbeKind::load_edge, 1, 0, 0.3, 0.02}, {ProbeKind::load_edge, 1, 1, 0.3, 0.04},
        {ProbeKind::load_edge, 2, 0, 0.7, 0.02}, {ProbeKind::load_edge, 2, 1, 0.7, 0.04},
    };
    const std::vector<keld::Probe> probes = keld::grid_probes(kSlews, kLoads);

    ASSERT_EQ(probes.size(), std::size(expected));
    for (std::size_t k = 0; k < probes.size(); ++k) {
        EXPECT_EQ(probes[k].kind, expected[k].kind) << "probe " << k;
        EXPECT_EQ(probes[k].i, expected[k].i) << "probe " << k;
        EXPECT_EQ(probes[k].j, expected[k].j) << "probe " << k;
        EXPECT_NEAR(probes[k].point.slew, expected[k].slew, kTolerance) << "probe " << k;
        EXPECT_NEAR(probes[k].point.load, expected[k].load, kTolerance) << "probe " << k;
    }
}

// ---------------------------------------------------------------------------
// Planning points
// ---------------------------------------------------------------------------

TEST(Refine, PendingPointsReuseOldSlewEdgesAsGridPoints) {
    // Inserting slew 0.2 makes the old slew edges at 0.2 ns grid points, and
    // the old probes at 0.5 ns and the new load edges were all simulated.
    const keld::PendingPoints pending =
        keld::points_to_simulate(kSlews, kLoads, {0.1, 0.2, 0.3, 0.7}, kLoads);

    EXPECT_TRUE(pending.grid_points.empty());
    expect_points(pending.probes, {{0.15, 0.02}, {0.15, 0.04}, {0.25, 0.02}, {0.25, 0.04},
                                   {0.15, 0.01}, {0.15, 0.03}, {0.15, 0.05},
                                   {0.25, 0.01}, {0.25, 0.03}, {0.25, 0.05}});
}

TEST(Refine, PendingPointsReuseOldCentreAsGridPoint) {
    // Inserting 0.2 ns and 0.02 pF makes the old centre (0.2, 0.02) and six old
    // edge probes grid points. Of the new grid's 33 probes, the 9 that pair an
    // old entry or midpoint on both axes were simulated before.
    const std::vector<double> old_slews = {0.1, 0.2, 0.3, 0.5, 0.7};
    const std::vector<double> old_loads = {0.01, 0.02, 0.03, 0.04, 0.05};
    const auto on = [](const std::vector<double>& axis, double x) {
        for (double a : axis)
            if (std::fabs(a - x) < kTolerance) return true;
        return false;
    };

    const keld::PendingPoints pending = keld::points_to_simulate(
        kSlews, kLoads, {0.1, 0.2, 0.3, 0.7}, {0.01, 0.02, 0.03, 0.05});
    EXPECT_TRUE(pending.grid_points.empty());
    EXPECT_EQ(pending.probes.size(), 24u);
    for (const keld::GridPoint& point : pending.probes)
        EXPECT_FALSE(on(old_slews, point.slew) && on(old_loads, point.load))
            << point.slew << " ns, " << point.load << " pF";
}

TEST(Refine, PendingPointsMatchDecimalMidpoints) {
    // The decimals 0.4 and 0.03 differ in the last bit from the midpoints of
    // 0.1 and 0.7 and of 0.01 and 0.05, and must still match the old probes.
    // All 16 probes of the new grid lie at new midpoints.
    const keld::PendingPoints pending = keld::points_to_simulate(
        {0.1, 0.7}, {0.01, 0.05}, {0.1, 0.4, 0.7}, {0.01, 0.03, 0.05});
    EXPECT_TRUE(pending.grid_points.empty());
    EXPECT_EQ(pending.probes.size(), 16u);
}

TEST(Refine, PendingPointsOffOldProbesAreListed) {
    // Slew 0.6 is no midpoint, so its grid points and probes are all new.
    // New probes: centres at 0.45 and 0.65 ns (4), slew edges there (6) and
    // load edges at 0.6 ns (2).
    const keld::PendingPoints pending =
        keld::points_to_simulate(kSlews, kLoads, {0.1, 0.3, 0.6, 0.7}, kLoads);
    expect_points(pending.grid_points, {{0.6, 0.01}, {0.6, 0.03}, {0.6, 0.05}});
    EXPECT_EQ(pending.probes.size(), 12u);
}

TEST(Refine, UnchangedGridHasNothingPending) {
    const keld::PendingPoints pending = keld::points_to_simulate(kSlews, kLoads, kSlews, kLoads);
    EXPECT_TRUE(pending.grid_points.empty());
    EXPECT_TRUE(pending.probes.empty());
}

// ---------------------------------------------------------------------------
// Garbled input
// ---------------------------------------------------------------------------

TEST(Refine, GridValuesOfWrongShapeFail) {
    const Matrix short_rows = {{0.20, 0.26}, {0.24, 0.34}, {0.35, 0.41}};
    const Matrix missing_row = {{0.20, 0.26, 0.31}, {0.24, 0.34, 0.40}};
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, short_rows, exact_probes(kGrid)), keld::InputError);
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, missing_row, exact_probes(kGrid)), keld::InputError);
}

TEST(Refine, ProbeValuesOfWrongSizeFail) {
    std::vector<double> short_list = exact_probes(kGrid);
    short_list.pop_back();
    std::vector<double> long_list = exact_probes(kGrid);
    long_list.push_back(0.3);
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, kGrid, short_list), keld::InputError);
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, kGrid, long_list), keld::InputError);
}

TEST(Refine, NanProbeFails) {
    std::vector<double> probes = exact_probes(kGrid);
    set_probe(probes, ProbeKind::load_edge, 2, 1, std::nan(""));
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, kGrid, probes), keld::InputError);
}

TEST(Refine, InfiniteGridValueFails) {
    Matrix grid = kGrid;
    grid[2][2] = std::numeric_limits<double>::infinity();
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, grid, exact_probes(kGrid)), keld::InputError);
}

TEST(Refine, UnsortedIndexFails) {
    EXPECT_THROW(keld::grid_probes({0.1, 0.7, 0.3}, kLoads), keld::InputError);
    EXPECT_THROW(keld::refine_grid(kSlews, {0.01, 0.05, 0.03}, kGrid, exact_probes(kGrid)),
                 keld::InputError);
}

TEST(Refine, SinglePointIndexFails) {
    EXPECT_THROW(keld::grid_probes({0.1}, kLoads), keld::InputError);
    EXPECT_THROW(keld::grid_probes(kSlews, {0.01}), keld::InputError);
}

TEST(Refine, DroppedOldPointFails) {
    EXPECT_THROW(keld::points_to_simulate(kSlews, kLoads, {0.1, 0.2, 0.7}, kLoads), keld::InputError);
    EXPECT_THROW(keld::points_to_simulate(kSlews, kLoads, kSlews, {0.01, 0.05}), keld::InputError);
}
