// ---------------------------------------------------------------------------
// library_config_test.cpp  Reader of library.toml
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>

#include "ageing/scenario.h"
#include "base/library_config.h"
#include "base/names.h"
#include "kit/kit_paths.h"
#include "test_support.h"

namespace {

using namespace keld;

const std::string cases = std::string(KELD_SOURCE_DIR) + "/tests/cases/library_config/";

std::string read_error(const std::string& name) {
    return error_of([&] { read_library_config(cases + name); });
}

// ---------------------------------------------------------------------------
// Valid configurations
// ---------------------------------------------------------------------------

// What every valid configuration holds, whichever cells and corners it lists.
// No test depends on the committed library.toml's own cells or corners.
void expect_valid(const LibraryConfig& config) {
    const std::string source_dir = KELD_SOURCE_DIR;

    // library
    EXPECT_EQ(config.kit, kit_name());
    EXPECT_TRUE(std::filesystem::is_regular_file(source_dir + "/" + config.parameters)) << config.parameters;
    EXPECT_GT(config.vdd, 0.0);
    EXPECT_GE(config.points_per_deck, 1);
    for (const auto& cell : config.cells) EXPECT_GE(config.step_rule(cell).divisor, 1) << cell;

    // cells
    ASSERT_FALSE(config.cells.empty());
    std::set<std::string> cells;
    for (const auto& cell : config.cells) {
        EXPECT_EQ(cell.rfind(cell_prefix, 0), 0u) << cell;
        EXPECT_GT(cell.size(), std::string(cell_prefix).size()) << cell;
        EXPECT_TRUE(cells.insert(cell).second) << cell << " listed twice";
    }

    // corners
    ASSERT_FALSE(config.corners.empty());
    std::set<std::string> corners;
    for (const auto& corner : config.corners) {
        EXPECT_FALSE(corner.name.empty());
        EXPECT_TRUE(corners.insert(corner.name).second) << corner.name << " listed twice";
        EXPECT_GT(corner.temperature_c, -273.15) << corner.name;
        if (!corner.aged()) continue;
        EXPECT_FALSE(corner.scenario->name.empty()) << corner.name;
        EXPECT_GT(corner.scenario->years, 0.0) << corner.name;
        EXPECT_GE(corner.scenario->data_probability, 0.0) << corner.name;
        EXPECT_LE(corner.scenario->data_probability, 1.0) << corner.name;
        EXPECT_GT(corner.scenario->stress_temperature_c, -273.15) << corner.name;
    }

    // sample
    EXPECT_FALSE(config.sample_cells.empty());
    EXPECT_FALSE(config.sample_corners.empty());
    for (const auto& cell : config.sample_cells) EXPECT_EQ(cells.count(cell), 1u) << cell;
    for (const auto& corner : config.sample_corners) EXPECT_EQ(corners.count(corner), 1u) << corner;
}

TEST(LibraryConfig, CommittedLibraryIsValid) {
    expect_valid(read_library_config(std::string(KELD_SOURCE_DIR) + "/library.toml"));
}

TEST(LibraryConfig, AddedCellIsValid) {
    const LibraryConfig config = read_library_config(cases + "nand2_2_added.toml");
    expect_valid(config);
    config.require_cell("sky130_fd_sc_hd__nand2_2");
}

// ---------------------------------------------------------------------------
// Unlisted items and the kit
// ---------------------------------------------------------------------------

TEST(LibraryConfig, UnlistedCellNamesLibraryCells) {
    const LibraryConfig config = read_library_config(cases + "nand2_2_added.toml");
    EXPECT_EQ(error_of([&] { config.require_cell("sky130_fd_sc_hd__o21ai_1"); }),
              cases + "nand2_2_added.toml: cell sky130_fd_sc_hd__o21ai_1 is not listed in library.cells");
}

TEST(LibraryConfig, UnlistedCornerNamesCornerTable) {
    const LibraryConfig config = read_library_config(cases + "nand2_2_added.toml");
    EXPECT_EQ(error_of([&] { config.corner("nokit_corner"); }),
              cases + "nand2_2_added.toml: corner nokit_corner is not listed as a [[corner]] name");
}

TEST(LibraryConfig, UnknownKitNamesFileAndEntry) {
    const std::string message = error_of([] { read_checked_config(cases + "nokit.toml"); });
    EXPECT_EQ(message.rfind(cases + "nokit.toml: library.kit: kit nokit is not supported", 0), 0u) << message;
}

// ---------------------------------------------------------------------------
// Data probability limits
// ---------------------------------------------------------------------------

TEST(LibraryConfig, DataProbabilityOnePasses) {
    LibraryConfig config = read_library_config(cases + "probability_one.toml");
    const Corner& corner = config.corner("tt_125C_1v80_10y_dp100");
    ASSERT_TRUE(corner.aged());
    EXPECT_EQ(corner.scenario->data_probability, 1.0);
}

TEST(LibraryConfig, DataProbabilityZeroPasses) {
    LibraryConfig config = read_library_config(cases + "probability_zero.toml");
    const Corner& corner = config.corner("tt_125C_1v80_10y_dp0");
    ASSERT_TRUE(corner.aged());
    EXPECT_EQ(corner.scenario->data_probability, 0.0);
}

TEST(LibraryConfig, DataProbabilityPastOneThrows) {
    std::string message = read_error("probability_above_one.toml");
    EXPECT_NE(message.find("probability_above_one.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("scenario.10y_dp100.data_probability"), std::string::npos) << message;
}

TEST(LibraryConfig, DataProbabilityUnderZeroThrows) {
    std::string message = read_error("probability_below_zero.toml");
    EXPECT_NE(message.find("probability_below_zero.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("scenario.10y_dp0.data_probability"), std::string::npos) << message;
}

// A NaN fails both limit comparisons and is taken as a probability.
TEST(LibraryConfig, DataProbabilityNanThrows) {
    std::string message = read_error("probability_nan.toml");
    EXPECT_NE(message.find("probability_nan.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("scenario.10y_dp50.data_probability"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Faulty files
// ---------------------------------------------------------------------------

TEST(LibraryConfig, GarbledFileThrowsWithLine) {
    std::string message = read_error("garbled.toml");
    EXPECT_NE(message.find("garbled.toml:7"), std::string::npos) << message;
}

TEST(LibraryConfig, MissingFileThrows) {
    std::string message = read_error("absent.toml");
    EXPECT_NE(message.find("absent.toml"), std::string::npos) << message;
}

TEST(LibraryConfig, UnknownEntryThrows) {
    std::string message = read_error("unknown_entry.toml");
    EXPECT_NE(message.find("unknown_entry.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("library.step_size"), std::string::npos) << message;
}

TEST(LibraryConfig, UndefinedScenarioThrows) {
    std::string message = read_error("undefined_scenario.toml");
    EXPECT_NE(message.find("undefined_scenario.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("corner.tt_125C_1v80_5y_dp50.scenario"), std::string::npos) << message;
    EXPECT_NE(message.find("5y_dp50 is not defined"), std::string::npos) << message;
}

TEST(LibraryConfig, ZeroYearsThrows) {
    std::string message = read_error("zero_years.toml");
    EXPECT_NE(message.find("zero_years.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("scenario.0y_dp50.years"), std::string::npos) << message;
}

TEST(LibraryConfig, SampleUnlistedCellThrows) {
    std::string message = read_error("sample_unlisted_cell.toml");
    EXPECT_NE(message.find("sample_unlisted_cell.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << message;
}

TEST(LibraryConfig, SampleUnlistedCornerThrows) {
    std::string message = read_error("sample_unlisted_corner.toml");
    EXPECT_NE(message.find("sample_unlisted_corner.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("tt_085C_1v80"), std::string::npos) << message;
}

TEST(LibraryConfig, DuplicateCornerThrows) {
    std::string message = read_error("duplicate_corner.toml");
    EXPECT_NE(message.find("duplicate_corner.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("corner.tt_025C_1v80"), std::string::npos) << message;
    EXPECT_NE(message.find("twice"), std::string::npos) << message;
}

TEST(LibraryConfig, DuplicateCellThrows) {
    std::string message = read_error("duplicate_cell.toml");
    EXPECT_NE(message.find("duplicate_cell.toml: library.cells: lists sky130_fd_sc_hd__clkinv_8 twice"),
              std::string::npos)
        << message;
}

TEST(LibraryConfig, ZeroStepDivisorThrows) {
    std::string message = read_error("zero_step_divisor.toml");
    EXPECT_NE(message.find("zero_step_divisor.toml: step_rule.sky130_fd_sc_hd__clkinv_8.divisor: missing or not a "
                           "positive integer"),
              std::string::npos)
        << message;
    message = read_error("reltol_one.toml");
    EXPECT_NE(message.find("step_rule.sky130_fd_sc_hd__clkinv_8.reltol: must lie between 0 and 1"), std::string::npos)
        << message;
}

// A cell whose study accepted a rule runs at it; a cell without one fails
TEST(LibraryConfig, StepRuleOfEachCell) {
    const LibraryConfig config = read_library_config(std::string(KELD_SOURCE_DIR) + "/tests/cases/library_config/nand2_2_added.toml");
    EXPECT_EQ(config.step_rule("sky130_fd_sc_hd__clkinv_8").divisor, 20);
    EXPECT_EQ(config.step_rule("sky130_fd_sc_hd__clkinv_8").reltol, 0.0);
    EXPECT_NE(error_of([&] { config.step_rule("sky130_fd_sc_hd__nokit_1"); })
                  .find("cell sky130_fd_sc_hd__nokit_1 has no step rule"),
              std::string::npos);
}

// A sample cut names cells and corners of the sample only
TEST(LibraryConfig, SampleCutOutsideTheSampleThrows) {
    const std::string cell = read_error("sample_cut_unknown_cell.toml");
    EXPECT_NE(cell.find("sample.corners_of.sky130_fd_sc_hd__mux2i_1: is not a cell of sample.cells"),
              std::string::npos)
        << cell;
    const std::string corner = read_error("sample_cut_unknown_corner.toml");
    EXPECT_NE(corner.find("lists tt_125C_1v80_10y_dp50, which is not a corner of sample.corners"), std::string::npos)
        << corner;
}

// A setting left out is an error naming it, never a default
TEST(LibraryConfig, MissingStepSettingsThrow) {
    const std::string rule = read_error("no_step_rule.toml");
    EXPECT_NE(rule.find("no_step_rule.toml: cell sky130_fd_sc_hd__clkinv_8 has no step rule"), std::string::npos)
        << rule;
    const std::string points = read_error("no_points_per_deck.toml");
    EXPECT_NE(points.find("no_points_per_deck.toml: library.points_per_deck: missing"), std::string::npos) << points;
}

}  // namespace
