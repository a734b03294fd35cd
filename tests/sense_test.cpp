// ---------------------------------------------------------------------------
// sense_test.cpp  Sense judgement and Liberty look-up
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

#include "check/sense_check.h"

namespace {

using namespace keld;

const char* const clkinv      = "sky130_fd_sc_hd__clkinv_8";
const double      middle_load = 0.0262825;

std::string case_file(const std::string& name) {
    return std::string(KELD_SOURCE_DIR) + "/tests/cases/sense/" + name;
}

int run(const std::string& fresh, const std::string& aged, std::string& report,
        const std::string& cell = clkinv, const std::string& related = "A", double load = middle_load) {
    std::ostringstream out;
    const int status = run_check_sense(case_file(fresh), case_file(aged), cell, related, "Y", load, out);
    report = out.str();
    return status;
}

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

TEST(Sense, RiseJustUnderFloorFails) {
    const SenseResult result = judge_sense(1.0, 1.0099, 1.0, 1.0);
    EXPECT_FALSE(result.rise_pass);
    EXPECT_TRUE(result.fall_pass);
    EXPECT_FALSE(result.pass());
}

TEST(Sense, RiseJustOverFloorPasses) {
    const SenseResult result = judge_sense(1.0, 1.0101, 1.0, 1.0);
    EXPECT_TRUE(result.rise_pass);
    EXPECT_TRUE(result.pass());
    EXPECT_NEAR(result.rise_ratio, 1.0101, 1e-12);
}

TEST(Sense, FallJustOutsideBandFails) {
    EXPECT_FALSE(judge_sense(1.0, 1.05, 1.0, 0.9899).fall_pass);
    EXPECT_FALSE(judge_sense(1.0, 1.05, 1.0, 1.0101).fall_pass);
    EXPECT_TRUE(judge_sense(1.0, 1.05, 1.0, 0.9901).fall_pass);
    EXPECT_TRUE(judge_sense(1.0, 1.05, 1.0, 1.0099).pass());
}

TEST(Sense, UnequalValuesInBothOrders) {
    EXPECT_TRUE(judge_sense(0.0388445, 0.0402429, 0.0406968, 0.0404933).pass());

    const SenseResult faster = judge_sense(0.0402429, 0.0388445, 0.0406968, 0.0404933);
    EXPECT_FALSE(faster.rise_pass);
    EXPECT_LT(faster.rise_ratio, 1.0);

    EXPECT_FALSE(judge_sense(0.0388445, 0.0402429, 0.0406968, 0.0391503).fall_pass);
    EXPECT_FALSE(judge_sense(0.0388445, 0.0402429, 0.0391503, 0.0406968).fall_pass);
}

TEST(Sense, UnusableDelayFails) {
    const SenseResult zero = judge_sense(0.0, 0.04, 0.04, 0.04);
    EXPECT_FALSE(zero.rise_pass);
    EXPECT_TRUE(std::isnan(zero.rise_ratio));

    EXPECT_FALSE(judge_sense(0.04, 0.05, -0.04, -0.04).fall_pass);
    EXPECT_FALSE(judge_sense(0.04, NAN, 0.04, 0.04).rise_pass);
}

// ---------------------------------------------------------------------------
// Liberty pairs
// ---------------------------------------------------------------------------

TEST(Sense, AgedPairPasses) {
    std::string report;
    EXPECT_EQ(run("fresh.lib", "aged.lib", report), 0) << report;
    EXPECT_NE(report.find("clkinv_8 A-Y rise  fresh 0.03884 ns  aged 0.04024 ns  ratio 1.0360"
                          "  limit > 1.01  pass"),
              std::string::npos) << report;
    EXPECT_NE(report.find("clkinv_8 A-Y fall  fresh 0.04070 ns  aged 0.04049 ns  ratio 0.9950"
                          "  limit 1 +/- 0.01  pass"),
              std::string::npos) << report;
    EXPECT_NE(report.find("sense check: pass"), std::string::npos) << report;
    EXPECT_EQ(report.find("fail on"), std::string::npos) << report;
}

// The verdict line is what the fault entries of the sign-off look for
TEST(Sense, SwappedPairFails) {
    std::string report;
    EXPECT_NE(run("aged.lib", "fresh.lib", report), 0);
    EXPECT_NE(report.find("ratio 0.9653  limit > 1.01  fail"), std::string::npos) << report;
    EXPECT_NE(report.find("sense check: fail on clkinv_8 A-Y rise"), std::string::npos) << report;
}

TEST(Sense, NmosOffsetPairFails) {
    std::string report;
    EXPECT_NE(run("fresh.lib", "aged_nmos_offset.lib", report), 0);
    EXPECT_NE(report.find("rise  fresh 0.03884 ns  aged 0.03884 ns  ratio 1.0000  limit > 1.01  fail"),
              std::string::npos) << report;
    EXPECT_NE(report.find("ratio 0.9620  limit 1 +/- 0.01  fail"), std::string::npos) << report;
}

TEST(Sense, MissingFallTableFails) {
    std::string report;
    EXPECT_NE(run("fresh.lib", "aged_no_fall.lib", report), 0);
    EXPECT_NE(report.find("aged_no_fall.lib"), std::string::npos) << report;
    EXPECT_NE(report.find("no cell_fall table"), std::string::npos) << report;
}

TEST(Sense, LoadOffIndexFails) {
    std::string report;
    EXPECT_NE(run("fresh.lib", "aged.lib", report, clkinv, "A", 0.0262826), 0);
    EXPECT_NE(report.find("is not an index_2 entry of cell_rise"), std::string::npos) << report;
}

TEST(Sense, MissingFileFails) {
    std::string report;
    EXPECT_NE(run("fresh.lib", "no_such.lib", report), 0);
    EXPECT_NE(report.find("no_such.lib"), std::string::npos) << report;
}

TEST(Sense, MissingCellFails) {
    std::string report;
    EXPECT_NE(run("fresh.lib", "aged.lib", report, "sky130_fd_sc_hd__clkinv_16"), 0);
    EXPECT_NE(report.find("sky130_fd_sc_hd__clkinv_16"), std::string::npos) << report;
}

TEST(Sense, MissingArcFails) {
    std::string report;
    EXPECT_NE(run("fresh.lib", "aged.lib", report, clkinv, "B"), 0);
    EXPECT_NE(report.find("no timing arc B-Y"), std::string::npos) << report;
}

}  // namespace
