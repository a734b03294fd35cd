// ---------------------------------------------------------------------------
// refine_test.cpp  Centre misses and inserted index points
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "char/refine.h"
#include "kit/cell.h"

namespace {

using Matrix = std::vector<std::vector<double>>;

constexpr double kTolerance = 1e-12;

const std::vector<double> kSlews = {0.1, 0.3, 0.7};
const std::vector<double> kLoads = {0.01, 0.03, 0.05};

// Corner means of the four cells: 0.26, 0.3275, 0.335 and 0.4175 ns.
const Matrix kGrid = {{0.20, 0.26, 0.31},
                      {0.24, 0.34, 0.40},
                      {0.35, 0.41, 0.52}};

// Centres that sit exactly on the bilinear value
Matrix exact_centres() { return {{0.26, 0.3275}, {0.335, 0.4175}}; }

void expect_index(const std::vector<double>& actual, const std::vector<double>& expected) {
    ASSERT_EQ(actual.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(actual[k], expected[k], kTolerance) << "entry " << k;
}

}  // namespace

// ---------------------------------------------------------------------------
// Miss rule
// ---------------------------------------------------------------------------

TEST(Refine, ExactCentresInsertNothing) {
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, exact_centres());
    EXPECT_TRUE(result.misses.empty());
    expect_index(result.index_1, kSlews);
    expect_index(result.index_2, kLoads);
}

TEST(Refine, CentreJustPastRelativeLimitInserts) {
    // Cell (0,0) interpolates to 0.26 ns. A simulated 0.2524 ns misses by
    // 7.6 ps, 3.01% of 0.2524 and above 1.2 ps.
    Matrix centres = exact_centres();
    centres[0][0] = 0.2524;
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, centres);

    ASSERT_EQ(result.misses.size(), 1u);
    EXPECT_EQ(result.misses[0].i, 0u);
    EXPECT_EQ(result.misses[0].j, 0u);
    EXPECT_NEAR(result.misses[0].interpolated, 0.26, kTolerance);
    EXPECT_NEAR(result.misses[0].limit, 0.03 * 0.2524, kTolerance);
    expect_index(result.index_1, {0.1, 0.2, 0.3, 0.7});
    expect_index(result.index_2, {0.01, 0.02, 0.03, 0.05});
}

TEST(Refine, CentreAboveJustPastRelativeLimitInserts) {
    // Cell (1,0) interpolates to 0.335 ns. A simulated 0.3454 ns misses by
    // 10.4 ps, 3.01% of 0.3454.
    Matrix centres = exact_centres();
    centres[1][0] = 0.3454;
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, centres);

    ASSERT_EQ(result.misses.size(), 1u);
    expect_index(result.index_1, {0.1, 0.3, 0.5, 0.7});
    expect_index(result.index_2, {0.01, 0.02, 0.03, 0.05});
}

TEST(Refine, CentreJustInsideRelativeLimitInsertsNothing) {
    // A simulated 0.2525 ns misses 0.26 ns by 7.5 ps, 2.97% of 0.2525.
    Matrix centres = exact_centres();
    centres[0][0] = 0.2525;
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, centres);
    EXPECT_TRUE(result.misses.empty());
    expect_index(result.index_1, kSlews);
    expect_index(result.index_2, kLoads);
}

TEST(Refine, SmallMissUnderAbsoluteLimitInsertsNothing) {
    // Cell (0,0) interpolates to 13 ps. A simulated 14.1 ps misses by 1.1 ps,
    // which is 7.8% but under 1.2 ps.
    const Matrix grid = {{0.010, 0.014, 0.018},
                         {0.012, 0.016, 0.020},
                         {0.016, 0.020, 0.024}};
    Matrix centres = {{0.0141, 0.0170}, {0.0160, 0.0200}};
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, grid, centres);
    EXPECT_TRUE(result.misses.empty());
    expect_index(result.index_1, kSlews);
}

TEST(Refine, SmallMissJustPastAbsoluteLimitInserts) {
    // A simulated 14.3 ps misses 13 ps by 1.3 ps, above 1.2 ps and 3%.
    const Matrix grid = {{0.010, 0.014, 0.018},
                         {0.012, 0.016, 0.020},
                         {0.016, 0.020, 0.024}};
    Matrix centres = {{0.0143, 0.0170}, {0.0160, 0.0200}};
    const keld::Refinement result = keld::refine_grid(kSlews, kLoads, grid, centres);
    ASSERT_EQ(result.misses.size(), 1u);
    EXPECT_NEAR(result.misses[0].limit, keld::kRefineAbsoluteLimit, kTolerance);
    expect_index(result.index_1, {0.1, 0.2, 0.3, 0.7});
    expect_index(result.index_2, {0.01, 0.02, 0.03, 0.05});
}

// ---------------------------------------------------------------------------
// Several misses
// ---------------------------------------------------------------------------

