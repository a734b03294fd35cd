// ---------------------------------------------------------------------------
// derate_tcl_test.cpp  Derate Tcl text and its reading in OpenSTA
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "base/errors.h"
#include "base/process.h"
#include "base/text.h"
#include "derate/class_derate.h"
#include "derate/tcl_writer.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

using keld::ClassDerate;
using keld::TimingSense;
using keld::TimingType;

const std::string kAged    = "tt_125C_1v80_10y_dp50";
const std::string kFresh   = "tt_125C_1v80";
const std::string kLibrary = "keld__tt_125C_1v80";
const std::string kCell    = "keld_sample_einv";

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------

std::string case_file(const std::string& name) {
    return std::string(KELD_SOURCE_DIR) + "/tests/cases/derate_tcl/" + name;
}

std::string script_file() { return std::string(KELD_SOURCE_DIR) + "/scripts/read_derate_tcl.sh"; }

std::vector<keld::LibCell> fresh_cells() {
    const keld::KitLibrary library = keld::read_liberty(case_file("fresh_einv.lib"), {kCell});
    std::vector<keld::LibCell> cells;
    for (const auto& entry : library.cells) cells.push_back(entry.second);
    return cells;
}

ClassDerate ratio_class(const std::string& cell, TimingType type, const std::string& edge, double ratio,
                        const std::string& arc) {
    ClassDerate derate;
    derate.cell         = cell;
    derate.corner       = kAged;
    derate.fresh_corner = kFresh;
    derate.timing_type  = type;
    derate.edge         = edge;
    derate.has_ratio    = true;
    derate.ratio        = ratio;
    derate.arc          = arc;
    derate.state        = "-";
    return derate;
}

ClassDerate shift_class(const std::string& cell, TimingType type, const std::string& edge, double shift_ps,
                        const std::string& arc) {
    ClassDerate derate = ratio_class(cell, type, edge, 0.0, arc);
    derate.has_ratio   = false;
    derate.shift_ps    = shift_ps;
    return derate;
}

// The three-state inverter's classes. Its A-Z arc is negative_unate, its
// enable arc starts on a falling TE_B and its disable arc on a rising one,
// so a falling input reaches the combinational rise class (1.0712) and both
// enable classes (1.05, 1.03), and a rising input the combinational fall
// class (1.0133) and the disable classes, which hold shifts.
std::vector<ClassDerate> einv_classes() {
    return {ratio_class(kCell, TimingType::combinational, "rise", 1.0712, "A-Z"),
            ratio_class(kCell, TimingType::combinational, "fall", 1.0133, "A-Z"),
            ratio_class(kCell, TimingType::three_state_enable, "rise", 1.05, "TE_B-Z"),
            ratio_class(kCell, TimingType::three_state_enable, "fall", 1.03, "TE_B-Z"),
            shift_class(kCell, TimingType::three_state_disable, "rise", 1.25, "TE_B-Z"),
            shift_class(kCell, TimingType::three_state_disable, "fall", 0.75, "TE_B-Z")};
}

std::string einv_text(const std::vector<ClassDerate>& classes) {
    return keld::derate_tcl_text(classes, fresh_cells(), kAged, kLibrary, "keld derate (unit test)");
}

std::string command(const std::string& edge, const std::string& factor, const std::string& cell = kCell) {
    return "set_timing_derate -late -cell_delay -" + edge + " " + factor + " [get_lib_cells " + kLibrary + "/" +
           cell + "]\n";
}

