// ---------------------------------------------------------------------------
// char_test.cpp  Arc planning, table entries, capacitance and corner netlists
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>

#include "ageing/nbti.h"
#include "base/build_paths.h"
#include "base/errors.h"
#include "base/files.h"
#include "base/hash.h"
#include "base/library_config.h"
#include "char/arcs.h"
#include "char/characterise.h"
#include "char/tables.h"
#include "check/netlist_check.h"
#include "flow/wiring.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/corner_netlist.h"
#include "netlist/netlist_writer.h"
#include "flow/wiring.h"
#include "liberty/cell_model.h"
#include "sim/cap_deck.h"
#include "test_support.h"

namespace {

using namespace keld;

const char* const clkinv = "sky130_fd_sc_hd__clkinv_8";
const std::string source_dir = KELD_SOURCE_DIR;
const std::string cases = source_dir + "/tests/cases/char/";

// ---------------------------------------------------------------------------
// Kit and library fixtures
// ---------------------------------------------------------------------------

// The kit Liberty is large, so it is read once for the whole suite. A missing
// PDK_ROOT throws here and fails every test that needs the kit.
const LibCell& kit_clkinv() {
    static const KitLibrary library = read_liberty(kit_paths().liberty_tt, {clkinv});
    return library.cells.at(clkinv);
}

const Subckt& kit_clkinv_netlist() {
    static const Subckt netlist = read_subckt(kit_paths().spice, clkinv);
    return netlist;
}

// The parameter path of a configuration is relative to the project root.
LibraryConfig test_library() {
    LibraryConfig config = read_library_config(cases + "two_corners.toml");
    config.parameters = source_dir + "/" + config.parameters;
    return config;
}

LibCell case_cell(const std::string& file, const std::string& cell) {
    return read_liberty(cases + file, {cell}).cells.at(cell);
}

std::size_t pmos_count(const Subckt& netlist) {
    std::size_t count = 0;
    for (const auto& device : netlist.devices) count += device.is_pfet() ? 1 : 0;
    return count;
}

// ---------------------------------------------------------------------------
// table_entry
// ---------------------------------------------------------------------------

constexpr double slew_ns = 0.122474;
constexpr double load_pf = 0.0262825;

PointResult point(double rise_delay, double rise_transition, double fall_delay, double fall_transition) {
    PointResult result;
    result.rise = EdgeResult{rise_delay, rise_transition};
    result.fall = EdgeResult{fall_delay, fall_transition};
    return result;
}

// The four table entries of two side states at the one point
void expect_entries(const ArcResults& results, double cell_rise, double rise_transition, double cell_fall,
                    double fall_transition) {
    EXPECT_DOUBLE_EQ(table_entry(results, 2, "cell_rise", slew_ns, load_pf), cell_rise);
    EXPECT_DOUBLE_EQ(table_entry(results, 2, "rise_transition", slew_ns, load_pf), rise_transition);
    EXPECT_DOUBLE_EQ(table_entry(results, 2, "cell_fall", slew_ns, load_pf), cell_fall);
    EXPECT_DOUBLE_EQ(table_entry(results, 2, "fall_transition", slew_ns, load_pf), fall_transition);
}

TEST(CharTableEntry, StateZeroLarger) {
    ArcResults results;
    results[point_key(0, slew_ns, load_pf)] = point(0.060, 0.080, 0.050, 0.070);
    results[point_key(1, slew_ns, load_pf)] = point(0.040, 0.060, 0.030, 0.050);

    expect_entries(results, 0.060, 0.080, 0.050, 0.070);
}

TEST(CharTableEntry, StateOneLarger) {
    ArcResults results;
    results[point_key(0, slew_ns, load_pf)] = point(0.040, 0.060, 0.030, 0.050);
    results[point_key(1, slew_ns, load_pf)] = point(0.060, 0.080, 0.050, 0.070);

    expect_entries(results, 0.060, 0.080, 0.050, 0.070);
}

// State 0 has the larger delays and state 1 the larger transitions, so each
// table must pick its own state.
TEST(CharTableEntry, DelayAndTransitionPickedApart) {
    ArcResults results;
    results[point_key(0, slew_ns, load_pf)] = point(0.070, 0.040, 0.065, 0.035);
    results[point_key(1, slew_ns, load_pf)] = point(0.050, 0.090, 0.045, 0.085);

    expect_entries(results, 0.070, 0.090, 0.065, 0.085);
}

TEST(CharTableEntry, MissingStateThrows) {
    ArcResults results;
    results[point_key(0, slew_ns, load_pf)] = point(0.060, 0.080, 0.050, 0.070);
    results[point_key(1, 0.0230506, load_pf)] = point(0.040, 0.060, 0.030, 0.050);

    std::string message = error_of([&] { table_entry(results, 2, "cell_rise", slew_ns, load_pf); });
    EXPECT_NE(message.find("cell_rise"), std::string::npos) << message;
    EXPECT_NE(message.find("side state 1"), std::string::npos) << message;
}

// A misspelt table name would otherwise read the fall transition.
TEST(CharTableEntry, UnknownTableThrows) {
    ArcResults results;
    results[point_key(0, slew_ns, load_pf)] = point(0.060, 0.080, 0.050, 0.070);

    std::string message = error_of([&] { table_entry(results, 1, "cell_rise_", slew_ns, load_pf); });
    EXPECT_NE(message.find("cell_rise_"), std::string::npos) << message;
}

// No side state at all would leave the largest value at minus infinity.
TEST(CharTableEntry, NoStateThrows) {
    ArcResults results;
    results[point_key(0, slew_ns, load_pf)] = point(0.060, 0.080, 0.050, 0.070);

    EXPECT_THROW(table_entry(results, 0, "cell_rise", slew_ns, load_pf), InputError);
}

// ---------------------------------------------------------------------------
// point_key
// ---------------------------------------------------------------------------

bool same_key(const PointKey& a, const PointKey& b) { return !(a < b) && !(b < a); }

// Slews and loads are keyed in ticks of 1e-10 ns and 1e-10 pF, so a shift of
// 0.4 of a tick keeps the key and a whole tick changes it.
TEST(CharPointKey, WithinLatticeIsEqual) {
    const PointKey key = point_key(0, 0.122474, 0.368806);
    EXPECT_TRUE(same_key(key, point_key(0, 0.122474 + 4e-11, 0.368806)));
    EXPECT_TRUE(same_key(key, point_key(0, 0.122474 - 4e-11, 0.368806)));
    EXPECT_TRUE(same_key(key, point_key(0, 0.122474, 0.368806 + 4e-11)));
    EXPECT_TRUE(same_key(key, point_key(0, 0.122474, 0.368806 - 4e-11)));
}

TEST(CharPointKey, BeyondLatticeDiffers) {
    const PointKey key = point_key(0, 0.122474, 0.368806);
    EXPECT_FALSE(same_key(key, point_key(0, 0.122474 + 1e-10, 0.368806)));
    EXPECT_FALSE(same_key(key, point_key(0, 0.122474 - 1e-10, 0.368806)));
    EXPECT_FALSE(same_key(key, point_key(0, 0.122474, 0.368806 + 1e-10)));
    EXPECT_FALSE(same_key(key, point_key(0, 0.122474, 0.368806 - 1e-10)));
    EXPECT_FALSE(same_key(key, point_key(1, 0.122474, 0.368806)));
}

// A kit load with seven decimals, halved three times as centres and inserted
// points are, still lands on the lattice whichever way the halves are summed.
TEST(CharPointKey, ThirdHalvingOfKitLoadsIsExact) {
    const double low = 0.0262825, high = 0.0984538;
    const double centre = (low + high) / 2;
    const double quarter = (low + centre) / 2;
    const double eighth = (quarter + low) / 2;
    EXPECT_TRUE(same_key(point_key(0, 0.01, eighth), point_key(0, 0.01, low + (high - low) / 8)));
    EXPECT_TRUE(same_key(point_key(0, 0.01, quarter), point_key(0, 0.01, 0.044325325)));
}

// ---------------------------------------------------------------------------
// capacitance_from_charge
// ---------------------------------------------------------------------------

// 3.6e-14 C / 1.8 V = 2e-14 F = 0.02 pF
TEST(CharCapacitance, RisingEdgeDrawsNegativeCharge) {
    EXPECT_NEAR(capacitance_from_charge(-3.6e-14, "rise", 1.8), 0.02, 1e-15);
}

TEST(CharCapacitance, FallingEdgeReturnsPositiveCharge) {
    EXPECT_NEAR(capacitance_from_charge(3.6e-14, "fall", 1.8), 0.02, 1e-15);
}

// The caller rejects a capacitance that is not positive.
TEST(CharCapacitance, SwappedSignsGiveNegative) {
    EXPECT_NEAR(capacitance_from_charge(3.6e-14, "rise", 1.8), -0.02, 1e-15);
    EXPECT_NEAR(capacitance_from_charge(-3.6e-14, "fall", 1.8), -0.02, 1e-15);
}

TEST(CharCapacitance, BadEdgeOrSwingThrows) {
    std::string edge = error_of([] { capacitance_from_charge(-3.6e-14, "rising", 1.8); });
    EXPECT_NE(edge.find("rising"), std::string::npos) << edge;
    EXPECT_THROW(capacitance_from_charge(-3.6e-14, "rise", 0.0), InputError);
    EXPECT_THROW(capacitance_from_charge(-3.6e-14, "rise", -1.8), InputError);
    EXPECT_THROW(capacitance_from_charge(std::nan(""), "rise", 1.8), InputError);
}

// ---------------------------------------------------------------------------
// plan_arcs
// ---------------------------------------------------------------------------

TEST(CharPlanArcs, KitInverterHasOneArc) {
    const LibCell& cell = kit_clkinv();
    std::vector<ArcPlan> arcs = plan_arcs(cell);
    ASSERT_EQ(arcs.size(), 1u);

    const ArcPlan& arc = arcs.front();
    EXPECT_EQ(arc.name(), "A-Y");
    EXPECT_EQ(arc.timing_sense, TimingSense::negative_unate);
    EXPECT_EQ(arc.timing_type, TimingType::combinational);
    EXPECT_EQ(arc.deck_kind, DeckKind::combinational);
    ASSERT_EQ(arc.side_states.size(), 1u);
    EXPECT_TRUE(arc.side_states.front().empty());

    // kit index
    const Table& kit_table = cell.find_pin("Y")->timing.front().tables.at("cell_rise");
    ASSERT_EQ(arc.index_1.size(), 7u);
    ASSERT_EQ(arc.index_2.size(), 7u);
    EXPECT_EQ(arc.index_1, kit_table.index_1);
    EXPECT_EQ(arc.index_2, kit_table.index_2);
    EXPECT_DOUBLE_EQ(arc.index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(arc.index_1.back(), 1.5);
    EXPECT_DOUBLE_EQ(arc.index_2.front(), 0.0005);
    EXPECT_DOUBLE_EQ(arc.index_2.back(), 1.38154);
}

TEST(CharPlanArcs, SenseAgainstFunctionThrows) {
    LibCell cell = case_cell("sense_mismatch.lib", "sky130_fd_sc_hd__inv_1");
    std::string message = error_of([&] { plan_arcs(cell); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1 A-Y"), std::string::npos) << message;
    EXPECT_NE(message.find("positive_unate"), std::string::npos) << message;
    EXPECT_NE(message.find("negative_unate"), std::string::npos) << message;
}

// The enable arc is planned by the three_state expression: TE_B's fall
// enables, and A's level gives the edge
TEST(CharPlanArcs, ThreeStateEnableIsPlanned) {
    LibCell cell = case_cell("three_state.lib", "sky130_fd_sc_hd__ebufn_1");
    const std::vector<ArcPlan> arcs = plan_arcs(cell);
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].deck_kind, DeckKind::combinational);
    EXPECT_EQ(arcs[1].name(), "TE_B-Z");
    EXPECT_EQ(arcs[1].deck_kind, DeckKind::three_state_enable);
    EXPECT_EQ(arcs[1].timing_sense, TimingSense::negative_unate);
    ASSERT_EQ(arcs[1].side_states.size(), 2u);
    EXPECT_EQ(arcs[1].driven_levels, (std::vector<int>{0, 1}));

    // A kit sense that the three_state expression contradicts
    cell.pins.back().timing.back().timing_sense = TimingSense::positive_unate;
    const std::string message = error_of([&] { plan_arcs(cell); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__ebufn_1 TE_B-Z: the kit says positive_unate but the three_state"),
              std::string::npos)
        << message;
}

// ---------------------------------------------------------------------------
// expected_dvth
// ---------------------------------------------------------------------------

// Every PMOS gate of the inverter is on A, so α = 1 - 0.5 = 0.5.
TEST(CharExpectedDvth, HotAgedCornerShiftsEveryPmos) {
    LibraryConfig config = test_library();
    NbtiParams params = read_nbti_params(config.parameters);
    const double expected = delta_vth(params, Stress{0.5, 10.0, 125.0});
    ASSERT_GT(expected, 0.0);

    std::map<std::string, double> shift =
        expected_dvth(config, config.corner("tt_125C_1v80_10y_dp50"), kit_clkinv_netlist(), kit_clkinv());
    EXPECT_EQ(shift.size(), pmos_count(kit_clkinv_netlist()));
    for (const auto& device : kit_clkinv_netlist().devices) {
        if (!device.is_pfet()) continue;
        ASSERT_TRUE(shift.count(device.name)) << device.name;
        EXPECT_DOUBLE_EQ(shift.at(device.name), expected) << device.name;
    }
}

// The shift follows the 125 C stress temperature, not the 25 C timing
// temperature, which would give a smaller shift.
TEST(CharExpectedDvth, ColdAgedCornerKeepsStressTemperature) {
    LibraryConfig config = test_library();
    NbtiParams params = read_nbti_params(config.parameters);
    const double expected = delta_vth(params, Stress{0.5, 10.0, 125.0});
    ASSERT_LT(delta_vth(params, Stress{0.5, 10.0, 25.0}), 0.99 * expected);

    std::map<std::string, double> shift =
        expected_dvth(config, config.corner("tt_025C_1v80_10y_dp50"), kit_clkinv_netlist(), kit_clkinv());
    EXPECT_EQ(shift.size(), pmos_count(kit_clkinv_netlist()));
    for (const auto& [instance, value] : shift) EXPECT_DOUBLE_EQ(value, expected) << instance;
}

TEST(CharExpectedDvth, FreshCornerIsEmpty) {
    LibraryConfig config = test_library();
    EXPECT_TRUE(expected_dvth(config, config.corner("tt_025C_1v80"), kit_clkinv_netlist(), kit_clkinv()).empty());
}

// ---------------------------------------------------------------------------
// write_corner_netlist
// ---------------------------------------------------------------------------

BuildPaths scratch_build(const std::string& name) {
    std::string folder = scratch_folder("char/" + name);
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return BuildPaths{folder};
}

TEST(CharCornerNetlist, AgedPassesNetlistCheck) {
    LibraryConfig config = test_library();
    const Corner& corner = config.corner("tt_125C_1v80_10y_dp50");
    const BuildPaths build = scratch_build("aged");

    std::map<std::string, double> written_dvth;
    std::string path = write_corner_netlist(config, corner, kit_clkinv_netlist(), kit_clkinv(), build, &written_dvth);
    ASSERT_TRUE(std::filesystem::exists(path)) << path;

    std::map<std::string, double> expected = expected_dvth(config, corner, kit_clkinv_netlist(), kit_clkinv());
    EXPECT_EQ(written_dvth, expected);

    std::ostringstream report;
    EXPECT_EQ(run_check_netlist({{path, kit_clkinv_netlist(), expected}}, report), 0) << report.str();

    // A shift 1% off must be caught, so the pass above is not a blind one.
    std::map<std::string, double> wrong = expected;
    wrong.begin()->second *= 1.01;
    std::ostringstream miss;
    EXPECT_NE(run_check_netlist({{path, kit_clkinv_netlist(), wrong}}, miss), 0) << miss.str();
}

TEST(CharCornerNetlist, FreshHasNoOffsetSources) {
    LibraryConfig config = test_library();
    const BuildPaths build = scratch_build("fresh");

    std::string path =
        write_corner_netlist(config, config.corner("tt_025C_1v80"), kit_clkinv_netlist(), kit_clkinv(), build);
    const std::string text = read_file_bytes(path);
    ASSERT_FALSE(text.empty()) << path;

    // no source card and no renamed gate
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        EXPECT_FALSE(!line.empty() && (line[0] == 'V' || line[0] == 'v')) << line;
    for (const auto& device : kit_clkinv_netlist().devices) {
        EXPECT_NE(text.find(device.name + " "), std::string::npos) << device.name;
        if (!device.is_pfet()) continue;
        EXPECT_EQ(text.find(offset_source_name(device.name)), std::string::npos) << device.name;
        EXPECT_EQ(text.find(aged_gate_node(device.name)), std::string::npos) << device.name;
    }
}

TEST(CharCornerNetlist, FreshCornerChecksFunction) {
    // One pfet of clkinv_8 made an nfet joins Y to both rails when A is 1
    LibraryConfig config = test_library();
    const BuildPaths build = scratch_build("fresh_nfet");
    const Subckt bad = read_subckt(source_dir + "/tests/cases/netlist/clkinv_8_pfet_as_nfet.sp", clkinv);
    const std::string message =
        error_of([&] { write_corner_netlist(config, config.corner("tt_025C_1v80"), bad, kit_clkinv(), build); });
    EXPECT_NE(message.find("clkinv_8_pfet_as_nfet.sp:5"), std::string::npos) << message;
    EXPECT_NE(message.find("joined to both 1 and 0 in state A=1"), std::string::npos) << message;
    EXPECT_FALSE(std::filesystem::exists(build.netlist("tt_025C_1v80", clkinv)));
}

TEST(CharCornerNetlist, FolderAtNetlistPathIsNamed) {
    LibraryConfig config = test_library();
    const BuildPaths build = scratch_build("folder_in_place");
    const std::string path = build.netlist("tt_025C_1v80", clkinv);
    std::filesystem::create_directories(path);
    const std::string message = error_of(
        [&] { write_corner_netlist(config, config.corner("tt_025C_1v80"), kit_clkinv_netlist(), kit_clkinv(), build); });
    EXPECT_EQ(message.rfind(path + ": cannot be written", 0), 0u) << message;
    EXPECT_NE(message.find("Is a directory"), std::string::npos) << message;
    EXPECT_EQ(message.find("Success"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// characterise on a copied kit
// ---------------------------------------------------------------------------

// clkinv_8 at a fresh and an aged corner
Chosen two_corners_of_clkinv() {
    Chosen chosen;
    chosen.cells   = {clkinv};
    chosen.corners = {"tt_025C_1v80", "tt_125C_1v80_10y_dp50"};
    return chosen;
}

// A characterisation in a scratch build folder whose ngspice is the runner
// tests' stand-in
CharacteriseOptions stand_in_options(const std::string& name) {
    CharacteriseOptions options;
    options.root    = source_dir;
    options.build   = scratch_build(name);
    options.ngspice = source_dir + "/tests/cases/sim/fake_ngspice.sh";
    return options;
}

// PDK_ROOT pointed at a copy of the kit's folders whose SPICE file is a case
class CharCopiedKit : public ::testing::Test {
protected:
    void SetUp() override {
        const char* old = std::getenv("PDK_ROOT");
        ASSERT_NE(old, nullptr) << "PDK_ROOT is not set";
        saved_ = old;
        root_  = scratch_folder(std::string("char_kit_") + ::testing::UnitTest::GetInstance()->current_test_info()->name());
        namespace fs = std::filesystem;
        fs::remove_all(root_);
        const std::string library = "/sky130A/libs.ref/sky130_fd_sc_hd";
        fs::create_directories(root_ + library + "/spice");
        fs::create_directories(root_ + "/sky130A/libs.tech");
        fs::create_directory_symlink(saved_ + library + "/lib", root_ + library + "/lib");
        fs::create_directory_symlink(saved_ + "/sky130A/libs.tech/combined", root_ + "/sky130A/libs.tech/combined");
        fs::copy_file(source_dir + "/tests/cases/netlist/clkinv_8_pfet_as_nfet.sp",
                      root_ + library + "/spice/sky130_fd_sc_hd.spice");
        setenv("PDK_ROOT", root_.c_str(), 1);
    }
    void TearDown() override {
        setenv("PDK_ROOT", saved_.c_str(), 1);
        std::filesystem::remove_all(root_);
    }

    std::string saved_;
    std::string root_;
};

TEST_F(CharCopiedKit, FunctionCheckedBeforeAnyNetlist) {
    const LibraryConfig config = test_library();
    const CharacteriseOptions options = stand_in_options("copied_kit");
    const std::string message =
        error_of([&] { characterise_and_write(config, two_corners_of_clkinv(), options); });
    EXPECT_NE(message.find("sky130_fd_sc_hd.spice:5"), std::string::npos) << message;
    EXPECT_NE(message.find("joined to both 1 and 0"), std::string::npos) << message;
    EXPECT_FALSE(std::filesystem::exists(options.build.netlists()));
    EXPECT_FALSE(std::filesystem::exists(options.build.cache()));
}

TEST(CharCharacterise, FailedRunPutsBackReplacedFiles) {
    // The stand-in prints no KELD line for a real deck, so pass 0 fails
    const LibraryConfig config = test_library();
    CharacteriseOptions options = stand_in_options("put_back");
    options.jobs       = 2;
    options.max_passes = 0;
    const std::string fresh = options.build.netlist("tt_025C_1v80", clkinv);
    const std::string aged  = options.build.netlist("tt_125C_1v80_10y_dp50", clkinv);
    const std::string alpha = options.build.stress_table("10y_dp50", clkinv);
    replace_file(fresh, "* netlist of an earlier run\n");
    replace_file(options.build.liberty("tt_025C_1v80"), "/* Liberty of an earlier run */\n");

    EXPECT_THROW(characterise_and_write(config, two_corners_of_clkinv(), options), RunError);
    EXPECT_EQ(read_file_bytes(fresh), "* netlist of an earlier run\n");
    EXPECT_FALSE(std::filesystem::exists(aged));
    EXPECT_FALSE(std::filesystem::exists(alpha));
    EXPECT_EQ(read_file_bytes(options.build.liberty("tt_025C_1v80")), "/* Liberty of an earlier run */\n");
    EXPECT_FALSE(std::filesystem::exists(options.build.liberty("tt_125C_1v80_10y_dp50")));
}

TEST(CharCharacterise, SubsetHasItsOwnFolder) {
    CharacteriseOptions options;
    options.build = BuildPaths{"b"};
    EXPECT_EQ(liberty_path(options, "tt_025C_1v80"), "b/liberty/keld__tt_025C_1v80.lib");
    EXPECT_EQ(refinement_report_path(options), "b/reports/refinement.txt");
    options.build.set = "o21ai_1";
    EXPECT_EQ(liberty_path(options, "tt_025C_1v80"), "b/liberty/o21ai_1/keld__tt_025C_1v80.lib");
    EXPECT_EQ(refinement_report_path(options), "b/reports/o21ai_1/refinement.txt");
}

}  // namespace

namespace {

using namespace keld;

// Two cells of unequal cost, each row as run and the total their sum
TEST(CharCost, TableGivesEachRowAndTheTotal) {
    CostTable table;
    table[{"tt_025C_1v80", "sky130_fd_sc_hd__clkinv_8"}] = Cost{3, 1, 40, 12.25};
    table[{"tt_025C_1v80", "sky130_fd_sc_hd__mux2i_1"}]  = Cost{5, 0, 90, 30.0};
    const std::string text = cost_text(table, 61.04, 2);
    EXPECT_NE(text.find("The run had 2 workers and took 61.0 s of wall time."), std::string::npos) << text;
    EXPECT_NE(text.find("| Corner | Cell | Decks | Cache hits | Points | ngspice cpu (s) |\n|---|---|---|---|---|---|\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| tt_025C_1v80 | sky130_fd_sc_hd__clkinv_8 | 3 | 1 | 40 | 12.2 |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | 5 | 0 | 90 | 30.0 |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("| total |  | 8 | 1 | 130 | 42.2 |\n"), std::string::npos) << text;
}

}  // namespace

namespace {

using namespace keld;

// The header names the set's netlist folder and the kit netlist with its
// SHA-256, so that a changed kit netlist shows in every Liberty written from it
TEST(CharCornerHeader, NamesTheKitNetlistAndItsHash) {
    const LibraryConfig config = test_library();
    const NbtiParams params    = read_nbti_params(config.parameters);
    const std::string kit_netlist = cases + "../netlist/clkinv_8_drain_renamed.sp";
    const LibertyCorner header = corner_header(config, config.corner("tt_025C_1v80"), LibHeader{}, params,
                                               BuildPaths{"b", "clkinv_8"}, kit_netlist);
    std::string text;
    for (const auto& line : header.comment_lines) text += line + "\n";
    EXPECT_NE(text.find("ngspice runs of b/liberty/clkinv_8/netlists/tt_025C_1v80,"), std::string::npos) << text;
    EXPECT_NE(text.find("written from the kit netlist " + kit_netlist + ",\nSHA-256 " + sha256_file(kit_netlist) + "."),
              std::string::npos)
        << text;

    // Under the kit's root the path is written from $PDK_ROOT, so no machine's folder is named
    const LibertyCorner rooted = corner_header(config, config.corner("tt_025C_1v80"), LibHeader{}, params,
                                               BuildPaths{"b", "clkinv_8"}, kit_netlist, source_dir + "/tests/cases");
    std::string rooted_text;
    for (const auto& line : rooted.comment_lines) rooted_text += line + "\n";
    EXPECT_NE(rooted_text.find("written from the kit netlist $PDK_ROOT/char/../netlist/clkinv_8_drain_renamed.sp,"),
              std::string::npos)
        << rooted_text;
}

}  // namespace