TEST(Refine, UnequalMissesGiveSameIndexInBothOrders) {
    // Cells (0,1) and (1,0) miss by 40 ps and 20 ps, then the other way round.
    Matrix first = exact_centres();
    first[0][1] = 0.3275 + 0.040;
    first[1][0] = 0.335 + 0.020;
    Matrix second = exact_centres();
    second[0][1] = 0.3275 + 0.020;
    second[1][0] = 0.335 + 0.040;

    for (const Matrix& centres : {first, second}) {
        const keld::Refinement result = keld::refine_grid(kSlews, kLoads, kGrid, centres);
        ASSERT_EQ(result.misses.size(), 2u);
        EXPECT_EQ(result.misses[0].i, 0u);
        EXPECT_EQ(result.misses[0].j, 1u);
        EXPECT_EQ(result.misses[1].i, 1u);
        EXPECT_EQ(result.misses[1].j, 0u);
        EXPECT_NEAR(result.misses[0].simulated, centres[0][1], kTolerance);
        EXPECT_NEAR(result.misses[1].simulated, centres[1][0], kTolerance);
        expect_index(result.index_1, {0.1, 0.2, 0.3, 0.5, 0.7});
        expect_index(result.index_2, {0.01, 0.02, 0.03, 0.04, 0.05});
    }
}

// ---------------------------------------------------------------------------
// Planning points
// ---------------------------------------------------------------------------

TEST(Refine, CentresAreArithmeticMidpointsInGridOrder) {
    const std::vector<keld::GridPoint> centres = keld::grid_centres(kSlews, kLoads);
    ASSERT_EQ(centres.size(), 4u);
    const double expected[4][2] = {{0.2, 0.02}, {0.2, 0.04}, {0.5, 0.02}, {0.5, 0.04}};
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_NEAR(centres[k].slew, expected[k][0], kTolerance) << "centre " << k;
        EXPECT_NEAR(centres[k].load, expected[k][1], kTolerance) << "centre " << k;
    }
}

TEST(Refine, PendingPointsSkipOldGridAndCentres) {
    // Inserting slew 0.2 adds grid points (0.2, 0.01..0.05). The old centres
    // (0.5, 0.02) and (0.5, 0.04) are reused, those at slew 0.15 and 0.25 are new.
    const keld::PendingPoints pending =
        keld::points_to_simulate(kSlews, kLoads, {0.1, 0.2, 0.3, 0.7}, kLoads);

    ASSERT_EQ(pending.grid_points.size(), 3u);
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_NEAR(pending.grid_points[k].slew, 0.2, kTolerance);
        EXPECT_NEAR(pending.grid_points[k].load, kLoads[k], kTolerance);
    }
    ASSERT_EQ(pending.centres.size(), 4u);
    const double expected[4][2] = {{0.15, 0.02}, {0.15, 0.04}, {0.25, 0.02}, {0.25, 0.04}};
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_NEAR(pending.centres[k].slew, expected[k][0], kTolerance) << "centre " << k;
        EXPECT_NEAR(pending.centres[k].load, expected[k][1], kTolerance) << "centre " << k;
    }
}

TEST(Refine, PendingPointsReuseOldCentreAsGridPoint) {
    // Inserting 0.2 on both axes makes the old centre (0.2, 0.02) a grid point.
    // New grid points: (0.1, 0.02) (0.2, 0.01) (0.2, 0.03) (0.2, 0.05)
    // (0.3, 0.02) (0.7, 0.02). Every centre of the 4 x 4 grid is new except
    // (0.5, 0.04).
    const keld::PendingPoints pending = keld::points_to_simulate(
        kSlews, kLoads, {0.1, 0.2, 0.3, 0.7}, {0.01, 0.02, 0.03, 0.05});
    EXPECT_EQ(pending.grid_points.size(), 6u);
    EXPECT_EQ(pending.centres.size(), 8u);
    for (const keld::GridPoint& point : pending.grid_points)
        EXPECT_FALSE(std::fabs(point.slew - 0.2) < kTolerance && std::fabs(point.load - 0.02) < kTolerance);
}

TEST(Refine, UnchangedGridHasNothingPending) {
    const keld::PendingPoints pending = keld::points_to_simulate(kSlews, kLoads, kSlews, kLoads);
    EXPECT_TRUE(pending.grid_points.empty());
    EXPECT_TRUE(pending.centres.empty());
}

// ---------------------------------------------------------------------------
// Garbled input
// ---------------------------------------------------------------------------

TEST(Refine, GridValuesOfWrongShapeFail) {
    const Matrix grid = {{0.20, 0.26}, {0.24, 0.34}, {0.35, 0.41}};
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, grid, exact_centres()), keld::InputError);
}

TEST(Refine, CentreValuesOfWrongShapeFail) {
    const Matrix centres = {{0.26, 0.3275}};
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, kGrid, centres), keld::InputError);
}

TEST(Refine, NanCentreFails) {
    Matrix centres = exact_centres();
    centres[1][1] = std::nan("");
    EXPECT_THROW(keld::refine_grid(kSlews, kLoads, kGrid, centres), keld::InputError);
}

TEST(Refine, UnsortedIndexFails) {
    EXPECT_THROW(keld::grid_centres({0.1, 0.7, 0.3}, kLoads), keld::InputError);
}

TEST(Refine, SinglePointIndexFails) {
    EXPECT_THROW(keld::grid_centres({0.1}, kLoads), keld::InputError);
}

TEST(Refine, DroppedOldPointFails) {
    EXPECT_THROW(keld::points_to_simulate(kSlews, kLoads, {0.1, 0.2, 0.7}, kLoads), keld::InputError);
}
