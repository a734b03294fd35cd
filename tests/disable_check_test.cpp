// ---------------------------------------------------------------------------
// disable_check_test.cpp  Disable check judgement, inputs and direct runs
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <sstream>

#include "base/files.h"
#include "check/disable_check.h"
#include "sim/measure.h"
#include "sim/runner.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace keld;

namespace {

const std::string source_dir = KELD_SOURCE_DIR;
const std::string cases      = source_dir + "/tests/cases/disable";
const char* const stand_in   = "keld_linear_ebuf";
const char* const fresh      = "tt_025C_1v80";
const char* const aged       = "tt_025C_1v80_10y_dp50";

// Hand figures of the stand-in: Z sits between 7.527 kOhm to A and the
// 10 kOhm pull, and moves 10% of VDD once the switch opens
constexpr double vdd        = 1.8;
constexpr double series_ohm = 7527;
constexpr double pull_ohm   = 10e3;
constexpr double swing_v    = 0.18;

double driven_high_v() { return vdd * pull_ohm / (series_ohm + pull_ohm); }
double driven_low_v() { return vdd * series_ohm / (series_ohm + pull_ohm); }
double hand_delay_s(double load_f) {
    return pull_ohm * load_f * std::log(driven_high_v() / (driven_high_v() - swing_v));
}

std::string empty_models() { return source_dir + "/tests/cases/char/empty_models.lib"; }

RunnerOptions runner_in(const std::string& folder) {
    RunnerOptions options;
    options.cache_dir = folder + "/cache";
    options.run_dir   = folder + "/run";
    options.model_lib = empty_models();
    options.jobs      = 2;
    options.progress  = false;
    return options;
}

DisableCheckSetup setup_of(const std::string& liberty, const std::string& name,
                           const std::vector<std::string>& corners = {fresh}) {
    const std::string folder = scratch_folder("disable_check/" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);

    DisableCheckSetup setup;
    setup.cells           = {stand_in};
    setup.kit_three_state = {stand_in};
    for (const auto& corner : corners) setup.corners.push_back({corner, 25.0, cases + "/" + liberty, cases, {stand_in}});
    setup.vdd           = vdd;
    setup.template_text = read_file_bytes(source_dir + "/" + disable_template);
    setup.runner        = runner_in(folder);
    return setup;
}

int run(const DisableCheckSetup& setup, std::string& report) {
    std::ostringstream out;
    const int status = run_check_disable(setup, out);
    report = out.str();
    return status;
}

// Report lines holding every one of the given words
std::vector<std::string> lines_with(const std::string& report, const std::vector<std::string>& words) {
    std::vector<std::string> found;
    std::istringstream in(report);
    for (std::string line; std::getline(in, line);) {
        bool all = true;
        for (const auto& word : words) all = all && line.find(word) != std::string::npos;
        if (all) found.push_back(line);
    }
    return found;
}

// A failed input names the file, the cell and the table
void expect_input_fault(const std::string& liberty, const std::string& table) {
    std::string report;
    EXPECT_NE(run(setup_of(liberty, liberty), report), 0) << report;
    EXPECT_EQ(lines_with(report, {cases + "/" + liberty, stand_in, table, "fail"}).size(), 1u) << report;
    EXPECT_NE(report.find("disable check: fail"), std::string::npos) << report;
}

DisableDeck stand_in_deck(const std::vector<DisablePoint>& points) {
    DisableDeck deck;
    deck.name        = "disable_rc";
    deck.cell        = stand_in;
    deck.corner      = fresh;
    deck.related_pin = "TE_B";
    deck.data_pin    = "A";
    deck.output_pin  = "Z";
    deck.netlist     = cases + "/keld_linear_ebuf.sp";
    deck.ports       = {"A", "TE_B", "VGND", "VGND", "VPWR", "VPWR", "Z"};
    deck.points      = points;
    return deck;
}

DisablePoint point_at(const char* table, double slew_ns, double load_pf) {
    DisablePoint point;
    point.table      = table;
    point.place      = "grid";
    point.slew_ns    = slew_ns;
    point.load_pf    = load_pf;
    point.data_level = point.rises() ? 0 : 1;
    return point;
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

TEST(DisableCheck, RelativeBoundAt100Picoseconds) {
    EXPECT_FALSE(judge_disable(0.10501, 0.100).pass);
    EXPECT_FALSE(judge_disable(0.09499, 0.100).pass);
    EXPECT_TRUE(judge_disable(0.10499, 0.100).pass);
    EXPECT_TRUE(judge_disable(0.09501, 0.100).pass);

    const DisableJudgement high = judge_disable(0.10501, 0.100);
    EXPECT_NEAR(high.limit_ns, 0.005, 1e-15);
    EXPECT_NEAR(high.error_ns, 0.00501, 1e-15);
    EXPECT_NEAR(judge_disable(0.09499, 0.100).error_ns, -0.00501, 1e-15);
}

TEST(DisableCheck, FloorAt20Picoseconds) {
    EXPECT_FALSE(judge_disable(0.02201, 0.020).pass);
    EXPECT_FALSE(judge_disable(0.01799, 0.020).pass);
    EXPECT_TRUE(judge_disable(0.02199, 0.020).pass);
    EXPECT_TRUE(judge_disable(0.01801, 0.020).pass);
    EXPECT_NEAR(judge_disable(0.02201, 0.020).limit_ns, 0.002, 1e-15);
}

TEST(DisableCheck, NegativeDirectDelayTakesItsMagnitude) {
    EXPECT_TRUE(judge_disable(-0.2900, -0.2959).pass);
    EXPECT_FALSE(judge_disable(-0.2800, -0.2959).pass);
    EXPECT_NEAR(judge_disable(-0.2800, -0.2959).limit_ns, 0.014795, 1e-12);
}

TEST(DisableCheck, ValueNotFiniteFails) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    EXPECT_FALSE(judge_disable(nan, 0.1).pass);
    EXPECT_FALSE(judge_disable(0.1, nan).pass);
    EXPECT_FALSE(judge_disable(inf, 0.1).pass);
    EXPECT_FALSE(judge_disable(0.1, inf).pass);
}

// ---------------------------------------------------------------------------
// Inputs that cannot be judged
// ---------------------------------------------------------------------------

TEST(DisableCheck, GarbledTableFails) { expect_input_fault("garbled.lib", "cell_rise"); }

TEST(DisableCheck, ScalarDelayTableFails) { expect_input_fault("scalar_delay.lib", "cell_rise"); }

TEST(DisableCheck, TransitionNotScalarZeroFails) { expect_input_fault("transition_not_zero.lib", "rise_transition"); }

TEST(DisableCheck, MissingDisableGroupFails) { expect_input_fault("no_disable.lib", "three_state_disable"); }

TEST(DisableCheck, MissingLibertyFails) { expect_input_fault("no_such_file.lib", "three_state_disable"); }

TEST(DisableCheck, MissingNetlistFails) {
    DisableCheckSetup setup = setup_of("linear_ebuf.lib", "missing_netlist");
    setup.corners.front().netlists = scratch_folder("disable_check/missing_netlist/no_netlists");
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(lines_with(report, {"no_netlists/keld_linear_ebuf.sp", "cannot be read", "fail"}).size(), 1u) << report;
}

TEST(DisableCheck, FailedNgspiceFails) {
    DisableCheckSetup setup = setup_of("linear_ebuf.lib", "failed_ngspice");
    setup.runner.ngspice = scratch_folder("disable_check/failed_ngspice/no_ngspice");
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(lines_with(report, {"disable check", "no_ngspice", "fail"}).size(), 1u) << report;
    EXPECT_TRUE(lines_with(report, {"cell_rise grid"}).empty()) << report;
}

TEST(DisableCheck, NoThreeStateCellFails) {
    DisableCheckSetup setup = setup_of("plain.lib", "plain");
    setup.cells           = {"keld_linear_buf"};
    setup.kit_three_state = {};
    for (auto& corner : setup.corners) corner.cells = setup.cells;
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_NE(report.find("no chosen cell has a three-state output (keld_linear_buf)"), std::string::npos) << report;
}

// The kit's word stands when the written file lost the three_state attribute
TEST(DisableCheck, KitThreeStateWithoutWrittenGroupFails) {
    DisableCheckSetup setup = setup_of("plain.lib", "plain_kit");
    setup.cells           = {"keld_linear_buf"};
    setup.kit_three_state = {"keld_linear_buf"};
    for (auto& corner : setup.corners) corner.cells = setup.cells;
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(lines_with(report, {"plain.lib", "keld_linear_buf", "no three_state_disable group", "fail"}).size(), 1u)
        << report;
}

// ---------------------------------------------------------------------------
// Value check of the deck's lines
// ---------------------------------------------------------------------------

TEST(DisableCheck, ValueCheckHoldsLinesToTheirPoints) {
    const DisableDeck deck = stand_in_deck({point_at("cell_fall", 0.01, 0.05), point_at("cell_rise", 0.01, 0.05)});
    const DeckJob job = check_disable_job(deck, read_file_bytes(source_dir + "/" + disable_template), vdd,
                                         empty_models(), {});
    ASSERT_EQ(job.planned_lines, 2u);
    const std::string fall = "KELD arc=TE_B-Z point=0 edge=fall slew_s=1E-11 high_v=1.8 load_f=5E-14 data_v=1.8 "
                             "pull_v=0 step_s=3.3E-13 time_points=4864 delay_s=9.63496E-11 driven_v=1.02699";
    const std::string rise = "KELD arc=TE_B-Z point=1 edge=rise slew_s=1E-11 high_v=1.8 load_f=5E-14 data_v=0 "
                             "pull_v=1.8 step_s=3.3E-13 time_points=4864 delay_s=9.63496E-11 driven_v=0.773013";
    job.check_values({fall, rise});

    // another point, another load, the resistor on the wrong rail, Z not driven
    const auto replaced = [](std::string line, const std::string& from, const std::string& to) {
        return line.replace(line.find(from), from.size(), to);
    };
    EXPECT_NE(run_error_of([&] { job.check_values({rise, fall}); }).find("point 0"), std::string::npos);
    EXPECT_NE(run_error_of([&] { job.check_values({replaced(fall, "load_f=5E-14", "load_f=1E-15"), rise}); })
                  .find("load_f"),
              std::string::npos);
    EXPECT_NE(run_error_of([&] { job.check_values({replaced(fall, "pull_v=0", "pull_v=1.8"), rise}); })
                  .find("pull_v"),
              std::string::npos);
    EXPECT_NE(run_error_of([&] { job.check_values({fall, replaced(rise, "driven_v=0.773013", "driven_v=1.02699")}); })
                  .find("driven level"),
              std::string::npos);
    EXPECT_NE(run_error_of([&] { job.check_values({replaced(fall, "driven_v=1.02699", "driven_v=1.9"), rise}); })
                  .find("driven level"),
              std::string::npos);
    EXPECT_NE(run_error_of([&] { job.check_values({fall}); }).find("1 KELD lines, 2 planned"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Direct runs in ngspice
// ---------------------------------------------------------------------------

// From V0 = 1.027 V, Z moves 0.18 V in R C ln(V0 / (V0 - 0.18 V)) = 0.1927 R C
// on either edge, since the rise starts 1.027 V below VDD. The switch opens
// at TE_B's 50% point, so nothing is taken off the deck's delay. The slews
// keep the step under 0.4% of each delay, so that the switch's timing on the
// time grid stays inside the 1% bound.
TEST(DisableCheckRealNgspice, RcDecayMatchesHandCalculation) {
    const std::string folder = scratch_folder("disable_check/rc_decay");
    fs::remove_all(folder);
    const DisableDeck deck = stand_in_deck({point_at("cell_fall", 0.001, 0.005), point_at("cell_fall", 0.01, 0.05),
                                            point_at("cell_rise", 0.001, 0.005), point_at("cell_rise", 0.01, 0.05)});
    const DeckJob job = check_disable_job(deck, read_file_bytes(source_dir + "/" + disable_template), vdd,
                                         empty_models(), {});
    const std::vector<MeasureLine> lines =
        parse_measure_lines(run_decks({job}, runner_in(folder)).front().lines, job.name);
    ASSERT_EQ(lines.size(), 4u);

    for (std::size_t k = 0; k < lines.size(); ++k) {
        const DisablePoint& point = deck.points[k];
        const double hand   = hand_delay_s(point.load_pf * 1e-12);
        const double direct = lines[k].number("delay_s");
        const double level  = point.rises() ? driven_low_v() : driven_high_v();
        std::printf("RC decay %s at %g fF: hand %.4f ps, deck %.4f ps, driven %.5f V (hand %.5f V)\n",
                    point.table.c_str(), point.load_pf * 1e3, hand * 1e12, direct * 1e12,
                    lines[k].number("driven_v"), level);
        EXPECT_NEAR(direct, hand, 0.01 * hand) << lines[k].source;
        EXPECT_NEAR(lines[k].number("driven_v"), level, 1e-4) << lines[k].source;
    }
    EXPECT_NEAR(hand_delay_s(5e-15), 9.635e-12, 0.001e-12);
    EXPECT_NEAR(hand_delay_s(50e-15), 96.35e-12, 0.01e-12);
}

// Fresh and aged corners read the same hand tables
TEST(DisableCheckRealNgspice, HandTablesPass) {
    std::string report;
    EXPECT_EQ(run(setup_of("linear_ebuf.lib", "hand_tables", {fresh, aged}), report), 0) << report;
    EXPECT_EQ(lines_with(report, {"pass"}).size(), 9u) << report;
    EXPECT_EQ(lines_with(report, {aged, "cell_fall between"}).size(), 1u) << report;
    EXPECT_NE(report.find("disable check: pass, 8 items"), std::string::npos) << report;

    // Z's rise capacitance (2.1 fF) comes off a 0-to-Z point, its fall capacitance (1.9 fF) off a 1-to-Z one
    EXPECT_EQ(lines_with(report, {std::string(fresh) + " TE_B-Z cell_rise grid", "net 0.05 pF  capacitor 0.0479 pF"}).size(), 1u) << report;
    EXPECT_EQ(lines_with(report, {std::string(fresh) + " TE_B-Z cell_fall grid", "net 0.05 pF  capacitor 0.0481 pF"}).size(), 1u) << report;
    std::printf("%s", report.c_str());
}

TEST(DisableCheckRealNgspice, EntryTenPercentHighFails) {
    std::string report;
    EXPECT_NE(run(setup_of("linear_ebuf_high.lib", "high_entry"), report), 0) << report;
    const std::vector<std::string> misses = lines_with(report, {"ps  fail"});
    ASSERT_EQ(misses.size(), 1u) << report;
    EXPECT_NE(misses.front().find("cell_rise grid"), std::string::npos) << report;
    EXPECT_EQ(lines_with(report, {"ps  pass"}).size(), 3u) << report;
    EXPECT_NE(report.find("disable check: fail, 1 of 4 items missed, 0 inputs not read or run"), std::string::npos)
        << report;
    std::printf("%s", report.c_str());
}
