// ---------------------------------------------------------------------------
// derate_test.cpp  Derate tables, reading rule and class derates
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "derate/class_derate.h"
#include "derate/derate_table.h"
#include "test_support.h"

namespace {

using namespace keld;

// ---------------------------------------------------------------------------
// A table whose every entry differs
// ---------------------------------------------------------------------------

// n = 1/4 makes the weights plain: years 1, 16 and 81 give years^n of 1, 2
// and 3; DP 0.0625 gives DP^n = 0.5 and DP 0.9375 gives (1 - DP)^n = 0.5.
// Entry (y, d) is 1 + 0.1 y + 0.01 d + 0.001 y d, so that no two corners of
// any interval are equal.
DerateTable quarter_table() {
    DerateTable table;
    table.cell                 = "sky130_fd_sc_hd__clkinv_8";
    table.edge                 = "rise";
    table.temperature_c        = 125;
    table.stress_temperature_c = 125;
    table.exponent_n           = 0.25;
    table.parameter_file       = "params/nbti_assumed.toml";
    table.parameter_sha256     = "00";
    table.years                = {1, 16, 81};
    table.data_probabilities   = {0, 0.0625, 0.5, 0.9375, 1};
    for (std::size_t y = 0; y < table.years.size(); ++y) {
        std::vector<DerateEntry> row;
        for (std::size_t d = 0; d < table.data_probabilities.size(); ++d)
            row.push_back({1 + 0.1 * y + 0.01 * d + 0.001 * y * d, "A-Y", "-", 0.06, 0.06});
        table.entries.push_back(row);
    }
    return table;
}

double entry(std::size_t y, std::size_t d) { return quarter_table().at(y, d).ratio; }

// Bilinear value from the upper entries' weights, written out
double bilinear(std::size_t y, std::size_t d, double wy, double wd) {
    return (1 - wy) * ((1 - wd) * entry(y, d) + wd * entry(y, d + 1)) +
           wy * ((1 - wd) * entry(y + 1, d) + wd * entry(y + 1, d + 1));
}

}  // namespace

// ---------------------------------------------------------------------------
// Reading rule
// ---------------------------------------------------------------------------

// 5.0625 years gives years^n = 1.5, halfway from 1 to 16 years; DP 0.0016
// gives DP^n = 0.2, weight 0.2 / 0.5 = 0.4 from DP 0 to 0.0625. A reading
// linear in DP would take 0.0016 / 0.0625 = 0.0256.
TEST(DerateTable, ReadsOffTheGridInBothAxes) {
    const double reading = read_derate(quarter_table(), 5.0625, 0.0016);
    EXPECT_NEAR(reading, bilinear(0, 0, 0.5, 0.4), 1e-12);
    EXPECT_GT(std::fabs(reading - bilinear(0, 0, 0.5, 0.0256)), 1e-4);
}

// 39.0625 years gives 2.5, halfway from 16 to 81 years; DP 0.9984 gives
// (1 - DP)^n = 0.2, weight (0.5 - 0.2) / 0.5 = 0.6 from DP 0.9375 to 1
TEST(DerateTable, ReadsInTheLastIntervalOfEachAxis) {
    EXPECT_NEAR(read_derate(quarter_table(), 39.0625, 0.9984), bilinear(1, 3, 0.5, 0.6), 1e-12);
}

// DP 0.1296 gives DP^n = 0.6: weight (0.6 - 0.5) / (0.5^0.25 - 0.5) =
// 0.293344 from 0.0625 to 0.5. DP 0.8704 gives (1 - DP)^n = 0.6: weight
// (0.5^0.25 - 0.6) / (0.5^0.25 - 0.5) = 0.706656 from 0.5 to 0.9375.
TEST(DerateTable, ReadsEachSideOfHalf) {
    const double below = (0.6 - 0.5) / (std::pow(0.5, 0.25) - 0.5);
    const double above = (std::pow(0.5, 0.25) - 0.6) / (std::pow(0.5, 0.25) - 0.5);
    EXPECT_NEAR(below, 0.293344, 1e-6);
    EXPECT_NEAR(above, 0.706656, 1e-6);
    EXPECT_NEAR(read_derate(quarter_table(), 5.0625, 0.1296), bilinear(0, 1, 0.5, below), 1e-12);
    EXPECT_NEAR(read_derate(quarter_table(), 5.0625, 0.8704), bilinear(0, 2, 0.5, above), 1e-12);
}

TEST(DerateTable, EntriesReadExactly) {
    const DerateTable table = quarter_table();
    for (std::size_t y = 0; y < table.years.size(); ++y)
        for (std::size_t d = 0; d < table.data_probabilities.size(); ++d)
            EXPECT_DOUBLE_EQ(read_derate(table, table.years[y], table.data_probabilities[d]), entry(y, d));
}