std::size_t count_of(const std::string& text, const std::string& part) {
    std::size_t count = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

// A one-output cell of one timing type, for edge mapping cases
keld::LibCell one_arc_cell(const std::string& name, TimingSense sense) {
    keld::TimingGroup group;
    group.related_pin  = "A";
    group.timing_sense = sense;
    group.timing_type  = TimingType::combinational;

    keld::Pin input;
    input.name      = "A";
    input.direction = "input";
    keld::Pin output;
    output.name      = "X";
    output.direction = "output";
    output.timing    = {group};

    keld::LibCell cell;
    cell.name = name;
    cell.pins = {input, output};
    return cell;
}

// ---------------------------------------------------------------------------
// Scratch files and programs
// ---------------------------------------------------------------------------

class Scratch {
public:
    Scratch() {
        const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
        path_ = keld::scratch_folder(std::string("derate_tcl_") + test->name());
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~Scratch() { fs::remove_all(path_); }

    std::string write(const std::string& name, const std::string& text) const {
        const std::string path = path_ + "/" + name;
        std::ofstream(path) << text;
        return path;
    }
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

bool sta_on_path() {
    try {
        keld::find_program("sta");
        return true;
    } catch (const keld::RunError&) {
        return false;
    }
}

// This process's environment with one entry set
std::vector<std::string> environment_with(const std::string& name, const std::string& value) {
    std::vector<std::string> environment;
    for (const std::string& entry : keld::process_environment())
        if (entry.rfind(name + "=", 0) != 0) environment.push_back(entry);
    environment.push_back(name + "=" + value);
    return environment;
}

keld::ProgramResult read_derates(const std::string& liberty, const std::string& tcl,
                                 std::vector<std::string> environment = environment_with("HOME", "")) {
    keld::ProgramOptions options;
    options.environment = std::move(environment);
    return keld::run_program(script_file(), {liberty, tcl}, options);
}

// Delay column of each "u1/Z" line, by the "KELD ..." marker line before it
std::vector<std::pair<std::string, double>> cell_delays(const std::string& output) {
    const std::regex marker("^KELD (.*)$");
    const std::regex delay_line("^\\s*([0-9.]+)\\s+[0-9.]+\\s+[v^] u1/Z ");
    std::vector<std::pair<std::string, double>> delays;
    std::string stage, path;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_search(line, match, marker)) {
            const std::string label = match[1];
            if (label.rfind("path ", 0) == 0)
                path = label;
            else
                stage = label;
        } else if (std::regex_search(line, match, delay_line)) {
            delays.emplace_back(stage + " " + path, std::stod(match[1]));
        }
    }
    return delays;
}

}  // namespace

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

TEST(DerateTcl, OneCommandPerCellAndInputEdgeWithTheLargestRatio) {
    const std::string text = einv_text(einv_classes());

    // Commands
    EXPECT_EQ(count_of(text, "set_timing_derate"), 2u) << text;
    EXPECT_NE(text.find(command("fall", "1.0712")), std::string::npos) << text;
    EXPECT_NE(text.find(command("rise", "1.0133")), std::string::npos) << text;
    EXPECT_EQ(text.find(" 1.05 ["), std::string::npos) << text;

    // Header
    EXPECT_NE(text.find("# derates_" + kAged + ".tcl  "), std::string::npos) << text;
    EXPECT_NE(text.find("Generated by keld derate (unit test), which writes the whole file."), std::string::npos) << text;
    EXPECT_NE(text.find("Aged corner " + kAged + ", fresh twin " + kFresh + "."), std::string::npos) << text;
    EXPECT_NE(text.find("library " + kLibrary + "."), std::string::npos) << text;
    EXPECT_NE(text.find("one cell_delay factor per library cell and edge"), std::string::npos) << text;
    EXPECT_NE(text.find("input edge of an arc"), std::string::npos) << text;
    const std::regex fall_source("#   keld_sample_einv +fall +1\\.0712 +combinational +rise +A-Z +- +[^\n]*\n");
    const std::regex rise_source("#   keld_sample_einv +rise +1\\.0133 +combinational +fall +A-Z +- +[^\n]*\n");
    EXPECT_TRUE(std::regex_search(text, fall_source)) << text;
    EXPECT_TRUE(std::regex_search(text, rise_source)) << text;

    // Classes without a ratio and edges without a command
    const std::regex disable_rise("#   keld_sample_einv +three_state_disable +rise +1\\.25 ps +TE_B-Z +-\n");
    const std::regex disable_fall("#   keld_sample_einv +three_state_disable +fall +0\\.75 ps +TE_B-Z +-\n");
    EXPECT_TRUE(std::regex_search(text, disable_rise)) << text;
    EXPECT_TRUE(std::regex_search(text, disable_fall)) << text;
    EXPECT_NE(text.find("# Cells and input edges without a command:\n#   none\n"), std::string::npos) << text;

    // Every line a comment, a blank or a command
    for (const std::string& line : keld::split_lines(text))
        EXPECT_TRUE(line.empty() || line[0] == '#' || line.rfind("set_timing_derate ", 0) == 0) << line;
}

