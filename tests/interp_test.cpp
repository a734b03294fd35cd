// ---------------------------------------------------------------------------
// interp_test.cpp  Table lookup inside, between and beyond the grid
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "base/errors.h"
#include "kit/cell.h"
#include "timing/interp.h"

namespace {

constexpr double kTolerance = 1e-12;

// Slew 0.1, 0.3, 0.7 ns by load 0.01, 0.03, 0.05, 0.09 pF. The four corners
// (0.20, 0.45, 0.35, 0.77) all differ and no single bilinear surface fits.
keld::Table sample_table() {
    keld::Table table;
    table.name          = "cell_rise";
    table.template_name = "del_1_3_4";
    table.index_1       = {0.1, 0.3, 0.7};
    table.index_2       = {0.01, 0.03, 0.05, 0.09};
    table.values        = {{0.20, 0.26, 0.31, 0.45},
                           {0.24, 0.33, 0.40, 0.58},
                           {0.35, 0.41, 0.52, 0.77}};
    return table;
}

}  // namespace

// ---------------------------------------------------------------------------
// Two-dimensional lookup
// ---------------------------------------------------------------------------

TEST(Interp, ExactGridPoints) {
    const keld::Table table = sample_table();
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            EXPECT_NEAR(keld::interpolate(table, table.index_1[i], table.index_2[j]),
                        table.values[i][j], kTolerance)
                << "grid point " << i << "," << j;
}

TEST(Interp, InsideFirstCellOffGridInBothAxes) {
    // Slew 0.15 is a quarter into 0.1..0.3, load 0.025 three quarters into 0.01..0.03.
    // Row 0.1: 0.20 + 0.75 * 0.06 = 0.245. Row 0.3: 0.24 + 0.75 * 0.09 = 0.3075.
    // Along slew: 0.245 + 0.25 * 0.0625 = 0.260625.
    EXPECT_NEAR(keld::interpolate(sample_table(), 0.15, 0.025), 0.260625, kTolerance);
}

TEST(Interp, LastIntervalOfBothAxes) {
    // Slew 0.6 is 0.75 into 0.3..0.7, load 0.08 is 0.75 into 0.05..0.09.
    // Row 0.3: 0.40 + 0.75 * 0.18 = 0.535. Row 0.7: 0.52 + 0.75 * 0.25 = 0.7075.
    // Along slew: 0.535 + 0.75 * 0.1725 = 0.664375.
    EXPECT_NEAR(keld::interpolate(sample_table(), 0.6, 0.08), 0.664375, kTolerance);
}

TEST(Interp, ExtrapolatesBeyondLastSlew) {
    // Slew 0.9 uses the last interval 0.3..0.7 at fraction 1.5, load 0.04 is
    // halfway in 0.03..0.05. Row 0.3: 0.365. Row 0.7: 0.465.
    // Along slew: 0.365 + 1.5 * 0.1 = 0.515.
    EXPECT_NEAR(keld::interpolate(sample_table(), 0.9, 0.04), 0.515, kTolerance);
}

TEST(Interp, ExtrapolatesBeyondLastLoad) {
    // Load 0.13 uses the last interval 0.05..0.09 at fraction 2, slew 0.2 is
    // halfway in 0.1..0.3. Row 0.1: 0.31 + 2 * 0.14 = 0.59. Row 0.3: 0.40 + 2 * 0.18 = 0.76.
    // Along slew: 0.59 + 0.5 * 0.17 = 0.675.
    EXPECT_NEAR(keld::interpolate(sample_table(), 0.2, 0.13), 0.675, kTolerance);
}

TEST(Interp, ExtrapolatesBeyondBothAxes) {
    // Fractions 1.5 on slew and 2 on load in the last cell.
    // Row 0.3: 0.40 + 2 * 0.18 = 0.76. Row 0.7: 0.52 + 2 * 0.25 = 1.02.
    // Along slew: 0.76 + 1.5 * 0.26 = 1.15.
    EXPECT_NEAR(keld::interpolate(sample_table(), 0.9, 0.13), 1.15, kTolerance);
}