TEST(DerateTable, ScenarioOutsideIsRefusedNamed) {
    const DerateTable table = quarter_table();
    EXPECT_NE(error_of([&] { read_derate(table, 0, 0.5); }).find("is not positive"), std::string::npos);
    EXPECT_NE(error_of([&] { read_derate(table, -1, 0.5); }).find("is not positive"), std::string::npos);
    EXPECT_NE(error_of([&] { read_derate(table, NAN, 0.5); }).find("is not positive"), std::string::npos);
    EXPECT_NE(error_of([&] { read_derate(table, 5, 1.01); }).find("outside [0, 1]"), std::string::npos);
    EXPECT_NE(error_of([&] { read_derate(table, 5, -0.01); }).find("outside [0, 1]"), std::string::npos);
    EXPECT_NE(error_of([&] { read_derate(table, 81.5, 0.5); }).find("outside the table's lifetimes"),
              std::string::npos);
    EXPECT_NE(error_of([&] { read_derate(table, 0.9, 0.5); }).find("outside the table's lifetimes"),
              std::string::npos);
}

TEST(DerateTable, TableWithoutHalfIsRefused) {
    DerateTable table = quarter_table();
    table.data_probabilities = {0, 0.0625, 0.6, 0.9375, 1};
    EXPECT_NE(error_of([&] { check_derate_table(table); }).find("DP 0.5 is not an entry"), std::string::npos);
}

