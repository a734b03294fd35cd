// ---------------------------------------------------------------------------
// process_test.cpp  Child processes and whole program runs
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "base/process.h"
#include "test_support.h"

namespace {

using namespace keld;
namespace fs = std::filesystem;

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

TEST(Process, ProgramNotOnPathFailsNamingIt) {
    const std::string message = run_error_of([] { run_program("keld_no_such_program", {"-v"}); });
    EXPECT_TRUE(holds(message, "program keld_no_such_program is not on PATH")) << message;
}

TEST(Process, PathThatIsNoProgramFailsNamingIt) {
    const std::string message = run_error_of([] { run_program("/keld_no_such_folder/tool", {}); });
    EXPECT_TRUE(holds(message, "program /keld_no_such_folder/tool is not an executable file")) << message;
}

TEST(Process, NonZeroExitGivesItsStatus) {
    const ProgramResult result = run_program("sh", {"-c", "exit 3"});
    EXPECT_EQ(result.exit_status, 3);
    EXPECT_EQ(result.signal, 0);
    EXPECT_FALSE(result.succeeded());
}

TEST(Process, SignalIsGivenApartFromTheStatus) {
    const ProgramResult result = run_program("sh", {"-c", "kill -TERM $$"});
    EXPECT_EQ(result.signal, 15);
    EXPECT_FALSE(result.succeeded());
}

TEST(Process, OutputOfPrintfIsCaptured) {
    const ProgramResult result = run_program("printf", {"%s|%s\\n", "one two", "three"});
    EXPECT_TRUE(result.succeeded());
    EXPECT_EQ(result.output, "one two|three\n");
}

TEST(Process, StandardErrorIsCapturedInOrder) {
    const ProgramResult result = run_program("sh", {"-c", "echo out; echo error >&2; echo again"});
    EXPECT_EQ(result.output, "out\nerror\nagain\n");
}

TEST(Process, FolderAndEnvironmentAreTheChildsOwn) {
    const std::string folder = scratch_folder("process/folder");
    fs::create_directories(folder);
    ProgramOptions options;
    options.folder      = folder;
    options.environment = {"KELD_PROCESS_TEST=7"};
    const ProgramResult result = run_program("sh", {"-c", "pwd; echo \"$KELD_PROCESS_TEST\""}, options);
    EXPECT_EQ(result.output, fs::canonical(folder).string() + "\n7\n");
}

TEST(Process, MissingFolderFailsNamingIt) {
    const std::string folder = scratch_folder("process/no_such_folder");
    fs::remove_all(folder);
    ProgramOptions options;
    options.folder = folder;
    const std::string message = run_error_of([&] { run_program("true", {}, options); });
    EXPECT_TRUE(holds(message, "cannot enter folder " + folder)) << message;
}

TEST(Process, EmptyNameFails) {
    const std::string message = run_error_of([] { find_program("", "ngspice program"); });
    EXPECT_EQ(message, "ngspice program name is empty");
}

}  // namespace
