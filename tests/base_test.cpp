// ---------------------------------------------------------------------------
// base_test.cpp  Files, names, paths, selection and dispatch
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <sys/stat.h>

#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include "base/build_paths.h"
#include "base/command.h"
#include "base/errors.h"
#include "base/files.h"
#include "base/library_config.h"
#include "base/names.h"
#include "base/selection.h"
#include "base/text.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace keld;

namespace {

// Fresh empty folder per test
std::string scratch(const std::string& name) {
    const std::string folder = keld::scratch_folder("base/" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

std::vector<std::string> entries(const std::string& folder) {
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename().string());
    return names;
}

// ---------------------------------------------------------------------------
// replace_file and read_file_bytes
// ---------------------------------------------------------------------------

TEST(BaseFiles, ReplaceMakesFoldersAndReadsBack) {
    const std::string folder = scratch("new");
    const std::string path = folder + "/a/b/file.txt";
    replace_file(path, "first\n");
    replace_file(path, "second\n");
    EXPECT_EQ(read_file_bytes(path), "second\n");
    EXPECT_EQ(entries(folder + "/a/b"), std::vector<std::string>{"file.txt"});
}

// mkstemp makes a file for its owner only, and a written file must be 0644
TEST(BaseFiles, ReplacedFileIsWorldReadable) {
    const std::string path = scratch("mode") + "/file.txt";
    replace_file(path, "text");
    struct stat status {};
    ASSERT_EQ(::stat(path.c_str(), &status), 0);
    EXPECT_EQ(status.st_mode & 0777, 0644u);
}

// A folder in the target's place makes the rename fail; the folder stays and
// no temporary file is left beside it
TEST(BaseFiles, FolderInPlaceFailsAndLeavesNothing) {
    const std::string folder = scratch("folder");
    const std::string path = folder + "/target.lib";
    fs::create_directories(path);
    const std::string message = error_of([&] { replace_file(path, "text"); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_NE(message.find("rename"), std::string::npos) << message;
    EXPECT_EQ(entries(folder), std::vector<std::string>{"target.lib"});
    EXPECT_TRUE(fs::is_directory(path));
}

TEST(BaseFiles, MissingAndFolderReadsFailNamingThePath) {
    const std::string folder = scratch("read");
    const std::string missing = folder + "/missing.txt";
    EXPECT_NE(error_of([&] { read_file_bytes(missing); }).find(missing), std::string::npos);
    EXPECT_NE(error_of([&] { read_file_bytes(folder); }).find(folder), std::string::npos);
}

TEST(BaseFiles, EmptyFileReadsEmpty) {
    const std::string path = scratch("empty") + "/empty.txt";
    replace_file(path, "");
    EXPECT_EQ(read_file_bytes(path), "");
}

// ---------------------------------------------------------------------------
// Limit text, names and paths
// ---------------------------------------------------------------------------

TEST(BaseText, LimitsAsWritten) {
    EXPECT_EQ(percent_text(0.03), "3%");
    EXPECT_EQ(percent_text(0.005), "0.5%");
    EXPECT_EQ(percent_text(0.002), "0.2%");
    EXPECT_EQ(picoseconds_text(0.0012), "1.2 ps");
}

TEST(BaseText, LinesSplitAndJoin) {
    EXPECT_EQ(split_lines("a\nb\n"), (std::vector<std::string>{"a", "b"}));
    EXPECT_EQ(split_lines("a\n\nb"), (std::vector<std::string>{"a", "", "b"}));
    EXPECT_EQ(joined_lines({"a", "b"}), "a\nb\n");
}

TEST(BaseText, SplitKeepsEmptyFieldsAtBothEnds) {
    using Fields = std::vector<std::string>;
    EXPECT_EQ(split_on(",a,,b,", ','), (Fields{"", "a", "", "b", ""}));
    EXPECT_EQ(split_on("cell/corner/delay", '/'), (Fields{"cell", "corner", "delay"}));
    EXPECT_EQ(split_on("", ','), (Fields{""}));
    EXPECT_EQ(split_on(",", ','), (Fields{"", ""}));
}

TEST(BaseNames, CellRailAndTableNames) {
    EXPECT_EQ(full_cell_name("clkinv_8"), "sky130_fd_sc_hd__clkinv_8");
    EXPECT_EQ(full_cell_name("sky130_fd_sc_hd__clkinv_8"), "sky130_fd_sc_hd__clkinv_8");
    EXPECT_EQ(short_name("sky130_fd_sc_hd__clkinv_8"), "clkinv_8");
    EXPECT_EQ(deck_net("VPB"), "VPWR");
    EXPECT_EQ(deck_net("VNB"), "VGND");
    EXPECT_EQ(deck_net("A"), "A");
    EXPECT_TRUE(is_table_name("fall_transition"));
    EXPECT_FALSE(is_table_name("cell_rise_"));
    EXPECT_TRUE(is_rise_table("rise_transition"));
    EXPECT_FALSE(is_rise_table("cell_fall"));
    EXPECT_TRUE(is_delay_table("cell_fall"));
    EXPECT_FALSE(is_delay_table("rise_transition"));
}

TEST(BaseBuildPaths, EveryPathUnderTheRoot) {
    const BuildPaths build{"out"};
    EXPECT_EQ(build.netlist("tt_025C_1v80", "sky130_fd_sc_hd__clkinv_8"),
              "out/netlists/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8.sp");
    EXPECT_EQ(build.stress_table("10y_dp50", "x"), "out/stress/10y_dp50/x.csv");
    EXPECT_EQ(build.liberty("tt_025C_1v80"), "out/liberty/keld__tt_025C_1v80.lib");
    EXPECT_EQ(build.liberty_folder(), "out/liberty");
    EXPECT_EQ(liberty_file("elsewhere", "tt_085C_1v80"), "elsewhere/keld__tt_085C_1v80.lib");
    EXPECT_EQ(build.report("refinement.txt"), "out/reports/refinement.txt");
    EXPECT_EQ(build.set_report("refinement.txt"), "out/reports/refinement.txt");
    EXPECT_EQ(build.cache(), "out/cache");
    EXPECT_EQ(build.run(), "out/run");
}

// A set's netlists and stress tables lie beside its Liberty, never in the
// library's folders; the cache and the run lock are shared
TEST(BaseBuildPaths, SetOwnsItsNetlistsAndStress) {
    const BuildPaths sample{"out", "sample"};
    EXPECT_EQ(sample.liberty("tt_025C_1v80"), "out/liberty/sample/keld__tt_025C_1v80.lib");
    EXPECT_EQ(sample.netlist("tt_125C_1v80_10y_dp50", "sky130_fd_sc_hd__clkinv_8"),
              "out/liberty/sample/netlists/tt_125C_1v80_10y_dp50/sky130_fd_sc_hd__clkinv_8.sp");
    EXPECT_EQ(sample.stress_table("10y_dp50", "x"), "out/liberty/sample/stress/10y_dp50/x.csv");
    EXPECT_EQ(sample.set_report("cost.md"), "out/reports/sample/cost.md");
    EXPECT_EQ(sample.cache(), "out/cache");
    EXPECT_EQ(sample.run(), "out/run");
    const BuildPaths pair{"out", "nand2_2+o21ai_1"};
    EXPECT_EQ(pair.liberty("tt_125C_1v80_10y_dp50"), "out/liberty/nand2_2+o21ai_1/keld__tt_125C_1v80_10y_dp50.lib");
    EXPECT_NE(pair.netlist("tt_025C_1v80", "x"), BuildPaths{"out"}.netlist("tt_025C_1v80", "x"));
}

// ---------------------------------------------------------------------------
// Selection and its library set
// ---------------------------------------------------------------------------

// Three cells, two corners and a sample of two cells, made here so that no
// test depends on the committed library.toml
LibraryConfig three_cells() {
    LibraryConfig config;
    config.path           = "three_cells.toml";
    config.cells          = {"sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__o21ai_1"};
    config.corners        = {Corner{"tt_025C_1v80", 25.0, {}}, Corner{"tt_125C_1v80", 125.0, {}}};
    config.sample_cells   = {"sky130_fd_sc_hd__o21ai_1", "sky130_fd_sc_hd__clkinv_8"};
    config.sample_corners = {"tt_125C_1v80"};
    return config;
}

Selection cells_named(const std::vector<std::string>& cells) {
    Selection selection;
    selection.cells = cells;
    return selection;
}

TEST(BaseSelection, NoChoiceIsTheLibrary) {
    const Chosen chosen = resolve_selection(three_cells(), Selection{});
    EXPECT_EQ(chosen.cells, three_cells().cells);
    EXPECT_EQ(chosen.corners, (std::vector<std::string>{"tt_025C_1v80", "tt_125C_1v80"}));
    EXPECT_EQ(chosen.library_set, "");
}

// The set follows the options, not library.cells, so readers of a set's
// files find them whatever the configuration lists
TEST(BaseSelection, EveryCellNamedIsStillASet) {
    const Selection selection = cells_named({"o21ai_1", "sky130_fd_sc_hd__clkinv_8", "nand2_2"});
    EXPECT_EQ(resolve_selection(three_cells(), selection).library_set, "clkinv_8+nand2_2+o21ai_1");
}

TEST(BaseSelection, SubsetIsNamedBySortedShortNames) {
    EXPECT_EQ(resolve_selection(three_cells(), cells_named({"o21ai_1", "nand2_2"})).library_set, "nand2_2+o21ai_1");
    EXPECT_EQ(resolve_selection(three_cells(), cells_named({"nand2_2", "o21ai_1"})).library_set, "nand2_2+o21ai_1");
    EXPECT_EQ(resolve_selection(three_cells(), cells_named({"sky130_fd_sc_hd__o21ai_1"})).library_set, "o21ai_1");
}

// Corners alone do not make a subset
TEST(BaseSelection, CornersAloneKeepTheLibrary) {
    Selection selection;
    selection.corners = {"tt_125C_1v80"};
    EXPECT_EQ(resolve_selection(three_cells(), selection).library_set, "");
}

// The sample's cut: a cell of [sample.corners_of] runs at its listed
// corners only, the others at every chosen corner
TEST(BaseSelection, SampleCutLimitsACellToItsCorners) {
    LibraryConfig config      = three_cells();
    config.sample_corners     = {"tt_025C_1v80", "tt_125C_1v80"};
    config.sample_corners_of  = {{"sky130_fd_sc_hd__o21ai_1", {"tt_025C_1v80"}}};
    Selection selection;
    selection.sample = true;
    const Chosen chosen = resolve_selection(config, selection);
    EXPECT_EQ(chosen.cells_at("tt_025C_1v80"),
              (std::vector<std::string>{"sky130_fd_sc_hd__o21ai_1", "sky130_fd_sc_hd__clkinv_8"}));
    EXPECT_EQ(chosen.cells_at("tt_125C_1v80"), std::vector<std::string>{"sky130_fd_sc_hd__clkinv_8"});

    // A cut does not reach a run that is not the sample's
    EXPECT_EQ(resolve_selection(config, Selection{}).cells_at("tt_125C_1v80").size(), 3u);

    // A corner that the cut leaves empty is refused
    config.sample_cells      = {"sky130_fd_sc_hd__o21ai_1"};
    const std::string empty = error_of([&] { resolve_selection(config, selection); });
    EXPECT_NE(empty.find("no chosen cell runs at corner tt_125C_1v80"), std::string::npos) << empty;
}

TEST(BaseSelection, SampleIsNamedSample) {
    Selection selection;
    selection.sample = true;
    const Chosen chosen = resolve_selection(three_cells(), selection);
    EXPECT_EQ(chosen.cells, three_cells().sample_cells);
    EXPECT_EQ(chosen.corners, std::vector<std::string>{"tt_125C_1v80"});
    EXPECT_EQ(chosen.library_set, "sample");
}

TEST(BaseSelection, SampleOfEveryCellIsStillTheSample) {
    LibraryConfig config  = three_cells();
    config.sample_cells   = {config.cells[2], config.cells[0], config.cells[1]};
    Selection selection;
    selection.sample = true;
    EXPECT_EQ(resolve_selection(config, selection).library_set, "sample");
}

TEST(BaseSelection, CellChosenTwiceThrows) {
    const std::string message =
        error_of([] { resolve_selection(three_cells(), cells_named({"clkinv_8", "sky130_fd_sc_hd__clkinv_8"})); });
    EXPECT_EQ(message, "cell sky130_fd_sc_hd__clkinv_8 is chosen twice (as clkinv_8 and sky130_fd_sc_hd__clkinv_8)");
    Selection corners;
    corners.corners = {"tt_125C_1v80", "tt_125C_1v80"};
    EXPECT_EQ(error_of([&] { resolve_selection(three_cells(), corners); }), "corner tt_125C_1v80 is chosen twice");
}

TEST(BaseSelection, LongSetIsNamedByHash) {
    // Thirteen names of six characters and one of nine join to 100 characters, which are kept
    LibraryConfig config = three_cells();
    std::vector<std::string> names;
    for (int i = 10; i < 23; ++i) names.push_back("cell" + std::to_string(i));
    for (const char* extra : {"abcdefghi", "abcdefghij"}) config.cells.push_back(full_cell_name(extra));
    for (const auto& name : names) config.cells.push_back(full_cell_name(name));

    std::string joined = "abcdefghi";
    for (const auto& name : names) joined += "+" + name;
    ASSERT_EQ(joined.size(), 100u);
    Selection selection = cells_named(names);
    selection.cells.push_back("abcdefghi");
    EXPECT_EQ(resolve_selection(config, selection).library_set, joined);

    // 101 characters
    selection.cells.back() = "abcdefghij";
    const std::string hashed = resolve_selection(config, selection).library_set;
    EXPECT_EQ(hashed.rfind("cells-", 0), 0u) << hashed;
    EXPECT_EQ(hashed.size(), 18u) << hashed;
}

// Cells named with --sample are a subset by name, not the sample
TEST(BaseSelection, CellsWithSampleAreNamedByCells) {
    Selection selection = cells_named({"o21ai_1", "clkinv_8"});
    selection.sample    = true;
    EXPECT_EQ(resolve_selection(three_cells(), selection).library_set, "clkinv_8+o21ai_1");
}

TEST(BaseSelection, UnlistedCellThrowsNamingLibraryCells) {
    const std::string message = error_of([] { resolve_selection(three_cells(), cells_named({"nokit_1"})); });
    EXPECT_EQ(message, "three_cells.toml: cell sky130_fd_sc_hd__nokit_1 is not listed in library.cells");
}

// ---------------------------------------------------------------------------
// dispatch
// ---------------------------------------------------------------------------

struct Line {
    CLI::App app{"test"};
    std::vector<Command> commands;
    std::vector<std::string> ran;

    Line() {
        app.require_subcommand(1);
        for (const char* name : {"first", "second"}) {
            CLI::App* command = app.add_subcommand(name, name);
            const std::string label = name;
            commands.push_back({command, [this, label] {
                                    ran.push_back(label);
                                    if (label == "second") throw InputError("bad input named here");
                                    return 3;
                                }});
        }
    }
};

TEST(BaseCommand, RunsOnlyTheChosenCommand) {
    Line line;
    line.app.parse(std::vector<std::string>{"first"});
    std::ostringstream errors;
    EXPECT_EQ(dispatch(line.commands, errors), 3);
    EXPECT_EQ(line.ran, std::vector<std::string>{"first"});
    EXPECT_EQ(errors.str(), "");
}

TEST(BaseCommand, ThrownErrorIsPrintedAndFails) {
    Line line;
    line.app.parse(std::vector<std::string>{"second"});
    std::ostringstream errors;
    EXPECT_EQ(dispatch(line.commands, errors), 1);
    EXPECT_EQ(errors.str(), "keld: bad input named here\n");
}

TEST(BaseCommand, NoneChosenFails) {
    Line line;
    std::ostringstream errors;
    EXPECT_EQ(dispatch(line.commands, errors), 1);
    EXPECT_EQ(line.ran, std::vector<std::string>{});
}

}  // namespace