TEST(DerateTable, StraddlingIntervalHasNoWeight) {
    EXPECT_NE(error_of([&] { probability_weight(0.25, 0.75, 0.5, 0.16); }).find("straddles DP 0.5"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------

namespace {

std::string two_edge_text() {
    DerateTable fall = quarter_table();
    fall.edge = "fall";
    return derate_file_text({quarter_table(), fall}, "derate_test");
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) ADD_FAILURE() << "no '" << from << "' in the text";
    else text.replace(at, from.size(), to);
    return text;
}

}  // namespace

TEST(DerateFile, ReadsBackWhatItWrites) {
    const std::string text = two_edge_text();
    EXPECT_NE(text.find("Kv, ξ1, ξ2, C and te are assumed, not taken from the paper"), std::string::npos);
    const std::vector<DerateTable> tables = parse_derate_text(text, "two.tsv");
    ASSERT_EQ(tables.size(), 2u);
    EXPECT_EQ(tables[0].edge, "rise");
    EXPECT_EQ(tables[1].edge, "fall");
    EXPECT_EQ(tables[0].years, quarter_table().years);
    EXPECT_EQ(tables[0].parameter_file, "params/nbti_assumed.toml");
    EXPECT_DOUBLE_EQ(tables[1].at(2, 4).ratio, entry(2, 4));
    EXPECT_DOUBLE_EQ(read_derate(tables[0], 5.0625, 0.0016), read_derate(quarter_table(), 5.0625, 0.0016));
}

TEST(DerateFile, GarbledFileFails) {
    const std::string text = two_edge_text();
    const std::string row  = "rise\t16\t0.5\t";
    EXPECT_NE(error_of([&] { parse_derate_text(replaced(text, row, "rise\t16\t0.5\t1.1x"), "t.tsv"); })
                  .find("no number"),
              std::string::npos);
    EXPECT_NE(error_of([&] { parse_derate_text(replaced(text, row, "rise\t17\t0.5\t"), "t.tsv"); })
                  .find("not on the header's axes"),
              std::string::npos);
    EXPECT_NE(error_of([&] { parse_derate_text(replaced(text, "fall\t16\t0.5\t", "rise\t16\t0.5\t"), "t.tsv"); })
                  .find("is repeated"),
              std::string::npos);
    EXPECT_NE(error_of([&] { parse_derate_text(replaced(text, "# exponent_n\t0.25\n", ""), "t.tsv"); })
                  .find("'exponent_n' is missing"),
              std::string::npos);
    EXPECT_NE(error_of([&] { parse_derate_text(replaced(text, row, "rise\t16\t0.5\tnan"), "t.tsv"); })
                  .find("no number"),
              std::string::npos);
    EXPECT_NE(error_of([&] { parse_derate_text("", "empty.tsv"); }).find("no column line"), std::string::npos);
}

TEST(DerateFile, MissingEntryFails) {
    std::string text = two_edge_text();
    const std::size_t at = text.find("rise\t16\t0.5\t");
    text.erase(at, text.find('\n', at) + 1 - at);
    EXPECT_NE(error_of([&] { parse_derate_text(text, "t.tsv"); }).find("holds 14 of its 15 entries"),
              std::string::npos);
}

TEST(DerateFile, MissingFileFails) {
    EXPECT_FALSE(error_of([] { read_derate_file(scratch_folder("no_such") + "/table.tsv"); }).empty());
}

// ---------------------------------------------------------------------------
// Worst over data probabilities
// ---------------------------------------------------------------------------

TEST(WorstDerate, UnequalValuesInBothOrders) {
    const auto forward = worst_over_data_probability({{0.1, 1.055}, {0.9, 1.023}});
    const auto reverse = worst_over_data_probability({{0.9, 1.023}, {0.1, 1.055}});
    EXPECT_EQ(forward.first, 0.1);
    EXPECT_EQ(reverse.first, 0.1);
    EXPECT_EQ(forward.second, 1.055);
    EXPECT_EQ(reverse.second, 1.055);
}

TEST(WorstDerate, EqualValuesKeepTheFirst) {
    EXPECT_EQ(worst_over_data_probability({{0.25, 1.04}, {0.75, 1.04}}).first, 0.25);
}

TEST(WorstDerate, EmptyOrNotFiniteFails) {
    EXPECT_NE(error_of([] { worst_over_data_probability({}); }).find("no reading"), std::string::npos);
    EXPECT_NE(error_of([] { worst_over_data_probability({{0.1, NAN}, {0.9, 1.02}}); }).find("not finite"),
              std::string::npos);
}

// In the quarter table the ratio grows with DP, so the worst at 16 years is DP 1
TEST(WorstDerate, WorstOfTheTableAtALifetime) {
    const auto worst = worst_derate(quarter_table(), 16);
    EXPECT_EQ(worst.first, 1.0);
    EXPECT_DOUBLE_EQ(worst.second, entry(1, 4));
}

// ---------------------------------------------------------------------------
// Class derates
// ---------------------------------------------------------------------------

TEST(ClassDerate, ReferencePointIsTheMiddleEntry) {
    const std::vector<double> slews = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
    const std::vector<double> loads = {0.0005, 0.00147, 0.00432, 0.0127, 0.0262825, 0.0545, 0.1138};
    const ReferencePoint point = reference_point(slews, loads, "clkinv_8 A-Y");
    EXPECT_EQ(point.slew_ns, 0.122474);
    EXPECT_EQ(point.load_pf, 0.0127);
    EXPECT_EQ(reference_point({1, 2, 3, 4}, {5, 6}, "even").slew_ns, 2);
    EXPECT_NE(error_of([] { reference_point({}, {1}, "empty"); }).find("no middle entry"), std::string::npos);
}

TEST(ClassDerate, LargestRatioOverArcsInBothOrders) {
    const ReferenceDelay a{"A-Y", "B=0", TimingType::combinational, "rise", 0.050, 0.0535};   // 1.07
    const ReferenceDelay b{"B-Y", "A=0", TimingType::combinational, "rise", 0.080, 0.0840};   // 1.05
    for (const auto& order : {std::vector<ReferenceDelay>{a, b}, std::vector<ReferenceDelay>{b, a}}) {
        const std::vector<ClassDerate> classes = class_derates("cell", order);
        ASSERT_EQ(classes.size(), 1u);
        EXPECT_TRUE(classes[0].has_ratio);
        EXPECT_NEAR(classes[0].ratio, 1.07, 1e-12);
        EXPECT_EQ(classes[0].arc, "A-Y");
        EXPECT_NEAR(classes[0].shift_ps, 4.0, 1e-9);
    }
}

// A disable delay of -23.2 ps that ages to -41.0 ps ranked as a ratio of
// 1.77 in design review finding 3; under 20 ps, it gives its shift instead
TEST(ClassDerate, NegativeAndNearZeroFreshDelayGiveAShift) {
    const std::vector<ClassDerate> classes = class_derates(
        "ebufn_2", {{"TE_B-Z", "A=1", TimingType::three_state_disable, "fall", -0.0232, -0.0410},
                    {"TE_B-Z", "A=0", TimingType::three_state_disable, "rise", 0.0051, 0.0058}});
    ASSERT_EQ(classes.size(), 2u);
    EXPECT_FALSE(classes[0].has_ratio);
    EXPECT_NEAR(classes[0].shift_ps, -17.8, 1e-9);
    EXPECT_FALSE(classes[1].has_ratio);
    EXPECT_NEAR(classes[1].shift_ps, 0.7, 1e-9);
}

// Shifts of -3 and +2 ps in both orders: the class's figure is -3 ps
TEST(ClassDerate, ShiftOfGreatestMagnitudeInBothOrders) {
    const ReferenceDelay faster{"TE_B-Z", "A=1", TimingType::three_state_disable, "fall", 0.010, 0.007};
    const ReferenceDelay slower{"TE_B-Z", "A=0", TimingType::three_state_disable, "fall", 0.005, 0.007};
    for (const auto& order : {std::vector<ReferenceDelay>{faster, slower}, std::vector<ReferenceDelay>{slower, faster}}) {
        const std::vector<ClassDerate> classes = class_derates("ebufn_2", order);
        ASSERT_EQ(classes.size(), 1u);
        EXPECT_FALSE(classes[0].has_ratio);
        EXPECT_NEAR(classes[0].shift_ps, -3.0, 1e-9);
        EXPECT_EQ(classes[0].state, "A=1");
    }
}

// ebufn_2's 0-to-Z disable delay at 125 C is 63.8 ps, over the floor, and
// its class still gives a shift
TEST(ClassDerate, DisableClassGivesAShiftOverTheFloor) {
    const auto classes =
        class_derates("ebufn_2", {{"TE_B-Z", "A=0", TimingType::three_state_disable, "rise", 0.0638, 0.06354}});
    EXPECT_FALSE(classes[0].has_ratio);
    EXPECT_NEAR(classes[0].shift_ps, -0.26, 1e-9);
}

TEST(ClassDerate, FloorOfTwentyPicoseconds) {
    const auto at_floor    = class_derates("c", {{"A-Y", "-", TimingType::combinational, "rise", 0.020, 0.021}});
    const auto under_floor = class_derates("c", {{"A-Y", "-", TimingType::combinational, "rise", 0.0199999, 0.021}});
    EXPECT_TRUE(at_floor[0].has_ratio);
    EXPECT_NEAR(at_floor[0].ratio, 1.05, 1e-12);
    EXPECT_FALSE(under_floor[0].has_ratio);
}

TEST(ClassDerate, GarbledDelayFails) {
    EXPECT_NE(error_of([] { class_derates("c", {}); }).find("no reference delay"), std::string::npos);
    EXPECT_NE(error_of([] { class_derates("c", {{"A-Y", "-", TimingType::combinational, "rise", NAN, 0.02}}); })
                  .find("not finite"),
              std::string::npos);
}

TEST(ClassDerate, SpreadLeavesOutEntriesUnderTheFloor) {
    ClassDerate item;
    item.cell = "c";
    set_spread(item, {0.010, 0.030, 0.060, 0.100}, {0.020, 0.033, 0.063, 0.099});
    EXPECT_EQ(item.spread_entries, 3);
    EXPECT_NEAR(item.spread_low, 0.99, 1e-12);
    EXPECT_NEAR(item.spread_high, 1.1, 1e-12);
    set_spread(item, {0.100, 0.060, 0.030}, {0.099, 0.063, 0.033});
    EXPECT_NEAR(item.spread_low, 0.99, 1e-12);
    EXPECT_NEAR(item.spread_high, 1.1, 1e-12);
    EXPECT_NE(error_of([&] { set_spread(item, {0.1}, {0.1, 0.2}); }).find("differ in size"), std::string::npos);
}

TEST(ClassDerate, FileReadsBackAndGarbledFails) {
    std::vector<ClassDerate> classes = class_derates(
        "sky130_fd_sc_hd__ebufn_2", {{"A-Z", "TE_B=0", TimingType::combinational, "rise", 0.080, 0.0856},
                                     {"TE_B-Z", "A=1", TimingType::three_state_disable, "fall", 0.005, 0.006}});
    for (auto& item : classes) item.corner = "tt_125C_1v80_10y_dp50";
    const std::string text = class_derate_text(classes, "derate_test");
    const std::vector<ClassDerate> back = parse_class_derates(text, "classes.tsv");
    ASSERT_EQ(back.size(), 2u);
    EXPECT_TRUE(back[0].has_ratio);
    EXPECT_NEAR(back[0].ratio, 1.07, 1e-9);
    EXPECT_FALSE(back[1].has_ratio);
    EXPECT_NEAR(back[1].shift_ps, 1.0, 1e-9);
    EXPECT_EQ(back[1].timing_type, TimingType::three_state_disable);

    std::string garbled = text;
    garbled.replace(garbled.find("\tratio\t"), 7, "\tratios\t");
    EXPECT_NE(error_of([&] { parse_class_derates(garbled, "classes.tsv"); }).find("not ratio or shift_ps"),
              std::string::npos);
    EXPECT_NE(error_of([&] { parse_class_derates("# nothing\n", "classes.tsv"); }).find("no column line"),
              std::string::npos);
}