TEST(Interp, ExtrapolatesBelowFirstPoints) {
    // Slew 0.05 and load 0.005 both sit at fraction -0.25 of the first cell.
    // Row 0.1: 0.20 - 0.25 * 0.06 = 0.185. Row 0.3: 0.24 - 0.25 * 0.09 = 0.2175.
    // Along slew: 0.185 - 0.25 * 0.0325 = 0.176875.
    EXPECT_NEAR(keld::interpolate(sample_table(), 0.05, 0.005), 0.176875, kTolerance);
}

// ---------------------------------------------------------------------------
// One-dimensional and scalar tables
// ---------------------------------------------------------------------------

TEST(Interp, SingleSlewRowFollowsLoad) {
    keld::Table table;
    table.name    = "cell_fall";
    table.index_1 = {0.1};
    table.index_2 = {0.01, 0.03, 0.05};
    table.values  = {{0.20, 0.26, 0.40}};

    // Load 0.04 halfway in 0.03..0.05 gives 0.33; load 0.07 extrapolates to 0.54.
    EXPECT_NEAR(keld::interpolate(table, 0.9, 0.04), 0.33, kTolerance);
    EXPECT_NEAR(keld::interpolate(table, 0.1, 0.07), 0.54, kTolerance);
}

TEST(Interp, SingleLoadColumnFollowsSlew) {
    keld::Table table;
    table.name    = "fall_transition";
    table.index_1 = {0.1, 0.3, 0.7};
    table.index_2 = {0.02};
    table.values  = {{0.10}, {0.16}, {0.36}};

    // Slew 0.5 halfway in 0.3..0.7 gives 0.26; slew 0.05 extrapolates to 0.085.
    EXPECT_NEAR(keld::interpolate(table, 0.5, 0.5), 0.26, kTolerance);
    EXPECT_NEAR(keld::interpolate(table, 0.05, 0.02), 0.085, kTolerance);
}

TEST(Interp, ScalarTableGivesItsValue) {
    keld::Table table;
    table.name          = "rise_transition";
    table.template_name = "scalar";
    table.values        = {{0.0}};
    EXPECT_EQ(keld::interpolate(table, 0.3, 0.05), 0.0);
}

// ---------------------------------------------------------------------------
// Garbled tables
// ---------------------------------------------------------------------------

TEST(Interp, UnsortedIndexFails) {
    keld::Table table = sample_table();
    table.index_1 = {0.1, 0.7, 0.3};
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, RepeatedIndexPointFails) {
    keld::Table table = sample_table();
    table.index_2 = {0.01, 0.03, 0.03, 0.09};
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, MissingIndexFails) {
    keld::Table table = sample_table();
    table.index_2.clear();
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, ShortValueRowFails) {
    keld::Table table = sample_table();
    table.values[1].pop_back();
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, MissingValueRowFails) {
    keld::Table table = sample_table();
    table.values.pop_back();
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, EmptyTableFails) {
    keld::Table table;
    table.name = "cell_rise";
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, ScalarWithTwoValuesFails) {
    keld::Table table;
    table.name   = "cell_rise";
    table.values = {{0.0, 0.1}};
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, NanValueFails) {
    keld::Table table = sample_table();
    table.values[2][3] = std::nan("");
    EXPECT_THROW(keld::interpolate(table, 0.2, 0.02), keld::InputError);
}

TEST(Interp, NonFiniteLookupFails) {
    EXPECT_THROW(keld::interpolate(sample_table(), std::numeric_limits<double>::infinity(), 0.02),
                 keld::InputError);
}

TEST(Interp, MessageNamesTheTable) {
    keld::Table table = sample_table();
    table.values[1].pop_back();
    try {
        keld::check_table(table);
        FAIL() << "garbled table was accepted";
    } catch (const keld::InputError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("cell_rise"), std::string::npos) << message;
        EXPECT_NE(message.find("row 1"), std::string::npos) << message;
    }
}