TEST(DerateTcl, ClassOrderDoesNotChangeTheText) {
    std::vector<ClassDerate> classes = einv_classes();
    const std::string forward = einv_text(classes);
    std::reverse(classes.begin(), classes.end());
    EXPECT_EQ(einv_text(classes), forward);
    std::rotate(classes.begin(), classes.begin() + 2, classes.end());
    EXPECT_EQ(einv_text(classes), forward);
}

TEST(DerateTcl, LargestWinsInBothOrders) {
    // The enable class above the combinational one, given after and before it
    std::vector<ClassDerate> classes = einv_classes();
    classes[2].ratio = 1.0713;
    const std::string after = einv_text(classes);
    std::swap(classes[0], classes[2]);
    const std::string before = einv_text(classes);
    EXPECT_EQ(after, before);
    EXPECT_NE(after.find(command("fall", "1.0713")), std::string::npos) << after;
    const std::regex source("#   keld_sample_einv +fall +1\\.0713 +three_state_enable +rise +TE_B-Z +- +[^\n]*\n");
    EXPECT_TRUE(std::regex_search(after, source)) << after;

    // Equal ratios name the combinational class either way
    classes = einv_classes();
    classes[2].ratio = 1.0712;
    const std::string tie = einv_text(classes);
    std::reverse(classes.begin(), classes.end());
    EXPECT_EQ(einv_text(classes), tie);
    const std::regex tie_source("#   keld_sample_einv +fall +1\\.0712 +combinational +rise +A-Z +- +[^\n]*\n");
    EXPECT_TRUE(std::regex_search(tie, tie_source)) << tie;
}

TEST(DerateTcl, EdgesFollowTheTimingSense) {
    // A positive_unate arc keeps the edge, a non_unate one takes the larger
    // ratio on both input edges
    const std::vector<keld::LibCell> cells = {one_arc_cell("keld_sample_buf", TimingSense::positive_unate),
                                              one_arc_cell("keld_sample_xor", TimingSense::non_unate)};
    const std::vector<ClassDerate> classes = {
        ratio_class("keld_sample_buf", TimingType::combinational, "rise", 1.04, "A-X"),
        ratio_class("keld_sample_buf", TimingType::combinational, "fall", 1.02, "A-X"),
        ratio_class("keld_sample_xor", TimingType::combinational, "rise", 1.01, "A-X"),
        ratio_class("keld_sample_xor", TimingType::combinational, "fall", 1.06, "A-X")};
    const std::string text = keld::derate_tcl_text(classes, cells, kAged, kLibrary, "keld derate (unit test)");
    EXPECT_NE(text.find(command("rise", "1.04", "keld_sample_buf")), std::string::npos) << text;
    EXPECT_NE(text.find(command("fall", "1.02", "keld_sample_buf")), std::string::npos) << text;
    EXPECT_NE(text.find(command("rise", "1.06", "keld_sample_xor")), std::string::npos) << text;
    EXPECT_NE(text.find(command("fall", "1.06", "keld_sample_xor")), std::string::npos) << text;
    EXPECT_EQ(count_of(text, "set_timing_derate"), 4u) << text;
}

TEST(DerateTcl, EdgeWithoutRatioClassGetsNoCommand) {
    // A buffer whose fall class holds a shift: no command for a falling input
    const std::vector<keld::LibCell> cells = {one_arc_cell("keld_sample_buf", TimingSense::positive_unate)};
    const std::vector<ClassDerate> classes = {
        ratio_class("keld_sample_buf", TimingType::combinational, "rise", 1.04, "A-X"),
        shift_class("keld_sample_buf", TimingType::combinational, "fall", 2.5, "A-X")};
    const std::string text = keld::derate_tcl_text(classes, cells, kAged, kLibrary, "keld derate (unit test)");
    EXPECT_EQ(count_of(text, "set_timing_derate"), 1u) << text;
    EXPECT_NE(text.find(command("rise", "1.04", "keld_sample_buf")), std::string::npos) << text;
    const std::regex uncovered("# Cells and input edges without a command:\n#   cell +input edge\n"
                               "#   keld_sample_buf +fall\n");
    EXPECT_TRUE(std::regex_search(text, uncovered)) << text;
}

