// ---------------------------------------------------------------------------
// derate_check_test.cpp  Derate check judgement, labels, inputs and decks
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <sstream>

#include "ageing/nbti.h"
#include "base/files.h"
#include "base/library_config.h"
#include "base/names.h"
#include "base/text.h"
#include "check/derate_check.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/netlist_writer.h"
#include "sim/measure.h"
#include "stress/stress_check.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace keld;

namespace {

const std::string source_dir = KELD_SOURCE_DIR;
const std::string cases      = source_dir + "/tests/cases/derates";
const char* const clkinv     = "sky130_fd_sc_hd__clkinv_8";
const char* const aged       = "tt_125C_1v80_10y_dp50";
const char* const fresh      = "tt_125C_1v80";
constexpr double vdd         = 1.8;

const Scenario corner_scenario{"10y_dp50", 10.0, 0.5, 125.0};

// ---------------------------------------------------------------------------
// Hand-made tables and direct delays
// ---------------------------------------------------------------------------

// A table of one ratio everywhere but at the given entries
DerateTable hand_table(const std::string& edge, double ratio,
                       const std::map<DerateScenario, double>& entries = {}) {
    DerateTable table;
    table.cell                 = clkinv;
    table.edge                 = edge;
    table.temperature_c        = 125.0;
    table.stress_temperature_c = 125.0;
    table.exponent_n           = 0.16;
    table.years                = derate_years();
    table.data_probabilities   = derate_data_probabilities();
    for (double years : table.years) {
        std::vector<DerateEntry> row;
        for (double data_probability : table.data_probabilities) {
            const auto found = entries.find({years, data_probability});
            const double value = found == entries.end() ? ratio : found->second;
            row.push_back({value, "A-Y", "-", 0.06, 0.06 * value});
        }
        table.entries.push_back(row);
    }
    return table;
}

ClassDerate hand_class(TimingType timing_type, const std::string& edge, double figure, bool has_ratio = true) {
    ClassDerate derate;
    derate.cell         = clkinv;
    derate.corner       = aged;
    derate.fresh_corner = fresh;
    derate.timing_type  = timing_type;
    derate.edge         = edge;
    derate.has_ratio    = has_ratio;
    (has_ratio ? derate.ratio : derate.shift_ps) = figure;
    derate.arc = "A-Y";
    return derate;
}

// Direct delays of A-Y at every scenario the check runs, one ratio an edge
std::map<DerateScenario, std::vector<ReferenceDelay>> hand_direct(double rise, double fall) {
    std::map<DerateScenario, std::vector<ReferenceDelay>> direct;
    for (const auto& scenario : direct_scenarios(corner_scenario))
        direct[scenario] = {{"A-Y", "-", TimingType::combinational, "rise", 0.0606, 0.0606 * rise},
                            {"A-Y", "-", TimingType::combinational, "fall", 0.0658, 0.0658 * fall}};
    return direct;
}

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

std::vector<std::string> lines_of(const std::vector<DerateItem>& items) {
    std::vector<std::string> lines;
    for (const auto& item : items) lines.push_back(item_line(item));
    return lines;
}

std::size_t count_starting(const std::vector<std::string>& lines, const std::string& start) {
    std::size_t count = 0;
    for (const auto& line : lines) count += line.rfind(start, 0) == 0 ? 1 : 0;
    return count;
}

// ---------------------------------------------------------------------------
// Kit and check setup
// ---------------------------------------------------------------------------

// PDK_ROOT unset throws here and fails every test that needs the kit
const KitLibrary& kit_library() {
    static const KitLibrary library =
        read_liberty(kit_paths().liberty_tt,
                     {"sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__mux2i_1",
                      "sky130_fd_sc_hd__nor4_4", "sky130_fd_sc_hd__a2bb2o_2", "sky130_fd_sc_hd__fa_1"});
    return library;
}

DerateCheckSetup setup_in(const std::string& name) {
    const std::string folder = scratch_folder("derate_check/" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);

    DerateCheckSetup setup;
    setup.corners_chosen = {aged};
    setup.corners.push_back({aged, fresh, 125.0, corner_scenario, {clkinv}});
    setup.build          = BuildPaths(folder + "/build");
    setup.netlist_folder = folder + "/build/check/derates";
    setup.label_folder   = cases;
    setup.kit_spice      = kit_paths().spice;
    setup.kit_liberty    = kit_paths().liberty_tt;
    setup.params         = read_nbti_params(source_dir + "/params/nbti_assumed.toml");
    setup.vdd            = vdd;
    setup.template_text  = read_file_bytes(source_dir + "/" + derate_check_template);

    // no test here may reach ngspice
    setup.runner.ngspice   = folder + "/no_ngspice";
    setup.runner.cache_dir = folder + "/cache";
    setup.runner.run_dir   = folder + "/run";
    setup.runner.progress  = false;
    return setup;
}

void place(const std::string& from, const std::string& to) {
    fs::create_directories(fs::path(to).parent_path());
    fs::copy_file(from, to, fs::copy_options::overwrite_existing);
}

int run(const DerateCheckSetup& setup, std::string& report) {
    std::ostringstream out;
    const int status = run_check_derates(setup, out);
    report = out.str();
    return status;
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

TEST(DerateCheck, DifferenceJustPastTheLimitFails) {
    EXPECT_FALSE(judge_derate(1.06101, 1.051).pass);
    EXPECT_FALSE(judge_derate(1.04099, 1.051).pass);
    EXPECT_TRUE(judge_derate(1.06099, 1.051).pass);
    EXPECT_TRUE(judge_derate(1.04101, 1.051).pass);
    EXPECT_NEAR(judge_derate(1.06101, 1.051).difference, 0.01001, 1e-12);
    EXPECT_NEAR(judge_derate(1.04099, 1.051).difference, -0.01001, 1e-12);
}

TEST(DerateCheck, ValueNotFiniteFails) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    EXPECT_FALSE(judge_derate(nan, 1.05).pass);
    EXPECT_FALSE(judge_derate(1.05, nan).pass);
    EXPECT_FALSE(judge_derate(inf, 1.05).pass);
    EXPECT_FALSE(judge_derate(1.05, inf).pass);
}

// ---------------------------------------------------------------------------
// Largest ratio
// ---------------------------------------------------------------------------

TEST(DerateCheck, LargestRatioInBothOrders) {
    const ReferenceDelay slow{"A-Y", "B=0", TimingType::combinational, "rise", 0.050, 0.0540};   // 1.08
    const ReferenceDelay fast{"B-Y", "A=0", TimingType::combinational, "rise", 0.100, 0.1050};   // 1.05
    const ReferenceDelay fall{"A-Y", "B=0", TimingType::combinational, "fall", 0.050, 0.0600};   // 1.20

    for (const auto& delays : {std::vector<ReferenceDelay>{slow, fast, fall}, {fall, fast, slow}}) {
        const DirectRatio largest = largest_ratio(delays, "rise", std::nullopt, "test");
        EXPECT_NEAR(largest.ratio, 1.08, 1e-12);
        EXPECT_EQ(largest.arc, "A-Y");
        EXPECT_EQ(largest.state, "B=0");
    }

    // of one timing type only
    const ReferenceDelay enable{"TE_B-Z", "A=1", TimingType::three_state_enable, "rise", 0.140, 0.1540};   // 1.10
    for (const auto& delays : {std::vector<ReferenceDelay>{slow, enable}, {enable, slow}}) {
        EXPECT_EQ(largest_ratio(delays, "rise", std::nullopt, "test").arc, "TE_B-Z");
        EXPECT_EQ(largest_ratio(delays, "rise", TimingType::combinational, "test").arc, "A-Y");
    }
}

TEST(DerateCheck, EqualRatiosKeepTheFirst) {
    const ReferenceDelay first{"A-Y", "-", TimingType::combinational, "rise", 0.050, 0.0525};
    const ReferenceDelay second{"B-Y", "-", TimingType::combinational, "rise", 0.100, 0.1050};
    EXPECT_EQ(largest_ratio({first, second}, "rise", std::nullopt, "test").arc, "A-Y");
    EXPECT_EQ(largest_ratio({second, first}, "rise", std::nullopt, "test").arc, "B-Y");
}

TEST(DerateCheck, LargestRatioRefusesWhatItCannotJudge) {
    const ReferenceDelay rise{"A-Y", "-", TimingType::combinational, "rise", 0.050, 0.0525};
    ReferenceDelay negative = rise;
    negative.fresh_ns = -0.0232;
    negative.aged_ns  = -0.0410;
    ReferenceDelay not_finite = rise;
    not_finite.aged_ns = std::numeric_limits<double>::quiet_NaN();

    EXPECT_NE(error_of([&] { largest_ratio({rise, negative}, "rise", std::nullopt, "runs"); }).find("not positive"),
              std::string::npos);
    EXPECT_NE(error_of([&] { largest_ratio({not_finite}, "rise", std::nullopt, "runs"); }).find("not finite"),
              std::string::npos);
    EXPECT_NE(error_of([&] { largest_ratio({rise}, "fall", std::nullopt, "runs"); }).find("no direct delay"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// Items
// ---------------------------------------------------------------------------

TEST(DerateCheck, HandTablesPassEveryItem) {
    const std::vector<DerateTable> tables = {hand_table("rise", 1.055), hand_table("fall", 0.995)};
    const auto items = derate_items(clkinv, aged, corner_scenario, tables,
                                    {hand_class(TimingType::combinational, "fall", 0.995),
                                     hand_class(TimingType::combinational, "rise", 1.055)},
                                    hand_direct(1.055, 0.995));
    const auto lines = lines_of(items);
    ASSERT_EQ(lines.size(), 28u);
    EXPECT_EQ(count_starting(lines, "pass clkinv_8 A-Y "), 28u);
    EXPECT_EQ(lines.front().rfind("pass clkinv_8 A-Y rise at DP 0.01, 10 y, tt_125C_1v80_10y_dp50: table entry "
                                  "1.0550, direct 1.0550 (side -, fresh 60.600 ps, aged 63.933 ps), difference ",
                                  0),
              0u)
        << lines.front();
}

// The table of the α = DP fault holds the DP 0.9 ratio at DP 0.1
TEST(DerateCheck, EntryOffByTheFaultFailsOnItsArc) {
    const auto items = derate_items(clkinv, aged, corner_scenario,
                                    {hand_table("rise", 1.055, {{{10.0, 0.1}, 1.031}}), hand_table("fall", 0.995)},
                                    {hand_class(TimingType::combinational, "rise", 1.055),
                                     hand_class(TimingType::combinational, "fall", 0.995)},
                                    hand_direct(1.055, 0.995));
    const auto lines = lines_of(items);
    const std::vector<std::string> failed = {
        "fail on clkinv_8 A-Y rise at DP 0.1, 10 y, tt_125C_1v80_10y_dp50: table entry 1.0310, direct 1.0550 "
        "(side -, fresh 60.600 ps, aged 63.933 ps), difference -0.0240, limit 0.01"};
    std::vector<std::string> found;
    for (const auto& line : lines)
        if (line.rfind("pass", 0) != 0) found.push_back(line);
    EXPECT_EQ(found, failed);
}

TEST(DerateCheck, MissingDirectRunFails) {
    auto direct = hand_direct(1.055, 0.995);
    direct.erase({10.0, 0.05});
    direct.erase({6.0, 0.97});
    const std::vector<DerateTable> tables = {hand_table("rise", 1.055), hand_table("fall", 0.995)};
    const auto items = derate_items(clkinv, aged, corner_scenario, tables,
                                    {hand_class(TimingType::combinational, "rise", 1.055),
                                     hand_class(TimingType::combinational, "fall", 0.995)},
                                    direct);
    const auto lines = lines_of(items);
    EXPECT_EQ(count_starting(lines, "fail on clkinv_8 A-Y rise at DP 0.05, 10 y"), 1u);
    EXPECT_EQ(count_starting(lines, "fail on clkinv_8 A-Y fall at DP 0.05, 10 y"), 1u);
    EXPECT_EQ(count_starting(lines, "fail on clkinv_8 - rise at DP 0.97, 6 y"), 1u);
    EXPECT_EQ(count_starting(lines, "fail on clkinv_8 - fall at DP 0.97, 6 y"), 1u);
    EXPECT_EQ(lines_with(joined_lines(lines), {"fail on", "no direct run of"}).size(), 4u);
    EXPECT_EQ(count_starting(lines, "pass"), 24u);

    // with no run at all every item fails
    const auto none = lines_of(derate_items(clkinv, aged, corner_scenario,
                                            {hand_table("rise", 1.055), hand_table("fall", 0.995)},
                                            {hand_class(TimingType::combinational, "rise", 1.055)}, {}));
    EXPECT_EQ(count_starting(none, "fail on"), none.size());
}

TEST(DerateCheck, ClassesWithoutRatioAndMissingClasses) {
    auto direct = hand_direct(1.055, 0.995);
    for (auto& [scenario, delays] : direct) {
        (void)scenario;
        delays.push_back({"TE_B-Y", "A=1", TimingType::three_state_enable, "rise", 0.140, 0.1470});
    }
    const std::vector<DerateTable> tables = {hand_table("rise", 1.055), hand_table("fall", 0.995)};
    const auto items = derate_items(clkinv, aged, corner_scenario, tables,
                                    {hand_class(TimingType::combinational, "rise", 1.055),
                                     hand_class(TimingType::combinational, "fall", 0.4, false),
                                     hand_class(TimingType::three_state_disable, "rise", 0.812, false)},
                                    direct);
    const std::string report = joined_lines(lines_of(items));

    // the disable class is printed, not judged; a combinational class
    // without a ratio and an enable class missing from the file fail
    EXPECT_EQ(lines_with(report, {"not judged clkinv_8 A-Y rise", "three_state_disable", "shift +0.812 ps",
                                  "the disable check judges its tables"})
                  .size(),
              1u)
        << report;
    EXPECT_EQ(lines_with(report, {"fail on clkinv_8 A-Y fall", "class derate (combinational)", "no ratio"}).size(), 1u)
        << report;
    EXPECT_EQ(lines_with(report, {"fail on clkinv_8 TE_B-Y rise", "class derate (three_state_enable)",
                                  "holds no such class"})
                  .size(),
              1u)
        << report;
}

TEST(DerateCheck, TableWithoutTheEntryFails) {
    DerateTable rise = hand_table("rise", 1.055);
    rise.data_probabilities[2] = 0.06;
    const auto lines = lines_of(derate_items(clkinv, aged, corner_scenario, {rise, hand_table("fall", 0.995)},
                                             {hand_class(TimingType::combinational, "rise", 1.055),
                                              hand_class(TimingType::combinational, "fall", 0.995)},
                                             hand_direct(1.055, 0.995)));
    const std::string report = joined_lines(lines);
    EXPECT_EQ(lines_with(report, {"fail on clkinv_8 A-Y rise at DP 0.05", "no entry at 10y_dp0.05"}).size(), 1u)
        << report;
}

// ---------------------------------------------------------------------------
// Inputs that cannot be read
// ---------------------------------------------------------------------------

TEST(DerateCheck, GarbledTableFails) {
    DerateCheckSetup setup = setup_in("garbled_table");
    const std::string table = derate_table_path(setup.build, fresh, clkinv);
    place(cases + "/garbled_table.tsv", table);
    place(cases + "/clkinv_8_classes.tsv", class_derate_path(setup.build, aged));
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(lines_with(report, {"fail  clkinv_8 tt_125C_1v80_10y_dp50: " + table + ":12:"}).size(), 1u) << report;
    EXPECT_NE(report.find("derate check: fail, 0 of 0 items missed, 1 input not read or run"), std::string::npos)
        << report;
}

TEST(DerateCheck, MissingTableFails) {
    DerateCheckSetup setup = setup_in("missing_table");
    place(cases + "/clkinv_8_classes.tsv", class_derate_path(setup.build, aged));
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(lines_with(report, {"fail  clkinv_8", derate_table_path(setup.build, fresh, clkinv)}).size(), 1u)
        << report;
}

TEST(DerateCheck, MissingClassesFileFails) {
    DerateCheckSetup setup = setup_in("missing_classes");
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(lines_with(report, {"fail  clkinv_8", class_derate_path(setup.build, aged)}).size(), 1u) << report;
}

TEST(DerateCheck, MissingLabelFileFails) {
    EXPECT_NE(error_of([] { read_gate_labels(cases + "/no_such_cell.toml"); }).find("no label file"),
              std::string::npos);

    DerateCheckSetup setup = setup_in("missing_label");
    setup.label_folder = scratch_folder("derate_check/missing_label/no_labels");
    place(cases + "/clkinv_8_classes.tsv", class_derate_path(setup.build, aged));
    replace_file(derate_table_path(setup.build, fresh, clkinv),
                 derate_file_text({hand_table("rise", 1.055), hand_table("fall", 0.995)}, "the derate check test"));
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(lines_with(report, {"fail  clkinv_8", "no_labels/clkinv_8.toml: no label file"}).size(), 1u) << report;
}

TEST(DerateCheck, NoAgedCornerFails) {
    const LibraryConfig config = read_library_config(source_dir + "/library.toml");
    Chosen chosen;
    chosen.cells   = {clkinv};
    chosen.corners = {"tt_025C_1v80", fresh};
    const DerateCheckSetup setup = derate_check_setup(config, chosen, BuildPaths(scratch_folder("derate_check/none")));
    EXPECT_TRUE(setup.corners.empty());
    std::string report;
    EXPECT_NE(run(setup, report), 0) << report;
    EXPECT_EQ(report, "fail  derate check: no aged corner is chosen (tt_025C_1v80, tt_125C_1v80), so nothing is "
                      "judged\n");
}

// ---------------------------------------------------------------------------
// Stress labels
// ---------------------------------------------------------------------------

TEST(DerateCheck, LabelNamingAnNmosFails) {
    const Subckt netlist = read_subckt(kit_paths().spice, clkinv);
    const GateLabels labels = read_gate_labels(cases + "/clkinv_8_nmos_label.toml");
    EXPECT_NE(error_of([&] { check_gate_labels(labels, netlist, {"A"}); }).find("X1 is not a PMOS"), std::string::npos);
}

TEST(DerateCheck, LabelsMissingAPmosFail) {
    const Subckt netlist = read_subckt(kit_paths().spice, clkinv);
    const GateLabels labels = read_gate_labels(cases + "/clkinv_8_missing_pmos.toml");
    EXPECT_NE(error_of([&] { check_gate_labels(labels, netlist, {"A"}); }).find("PMOS X19"), std::string::npos);
}

TEST(DerateCheck, LabelsAgainstTheNetlistFail) {
    const Subckt ebufn = read_subckt(kit_paths().spice, "sky130_fd_sc_hd__ebufn_2");
    const GateLabels wrong = read_gate_labels(cases + "/ebufn_2_wrong_gate.toml");
    EXPECT_NE(error_of([&] { check_gate_labels(wrong, ebufn, {"A", "TE_B"}); })
                  .find("X3 has its gate on input A but is labelled \"!A\""),
              std::string::npos);

    // a second PMOS on a gate net labelled otherwise
    GateLabels split = read_gate_labels(cases + "/ebufn_2.toml");
    split.gates["X8"] = "A";
    EXPECT_NE(error_of([&] { check_gate_labels(split, ebufn, {"A", "TE_B"}); }).find("share gate net a_27_47#"),
              std::string::npos);

    // a pin that is no input, another cell's labels, a garbled function
    GateLabels foreign = read_gate_labels(cases + "/ebufn_2.toml");
    foreign.gates["X4"] = "!B";
    EXPECT_NE(error_of([&] { check_gate_labels(foreign, ebufn, {"A", "TE_B"}); }).find("B is not an input"),
              std::string::npos);
    const Subckt clkinv_netlist = read_subckt(kit_paths().spice, clkinv);
    EXPECT_NE(error_of([&] { check_gate_labels(read_gate_labels(cases + "/ebufn_2.toml"), clkinv_netlist, {"A"}); })
                  .find("labels of sky130_fd_sc_hd__ebufn_2"),
              std::string::npos);
    EXPECT_NE(error_of([] { read_gate_labels(cases + "/garbled_label.toml"); }).find("gate.X0"), std::string::npos);
}

// Every case of the stress check's hand-enumerated files, from the labels
TEST(DerateCheck, LabelledAlphaMatchesTheStressCases) {
    for (const char* cell : {"clkinv_8", "ebufn_2", "mux2i_1", "nor4_4", "a2bb2o_2", "fa_1"}) {
        const std::string name = full_cell_name(cell);
        const Subckt netlist   = read_subckt(kit_paths().spice, name);
        const std::vector<std::string> inputs = kit_library().cells.at(name).input_pins();
        const GateLabels labels = read_gate_labels(cases + "/" + cell + ".toml");
        check_gate_labels(labels, netlist, inputs);

        const StressCaseFile file = read_stress_cases(source_dir + "/tests/cases/stress/" + cell + ".toml");
        ASSERT_EQ(file.cell, name);
        ASSERT_FALSE(file.cases.empty());
        for (const auto& stress_case : file.cases) {
            const std::map<std::string, double> alpha = labelled_alpha(labels, inputs, stress_case.data_probability);
            ASSERT_EQ(alpha.size(), stress_case.alpha.size()) << cell << " " << stress_case.name;
            for (const auto& [instance, expected] : stress_case.alpha) {
                ASSERT_TRUE(alpha.count(instance)) << cell << " " << stress_case.name << " " << instance;
                EXPECT_NEAR(alpha.at(instance), expected, 1e-12) << cell << " " << stress_case.name << " " << instance;
            }
        }
    }
}

TEST(DerateCheck, AlphaRefusesAProbabilityOutOfRange) {
    const GateLabels labels = read_gate_labels(cases + "/clkinv_8.toml");
    EXPECT_NE(error_of([&] { labelled_alpha(labels, {"A"}, {{"A", 1.5}}); }).find("outside 0 to 1"), std::string::npos);
    EXPECT_NE(error_of([&] { labelled_alpha(labels, {"A"}, {}); }).find("no data probability for A"),
              std::string::npos);
    EXPECT_NEAR(labelled_alpha(labels, {"A"}, {{"A", 0.1}}).at("X0"), 0.9, 1e-15);
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

TEST(DerateCheck, PointsAtTheReferencePoint) {
    const std::vector<DeratePoint> points = derate_points(kit_library().cells.at(clkinv), {});
    ASSERT_EQ(points.size(), 2u);
    for (const auto& point : points) {
        EXPECT_EQ(point.arc(), "A-Y");
        EXPECT_DOUBLE_EQ(point.slew_ns, 0.122474);
        EXPECT_DOUBLE_EQ(point.load_pf, 0.0262825);
    }
    EXPECT_TRUE(points[0].input_rises);
    EXPECT_EQ(points[0].edge(), "fall");
    EXPECT_EQ(points[1].edge(), "rise");

    // ebufn_2: A-Z both ways and TE_B-Z enabling to either level, no disable point
    std::size_t enable = 0, combinational = 0;
    const PinCapacitance own{0.003, 0.002};
    for (const auto& point : derate_points(kit_library().cells.at("sky130_fd_sc_hd__ebufn_2"), {{"Z", own}})) {
        EXPECT_NE(point.timing_type, TimingType::three_state_disable);
        EXPECT_NEAR(point.load_pf, 0.0106732 - (point.output_rises ? 0.003 : 0.002), 1e-12) << point.arc();
        if (point.timing_type == TimingType::three_state_enable) {
            ++enable;
            EXPECT_EQ(point.arc(), "TE_B-Z");
            EXPECT_FALSE(point.input_rises);
            EXPECT_EQ(point.output_rises, point.side.at("A") == 1);
        } else {
            ++combinational;
        }
    }
    EXPECT_EQ(enable, 2u);
    EXPECT_EQ(combinational, 2u);
}

// ---------------------------------------------------------------------------
// Direct runs in ngspice
// ---------------------------------------------------------------------------

namespace {

// clkinv_8's deck on a netlist in the folder, every PMOS offset by dvth_v
// (none for the kit's subcircuit)
DerateDeck clkinv_deck(const std::string& folder, const std::string& name, std::optional<double> dvth_v,
                       int step_divisor = derate_step_divisor) {
    const Subckt netlist = read_subckt(kit_paths().spice, clkinv);
    DerateDeck deck;
    deck.name          = "derate_check_test/" + name;
    deck.cell          = clkinv;
    deck.netlist       = fs::absolute(folder + "/" + name + ".sp").string();
    deck.inputs        = {"A"};
    deck.outputs       = {"Y"};
    deck.temperature_c = 125.0;
    deck.step_divisor  = step_divisor;
    deck.points        = derate_points(kit_library().cells.at(clkinv), {});
    for (const auto& port : netlist.ports) deck.ports.push_back(deck_net(port));
    if (!dvth_v) {
        write_fresh_netlist(deck.netlist, netlist, {"clkinv_8 for the derate check test"});
        return deck;
    }
    std::map<std::string, InstanceAgeing> ageing;
    for (const auto& device : netlist.devices)
        if (device.is_pfet()) ageing[device.name] = {0.5, *dvth_v};
    write_aged_netlist(deck.netlist, netlist, ageing, {"clkinv_8 for the derate check test"});
    return deck;
}

RunnerOptions runner_in(const std::string& folder) {
    RunnerOptions options;
    options.cache_dir = folder + "/cache";
    options.run_dir   = folder + "/run";
    options.model_lib = kit_paths().model_lib;
    options.jobs      = 2;
    options.progress  = false;
    return options;
}

// Rise and fall delays (ns) of each deck, in order
std::vector<std::map<std::string, double>> run_clkinv(const std::vector<DerateDeck>& decks, const std::string& folder,
                                                      std::vector<DeckJob>* jobs_out = nullptr,
                                                      std::vector<DeckResult>* results_out = nullptr) {
    const std::string template_text = read_file_bytes(source_dir + "/" + derate_check_template);
    std::vector<DeckJob> jobs;
    for (const auto& deck : decks)
        jobs.push_back(check_derate_job(deck, template_text, vdd, kit_paths().model_lib, {}));
    const std::vector<DeckResult> results = run_decks(jobs, runner_in(folder));
    std::vector<std::map<std::string, double>> delays;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        const std::vector<double> values = derate_deck_delays(results[d], decks[d].points.size());
        std::map<std::string, double> by_edge;
        for (std::size_t k = 0; k < values.size(); ++k) by_edge[decks[d].points[k].edge()] = values[k];
        delays.push_back(by_edge);
    }
    if (jobs_out) *jobs_out = jobs;
    if (results_out) *results_out = results;
    return delays;
}

}  // namespace

// Only the pull-up ages: 40 mV on every PMOS slows the rise at the reference
// point and leaves the fall, and 0 mV gives the fresh delays
TEST(DerateCheckRealNgspice, Clkinv8AgedRiseAt40Millivolts) {
    const std::string folder = scratch_folder("derate_check/clkinv_sense");
    fs::remove_all(folder);
    const std::vector<DerateDeck> decks = {clkinv_deck(folder, "fresh", std::nullopt),
                                           clkinv_deck(folder, "zero", 0.0), clkinv_deck(folder, "aged", 0.040)};
    std::vector<DeckJob> jobs;
    std::vector<DeckResult> results;
    const auto delays = run_clkinv(decks, folder, &jobs, &results);

    const double rise = delays[2].at("rise") / delays[0].at("rise");
    const double fall = delays[2].at("fall") / delays[0].at("fall");
    std::printf("clkinv_8 at 125 C, 0.122474 ns, 0.0262825 pF: rise %.4f to %.4f ps (%.4f), fall %.4f to %.4f ps "
                "(%.4f); 0 mV rise %.4f ps, fall %.4f ps\n",
                1000 * delays[0].at("rise"), 1000 * delays[2].at("rise"), rise, 1000 * delays[0].at("fall"),
                1000 * delays[2].at("fall"), fall, 1000 * delays[1].at("rise"), 1000 * delays[1].at("fall"));
    EXPECT_GT(rise, 1.02);
    EXPECT_LT(rise, 1.12);
    EXPECT_NEAR(fall, 1.0, 0.01);
    EXPECT_NEAR(delays[1].at("rise") / delays[0].at("rise"), 1.0, 1e-4);
    EXPECT_NEAR(delays[1].at("fall") / delays[0].at("fall"), 1.0, 1e-4);

    // the value check refuses a line whose load was read back otherwise
    const std::vector<std::string>& lines = results[2].lines;
    jobs[2].check_values(lines);
    std::vector<std::string> changed = lines;
    const std::string load = "load_Y=";
    const std::size_t at   = changed[1].find(load);
    ASSERT_NE(at, std::string::npos) << changed[1];
    const std::size_t end = changed[1].find(' ', at);
    changed[1].replace(at, end - at, "load_Y=2.6E-14");
    EXPECT_NE(run_error_of([&] { jobs[2].check_values(changed); }).find("load_Y reads 2.6e-14, planned 2.62825e-14"),
              std::string::npos);
}

// A step four times finer moves the ratio by well under 0.001
TEST(DerateCheckRealNgspice, Clkinv8RatioHoldsAtAFinerStep) {
    const std::string folder = scratch_folder("derate_check/clkinv_step");
    fs::remove_all(folder);
    const int fine = 4 * derate_step_divisor;
    const auto delays = run_clkinv({clkinv_deck(folder, "fresh", std::nullopt), clkinv_deck(folder, "aged", 0.040),
                                    clkinv_deck(folder, "fresh_fine", std::nullopt, fine),
                                    clkinv_deck(folder, "aged_fine", 0.040, fine)},
                                   folder);
    for (const char* edge : {"rise", "fall"}) {
        const double ratio      = delays[1].at(edge) / delays[0].at(edge);
        const double ratio_fine = delays[3].at(edge) / delays[2].at(edge);
        std::printf("clkinv_8 %s at 40 mV: ratio %.6f at ramp/%d, %.6f at ramp/%d, delays %.4f and %.4f ps fresh\n",
                    edge, ratio, derate_step_divisor, ratio_fine, fine, 1000 * delays[0].at(edge),
                    1000 * delays[2].at(edge));
        EXPECT_NEAR(ratio, ratio_fine, 1e-4) << edge;
    }
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

// The fault's table: 28 items, 27 passed, the largest difference the failed
// entry's, and that entry in the table of items that did not pass
TEST(DerateCheck, ReportCountsItemsAndListsTheMiss) {
    const auto items = derate_items(clkinv, aged, corner_scenario,
                                    {hand_table("rise", 1.055, {{{10.0, 0.1}, 1.031}}), hand_table("fall", 0.995)},
                                    {hand_class(TimingType::combinational, "rise", 1.055),
                                     hand_class(TimingType::combinational, "fall", 0.995)},
                                    hand_direct(1.055, 0.995));
    const std::string report = derate_check_report(items, {"ebufn_2 tt_125C_1v80_10y_dp50: no classes file"});
    EXPECT_NE(report.find("judged 28 items, of which 27 passed"), std::string::npos) << report;
    EXPECT_NE(report.find("| clkinv_8 | tt_125C_1v80_10y_dp50 | 28 | 27 | 0 | -0.0240 | table entry rise at 10 y, "
                          "DP 0.1 (1.0310 against 1.0550) |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| fail | clkinv_8 | tt_125C_1v80_10y_dp50 | rise | table entry | 10 y, DP 0.1 | 1.0310 | "
                          "1.0550 |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("- ebufn_2 tt_125C_1v80_10y_dp50: no classes file"), std::string::npos) << report;
}
