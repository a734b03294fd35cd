// ---------------------------------------------------------------------------
// library_config_test.cpp  Reader of library.toml
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "base/library_config.h"
#include "test_support.h"

namespace {

using namespace keld;

const std::string cases = std::string(KELD_SOURCE_DIR) + "/tests/cases/library_config/";

std::string read_error(const std::string& name) {
    return error_of([&] { read_library_config(cases + name); });
}

// ---------------------------------------------------------------------------
// Committed library
// ---------------------------------------------------------------------------

TEST(LibraryConfig, CommittedLibraryReads) {
    LibraryConfig config = read_library_config(std::string(KELD_SOURCE_DIR) + "/library.toml");

    EXPECT_EQ(config.kit, "sky130hd");
    EXPECT_EQ(config.parameters, "params/nbti_assumed.toml");
    EXPECT_DOUBLE_EQ(config.vdd, 1.8);
    EXPECT_GE(config.step_divisor, 1);
    EXPECT_GE(config.points_per_deck, 1);
    ASSERT_EQ(config.cells, std::vector<std::string>{"sky130_fd_sc_hd__clkinv_8"});

    // corners
    ASSERT_EQ(config.corners.size(), 6u);
    int aged = 0;
    for (const auto& corner : config.corners) {
        if (!corner.aged()) continue;
        ++aged;
        EXPECT_EQ(corner.scenario->name, "10y_dp50") << corner.name;
        EXPECT_DOUBLE_EQ(corner.scenario->years, 10.0) << corner.name;
        EXPECT_DOUBLE_EQ(corner.scenario->data_probability, 0.5) << corner.name;
        EXPECT_DOUBLE_EQ(corner.scenario->stress_temperature_c, 125.0) << corner.name;
    }
    EXPECT_EQ(aged, 3);
    EXPECT_DOUBLE_EQ(config.corner("tt_025C_1v80_10y_dp50").temperature_c, 25.0);
    EXPECT_FALSE(config.corner("tt_085C_1v80").aged());

    // sample
    EXPECT_EQ(config.sample_cells, std::vector<std::string>{"sky130_fd_sc_hd__clkinv_8"});
    EXPECT_EQ(config.sample_corners,
              (std::vector<std::string>{"tt_025C_1v80", "tt_125C_1v80", "tt_125C_1v80_10y_dp50"}));
}

TEST(LibraryConfig, UnlistedCornerAndCellThrow) {
    LibraryConfig config = read_library_config(std::string(KELD_SOURCE_DIR) + "/library.toml");

    std::string corner = error_of([&] { config.corner("nokit_corner"); });
    EXPECT_NE(corner.find("library.toml"), std::string::npos) << corner;
    EXPECT_NE(corner.find("nokit_corner"), std::string::npos) << corner;

    std::string cell = error_of([&] { config.require_cell("sky130_fd_sc_hd__nokit_1"); });
    EXPECT_NE(cell.find("library.toml"), std::string::npos) << cell;
    EXPECT_NE(cell.find("sky130_fd_sc_hd__nokit_1"), std::string::npos) << cell;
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

TEST(LibraryConfig, ZeroStepDivisorThrows) {
    std::string message = read_error("zero_step_divisor.toml");
    EXPECT_NE(message.find("zero_step_divisor.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("library.step_divisor"), std::string::npos) << message;
}

}  // namespace