// ---------------------------------------------------------------------------
// Refused inputs
// ---------------------------------------------------------------------------

TEST(DerateTcl, EmptyListFails) {
    const std::string message = keld::error_of([] { einv_text({}); });
    EXPECT_NE(message.find("no derate classes"), std::string::npos) << message;
}

TEST(DerateTcl, RatioMustBeFiniteAndPositive) {
    for (double ratio : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity(), 0.0,
                         -1.0712}) {
        std::vector<ClassDerate> classes = einv_classes();
        classes[1].ratio = ratio;
        const std::string message = keld::error_of([&] { einv_text(classes); });
        EXPECT_NE(message.find("combinational fall: ratio"), std::string::npos) << message;
    }

    // Just past zero is a ratio
    std::vector<ClassDerate> classes = einv_classes();
    classes[1].ratio = std::numeric_limits<double>::denorm_min();
    EXPECT_NO_THROW(einv_text(classes));

    // A shift that is not finite
    classes = einv_classes();
    classes[4].shift_ps = std::numeric_limits<double>::infinity();
    const std::string message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("three_state_disable rise: shift"), std::string::npos) << message;
}

TEST(DerateTcl, ClassOfAnotherCornerOrTwinFails) {
    std::vector<ClassDerate> classes = einv_classes();
    classes[3].corner = "tt_125C_1v80_5y_dp50";
    std::string message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("of corner tt_125C_1v80_5y_dp50, not " + kAged), std::string::npos) << message;

    classes = einv_classes();
    classes[5].fresh_corner = "tt_025C_1v80";
    message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("fresh twin"), std::string::npos) << message;

    message = keld::error_of(
        [] { keld::derate_tcl_text(einv_classes(), fresh_cells(), kAged, "keld__tt_025C_1v80", "keld derate"); });
    EXPECT_NE(message.find("library keld__tt_025C_1v80 is not " + kLibrary), std::string::npos) << message;
}

TEST(DerateTcl, CellWithoutAnyClassFails) {
    std::vector<keld::LibCell> cells = fresh_cells();
    cells.push_back(one_arc_cell("keld_sample_buf", TimingSense::positive_unate));
    const std::string message = keld::error_of(
        [&] { keld::derate_tcl_text(einv_classes(), cells, kAged, kLibrary, "keld derate (unit test)"); });
    EXPECT_NE(message.find("cell keld_sample_buf has no class"), std::string::npos) << message;
}

