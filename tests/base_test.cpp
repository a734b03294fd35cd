// ---------------------------------------------------------------------------
// base_test.cpp  File routines, limit text and command dispatch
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
#include "base/names.h"
#include "base/text.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace keld;

namespace {

// Fresh empty folder per test
std::string scratch(const std::string& name) {
    const std::string folder = testing::TempDir() + "keld_base/" + name;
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
    EXPECT_EQ(build.report("refinement.txt"), "out/reports/refinement.txt");
    EXPECT_EQ(build.cache(), "out/cache");
    EXPECT_EQ(build.run(), "out/run");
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