TEST(DerateTcl, MissingRepeatedOrUnknownClassFails) {
    // An enable class left out
    std::vector<ClassDerate> classes = einv_classes();
    classes.erase(classes.begin() + 3);
    std::string message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("three_state_enable arcs but no class for output edge fall"), std::string::npos)
        << message;

    // A class given twice
    classes = einv_classes();
    classes.push_back(classes[0]);
    message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("combinational rise is given twice"), std::string::npos) << message;

    // A cell that the library does not hold
    classes = einv_classes();
    classes.push_back(ratio_class("keld_sample_missing", TimingType::combinational, "rise", 1.02, "A-Z"));
    message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("has no such cell"), std::string::npos) << message;

    // An arc that the cell does not hold
    classes = einv_classes();
    classes[0].arc = "TE_B-Z";
    message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("no combinational arc TE_B-Z"), std::string::npos) << message;

    // A garbled edge and a cell name that is not one Tcl word
    classes = einv_classes();
    classes[0].edge = "up";
    message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("neither rise nor fall"), std::string::npos) << message;
    classes = einv_classes();
    classes[0].cell = "keld_sample_einv]";
    message = keld::error_of([&] { einv_text(classes); });
    EXPECT_NE(message.find("other than a letter"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

TEST(DerateTcl, OpenStaPathDelaysMatchHandCalculation) {
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH, so the derates cannot be read by OpenSTA";
    Scratch scratch;
    const std::string tcl = scratch.write("derates_" + kAged + ".tcl", einv_text(einv_classes()));

    keld::ProgramOptions options;
    options.environment = environment_with("HOME", "");
    options.environment.push_back("KELD_LIBERTY=" + case_file("fresh_einv.lib"));
    options.environment.push_back("KELD_DERATE_TCL=" + tcl);
    const keld::ProgramResult result =
        keld::run_program("sta", {"-no_init", "-no_splash", "-exit", case_file("path.tcl")}, options);
    ASSERT_TRUE(result.succeeded()) << result.output;
    EXPECT_EQ(keld::lower(result.output).find("warning"), std::string::npos) << result.output;
    EXPECT_EQ(keld::lower(result.output).find("error"), std::string::npos) << result.output;

    // Slew 0.037 ns sits 0.3 of the way from 0.01 to 0.1, and the load
    // 0.0036 pF plus Z's own 0.001 pF 0.4 of the way from 0.001 to 0.01.
    // A-Z cell_rise:  0.7 (0.6 0.030 + 0.4 0.060) + 0.3 (0.6 0.045 + 0.4 0.080) = 0.0471
    // A-Z cell_fall:  0.7 (0.6 0.020 + 0.4 0.045) + 0.3 (0.6 0.035 + 0.4 0.065) = 0.0351
    // enable rise:    0.7 (0.6 0.040 + 0.4 0.070) + 0.3 (0.6 0.055 + 0.4 0.090) = 0.0571
    // disable 0 to Z: 0.7 (0.6 0.025 + 0.4 0.028) + 0.3 (0.6 0.030 + 0.4 0.033) = 0.0277
    // A falling input (A-Z rise, enable) takes 1.0712 and a rising input
    // (A-Z fall, disable) 1.0133.
    const std::vector<std::pair<std::string, double>> expected = {
        {"fresh path a fall rise",      0.0471},
        {"fresh path a rise fall",      0.0351},
        {"fresh path te_b fall rise",   0.0571},
        {"fresh path te_b rise rise",   0.0277},
        {"derated path a fall rise",    0.0471 * 1.0712},
        {"derated path a rise fall",    0.0351 * 1.0133},
        {"derated path te_b fall rise", 0.0571 * 1.0712},
        {"derated path te_b rise rise", 0.0277 * 1.0133},
    };
    const auto delays = cell_delays(result.output);
    ASSERT_EQ(delays.size(), expected.size()) << result.output;
    for (std::size_t k = 0; k < expected.size(); ++k) {
        EXPECT_EQ(delays[k].first, expected[k].first) << result.output;
        EXPECT_NEAR(delays[k].second, expected[k].second, 1e-4) << delays[k].first;
    }
}

TEST(DerateTcl, ReaderScriptPassesWrittenTextWithEmptyHome) {
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH, so the derates cannot be read by OpenSTA";
    Scratch scratch;
    const std::string tcl = scratch.write("derates_" + kAged + ".tcl", einv_text(einv_classes()));
    const keld::ProgramResult result = read_derates(case_file("fresh_einv.lib"), tcl);
    EXPECT_TRUE(result.succeeded()) << result.output;
    EXPECT_NE(result.output.find("no error or warning"), std::string::npos) << result.output;
}

TEST(DerateTcl, ReaderScriptFailsGarbledTcl) {
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH, so the derates cannot be read by OpenSTA";
    Scratch scratch;
    const std::string garbled = scratch.write(
        "garbled.tcl", "set_timing_derate -late -cell_delay -rize 1.0712 [get_lib_cells " + kLibrary + "/" + kCell + "]\n");
    keld::ProgramResult result = read_derates(case_file("fresh_einv.lib"), garbled);
    EXPECT_EQ(result.exit_status, 1) << result.output;
    EXPECT_NE(result.output.find("-rize is not a known keyword or flag"), std::string::npos) << result.output;

    // A library that was not read gives OpenSTA's warning, and fails
    const std::string other = scratch.write(
        "other.tcl", "set_timing_derate -late -cell_delay -rise 1.0712 [get_lib_cells keld__tt_025C_1v80/" + kCell + "]\n");
    result = read_derates(case_file("fresh_einv.lib"), other);
    EXPECT_EQ(result.exit_status, 1) << result.output;
    EXPECT_NE(result.output.find("keld__tt_025C_1v80"), std::string::npos) << result.output;

    // A Tcl file that is not there
    result = read_derates(case_file("fresh_einv.lib"), scratch.path() + "/absent.tcl");
    EXPECT_EQ(result.exit_status, 1) << result.output;
    EXPECT_NE(result.output.find("not a readable file"), std::string::npos) << result.output;
}

TEST(DerateTcl, ReaderScriptFailsFactorAboveTwo) {
    // OpenSTA warns of a derating factor above 2.0, so the read fails there
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH, so the derates cannot be read by OpenSTA";
    Scratch scratch;
    std::vector<ClassDerate> classes = einv_classes();
    classes[0].ratio = 2.0;
    keld::ProgramResult result = read_derates(case_file("fresh_einv.lib"), scratch.write("two.tcl", einv_text(classes)));
    EXPECT_TRUE(result.succeeded()) << result.output;

    classes[0].ratio = 2.0001;
    result = read_derates(case_file("fresh_einv.lib"), scratch.write("above_two.tcl", einv_text(classes)));
    EXPECT_EQ(result.exit_status, 1) << result.output;
    EXPECT_NE(result.output.find("derating factor greater than 2.0"), std::string::npos) << result.output;
}

TEST(DerateTcl, ReaderScriptFailsWithoutSta) {
    // A PATH of the script's own tools only
    Scratch scratch;
    const std::string tools = scratch.path() + "/bin";
    fs::create_directories(tools);
    for (const char* tool : {"env", "bash", "mktemp", "cat", "rm", "grep"})
        fs::create_symlink(keld::find_program(tool), tools + "/" + tool);
    const std::string tcl = scratch.write("derates_" + kAged + ".tcl", einv_text(einv_classes()));

    const keld::ProgramResult result =
        read_derates(case_file("fresh_einv.lib"), tcl, environment_with("PATH", tools));
    EXPECT_EQ(result.exit_status, 1) << result.output;
    EXPECT_NE(result.output.find("sta is not on PATH"), std::string::npos) << result.output;
}

// ---------------------------------------------------------------------------
// A non-unate kit cell
// ---------------------------------------------------------------------------

// mux2i_1's S is non-unate (two groups of S-Y, one of each sense), so either
// input edge reaches both output edges and each command takes the larger
// ratio, 1.0579 of the rise class, whichever class comes first
TEST(DerateTcl, NonUnateKitCellTakesTheLargerRatioOnBothEdges) {
    const keld::KitLibrary kit = keld::read_liberty(keld::kit_paths().liberty_tt, {"sky130_fd_sc_hd__mux2i_1"});
    ClassDerate rise, fall;
    for (ClassDerate* item : {&rise, &fall}) {
        item->cell         = "sky130_fd_sc_hd__mux2i_1";
        item->corner       = "tt_125C_1v80_10y_dp50";
        item->fresh_corner = "tt_125C_1v80";
        item->timing_type  = TimingType::combinational;
        item->has_ratio    = true;
        item->arc          = "S-Y";
        item->state        = "A0=0,A1=1";
    }
    rise.edge  = "rise";
    rise.ratio = 1.0579;
    fall.edge  = "fall";
    fall.ratio = 1.0257;
    for (const auto& order : {std::vector<ClassDerate>{rise, fall}, std::vector<ClassDerate>{fall, rise}}) {
        const std::string text = keld::derate_tcl_text(order, {kit.cells.at("sky130_fd_sc_hd__mux2i_1")},
                                                 "tt_125C_1v80_10y_dp50", "keld__tt_125C_1v80", "derate_tcl_test");
        EXPECT_NE(text.find("set_timing_derate -late -cell_delay -rise 1.0579 [get_lib_cells "
                            "keld__tt_125C_1v80/sky130_fd_sc_hd__mux2i_1]"),
                  std::string::npos)
            << text;
        EXPECT_NE(text.find("set_timing_derate -late -cell_delay -fall 1.0579 [get_lib_cells "
                            "keld__tt_125C_1v80/sky130_fd_sc_hd__mux2i_1]"),
                  std::string::npos)
            << text;
        EXPECT_EQ(text.find("1.0257 [get_lib_cells"), std::string::npos) << text;
    }
}
