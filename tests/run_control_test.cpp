// ---------------------------------------------------------------------------
// run_control_test.cpp  Runs that own their files and stop cleanly
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cerrno>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <thread>
#include <vector>

#include <fcntl.h>
#include <sched.h>
#include <signal.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include "base/files.h"
#include "base/process.h"
#include "base/text.h"
#include "sim/runner.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

using namespace keld;

const std::string source_dir = KELD_SOURCE_DIR;
const std::string clkinv     = "sky130_fd_sc_hd__clkinv_8";

// The keld under test and the tree whose library.toml, params and decks it
// runs with; KELD_TEST_BINARY and KELD_TEST_PROJECT may name an earlier
// build and its tree, so that these cases can be run against it
std::string keld_binary() {
    const char* other = std::getenv("KELD_TEST_BINARY");
    return other && *other ? other : KELD_BINARY;
}

std::string project_tree() {
    const char* other = std::getenv("KELD_TEST_PROJECT");
    return other && *other ? other : KELD_SOURCE_DIR;
}

// Polls are limited by count: 1200 polls of 50 ms
constexpr int max_polls = 1200;

bool alive(pid_t pid) {
    std::ifstream stat("/proc/" + std::to_string(pid) + "/stat");
    std::string text;
    if (!std::getline(stat, text)) return false;
    const std::size_t close = text.rfind(')');
    return close != std::string::npos && close + 2 < text.size() && text[close + 2] != 'Z';
}

// ---------------------------------------------------------------------------
// A project root of its own, whose ngspice is a stand-in
// ---------------------------------------------------------------------------

// library.toml, params and decks of the source tree in a scratch folder, and
// a folder on PATH whose ngspice is the sleeping stand-in (or the real one)
struct ScratchProject {
    std::string root;
    std::string pids;
    std::string output;
    std::vector<std::string> environment = process_environment();

    explicit ScratchProject(const std::string& name, bool stand_in = true)
        : root(scratch_folder("run_control/" + name)), pids(root + "/sleepers.txt"), output(root + "/keld.out") {
        fs::remove_all(root);
        fs::create_directories(root + "/bin");
        fs::copy_file(project_tree() + "/library.toml", root + "/library.toml");
        fs::copy(project_tree() + "/params", root + "/params", fs::copy_options::recursive);
        fs::copy(project_tree() + "/decks", root + "/decks", fs::copy_options::recursive);
        if (stand_in)
            fs::create_symlink(source_dir + "/tests/cases/sim/sleeping_ngspice.sh", root + "/bin/ngspice");
        const char* path = std::getenv("PATH");
        set("PATH", root + "/bin:" + std::string(path ? path : "/usr/bin:/bin"));
        set("KELD_SLEEPER_PIDS", pids);
    }

    void set(const std::string& name, const std::string& value) {
        for (auto& entry : environment)
            if (starts_with(entry, name + "=")) {
                entry = name + "=" + value;
                return;
            }
        environment.push_back(name + "=" + value);
    }

    std::string path(const std::string& relative) const { return root + "/" + relative; }

    // keld with the arguments, in a session of its own when asked, so that
    // a signal to its group reaches it and its children as Ctrl-C would
    pid_t start(const std::vector<std::string>& arguments, bool own_group = false) {
        const int out = ::open(output.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
        EXPECT_GE(out, 0);
        ChildStart child;
        child.program = own_group ? find_program("setsid") : keld_binary();
        if (own_group) child.arguments.push_back(keld_binary());
        child.arguments.insert(child.arguments.end(), arguments.begin(), arguments.end());
        child.folder      = root;
        child.output      = out;
        child.environment = environment;
        const pid_t pid = start_child(child);
        ::close(out);
        return pid;
    }

    // Process ids of the stand-ins started, once at least `count` have
    std::vector<pid_t> sleepers(std::size_t count) const {
        for (int poll = 0; poll < max_polls; ++poll) {
            std::vector<pid_t> found;
            if (fs::exists(pids))
                for (const auto& line : split_lines(read_file_bytes(pids)))
                    if (!trim(line).empty()) found.push_back(static_cast<pid_t>(std::stol(line)));
            if (found.size() >= count) return found;
            std::this_thread::sleep_for(std::chrono::milliseconds(50));
        }
        return {};
    }

    // Wait status of keld; a keld that outlives the polls is killed and fails the test
    int finish(pid_t pid) const {
        int status = 0;
        for (int poll = 0; poll < max_polls; ++poll) {
            const pid_t done = ::waitpid(pid, &status, WNOHANG);
            if (done == pid) return status;
            std::this_thread::sleep_for(std::chrono::milliseconds(50));
        }
        ::kill(pid, SIGKILL);
        ::waitpid(pid, &status, 0);
        ADD_FAILURE() << "keld did not end within " << max_polls << " polls";
        return status;
    }

    std::vector<std::string> lines() const { return split_lines(read_file_bytes(output)); }
};

const std::vector<std::string> one_corner = {"characterise", "--cells", "clkinv_8", "--corners", "tt_025C_1v80",
                                             "--passes", "0", "-j", "2"};

// The set clkinv_8 writes its netlist here, beside its Liberty
std::string set_netlist(const ScratchProject& project, const std::string& corner) {
    return project.path("build/liberty/clkinv_8/netlists/" + corner + "/" + clkinv + ".sp");
}

// ---------------------------------------------------------------------------
// Stop signals
// ---------------------------------------------------------------------------

// Runs keld until its stand-ins sleep, stops it with the signal, and checks
// that it names the signal, ends by that signal once it has put back the
// files it replaced, and leaves no ngspice running
void stop_while_running(const std::string& name, int signal_number, bool to_group, const std::string& signal_text) {
    ScratchProject project(name);
    const std::string netlist = set_netlist(project, "tt_025C_1v80");
    const std::string liberty = project.path("build/liberty/clkinv_8/keld__tt_025C_1v80.lib");
    const std::string library = project.path("build/netlists/tt_025C_1v80/" + clkinv + ".sp");
    replace_file(netlist, "* netlist of an earlier run\n");
    replace_file(liberty, "/* Liberty of an earlier run */\n");
    replace_file(library, "* the library's own netlist\n");

    const pid_t keld = project.start(one_corner, to_group);
    const std::vector<pid_t> sleepers = project.sleepers(1);
    ASSERT_FALSE(sleepers.empty()) << read_file_bytes(project.output);

    // While it runs, the set's netlist is new and the library's is untouched
    EXPECT_NE(read_file_bytes(netlist), "* netlist of an earlier run\n");
    EXPECT_EQ(read_file_bytes(library), "* the library's own netlist\n");

    ASSERT_EQ(::kill(to_group ? -keld : keld, signal_number), 0);
    const int status = project.finish(keld);
    ASSERT_TRUE(WIFSIGNALED(status)) << read_file_bytes(project.output);
    EXPECT_EQ(WTERMSIG(status), signal_number);
    const auto lines = project.lines();
    ASSERT_FALSE(lines.empty());
    bool named = false;
    for (const auto& line : lines) named = named || line.find("stopped by " + signal_text) != std::string::npos;
    EXPECT_TRUE(named) << read_file_bytes(project.output);
    for (pid_t pid : project.sleepers(1)) EXPECT_FALSE(alive(pid)) << "stand-in " << pid << " still runs";
    EXPECT_EQ(read_file_bytes(netlist), "* netlist of an earlier run\n");
    EXPECT_EQ(read_file_bytes(liberty), "/* Liberty of an earlier run */\n");
    EXPECT_EQ(read_file_bytes(library), "* the library's own netlist\n");
}

TEST(RunControl, TermStopsNgspiceAndPutsBackFiles) { stop_while_running("term", SIGTERM, false, "SIGTERM"); }

TEST(RunControl, InterruptToTheGroupStopsNgspiceAndPutsBackFiles) {
    stop_while_running("interrupt", SIGINT, true, "SIGINT");
}

// A SIGTERM to the whole group ends the stand-in too, possibly before keld's
// own thread has taken its SIGTERM; the run is still a stop, not a failed deck
TEST(RunControl, TermToTheGroupIsAStopNotAFailedDeck) {
    stop_while_running("term_group", SIGTERM, true, "SIGTERM");
}

// Under nohup, SIGHUP is ignored and stays so: the run goes on, and a later
// SIGTERM is the one that stops it. Linux hands sigwait the lowest pending
// signal first, so a taken SIGHUP would be named before SIGTERM.
TEST(RunControl, HangupIgnoredUnderNohupStaysIgnored) {
    ScratchProject project("nohup");
    const int out = ::open(project.output.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    ASSERT_GE(out, 0);
    ChildStart child;
    child.program   = find_program("nohup");
    child.arguments = {keld_binary()};
    child.arguments.insert(child.arguments.end(), one_corner.begin(), one_corner.end());
    child.folder      = project.root;
    child.output      = out;
    child.environment = project.environment;
    const pid_t keld  = start_child(child);
    ::close(out);
    const std::vector<pid_t> sleepers = project.sleepers(1);
    ASSERT_FALSE(sleepers.empty()) << read_file_bytes(project.output);

    ASSERT_EQ(::kill(keld, SIGHUP), 0);
    ASSERT_EQ(::kill(keld, SIGTERM), 0);
    const int status = project.finish(keld);
    const std::string said = read_file_bytes(project.output);
    ASSERT_TRUE(WIFSIGNALED(status)) << said;
    EXPECT_EQ(WTERMSIG(status), SIGTERM) << said;
    EXPECT_NE(said.find("stopped by SIGTERM"), std::string::npos) << said;
    EXPECT_EQ(said.find("SIGHUP"), std::string::npos) << said;
    for (pid_t pid : project.sleepers(1)) EXPECT_FALSE(alive(pid)) << "stand-in " << pid << " still runs";
}

// ---------------------------------------------------------------------------
// Lock, sets and first lines
// ---------------------------------------------------------------------------

// A second run is refused before it writes anything
TEST(RunControl, LockIsTakenBeforeAnyFile) {
    ScratchProject project("locked");
    const std::string netlist = set_netlist(project, "tt_025C_1v80");
    const std::string library = project.path("build/netlists/tt_025C_1v80/" + clkinv + ".sp");
    replace_file(netlist, "* netlist of the running run\n");
    replace_file(library, "* the library's own netlist\n");
    fs::create_directories(project.path("build/run"));
    const std::string lock_path = project.path("build/run/.lock");
    const int lock = ::open(lock_path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    ASSERT_GE(lock, 0);
    ASSERT_EQ(::flock(lock, LOCK_EX | LOCK_NB), 0);

    // A file replaced and put back has the same bytes but another inode
    struct stat before_set {}, before_library {};
    ASSERT_EQ(::stat(netlist.c_str(), &before_set), 0);
    ASSERT_EQ(::stat(library.c_str(), &before_library), 0);

    const int status = project.finish(project.start(one_corner));
    ::close(lock);
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 1) << read_file_bytes(project.output);
    EXPECT_NE(read_file_bytes(project.output).find("another keld run is using"), std::string::npos)
        << read_file_bytes(project.output);
    EXPECT_EQ(read_file_bytes(netlist), "* netlist of the running run\n");
    EXPECT_EQ(read_file_bytes(library), "* the library's own netlist\n");
    struct stat after_set {}, after_library {};
    ASSERT_EQ(::stat(netlist.c_str(), &after_set), 0);
    ASSERT_EQ(::stat(library.c_str(), &after_library), 0);
    EXPECT_EQ(after_set.st_ino, before_set.st_ino) << "the set's netlist was replaced";
    EXPECT_EQ(after_library.st_ino, before_library.st_ino) << "the library's netlist was replaced";
}

// A set's netlists lie beside its Liberty; the library's are not replaced
TEST(RunControl, SetNetlistsAreItsOwn) {
    ScratchProject project("set_netlists");
    const std::string library = project.path("build/netlists/tt_125C_1v80_10y_dp50/" + clkinv + ".sp");
    replace_file(library, "* the library's own aged netlist\n");
    const int status = project.finish(
        project.start({"netlists", "--cells", "clkinv_8", "--corners", "tt_125C_1v80_10y_dp50"}));
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << read_file_bytes(project.output);
    EXPECT_EQ(read_file_bytes(library), "* the library's own aged netlist\n");
    EXPECT_TRUE(fs::is_regular_file(set_netlist(project, "tt_125C_1v80_10y_dp50")));
    EXPECT_TRUE(fs::is_regular_file(project.path("build/liberty/clkinv_8/stress/10y_dp50/" + clkinv + ".csv")));
}

// A file that cannot be written is named on the first line, before any file
// that could not be put back
TEST(RunControl, FirstLineNamesTheFileThatCannotBeWritten) {
    ScratchProject project("unwritable");
    const std::string netlist = set_netlist(project, "tt_025C_1v80");
    fs::create_directories(netlist + "/in_the_way");
    fs::create_directories(project.path("build/netlists/tt_025C_1v80/" + clkinv + ".sp/in_the_way"));
    const int status = project.finish(project.start(one_corner));
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 1) << read_file_bytes(project.output);
    // The notice of the set's folder comes first; the error lines follow it
    std::vector<std::string> errors;
    for (const auto& line : project.lines())
        if (starts_with(line, "keld: ")) errors.push_back(line);
    ASSERT_EQ(errors.size(), 2u) << read_file_bytes(project.output);
    const std::string relative = "build/liberty/clkinv_8/netlists/tt_025C_1v80/" + clkinv + ".sp";
    EXPECT_NE(errors.front().find(relative + ": cannot be written"), std::string::npos) << errors.front();
    EXPECT_EQ(errors.front().find("put back"), std::string::npos) << errors.front();
    EXPECT_NE(errors.back().find("cannot put back " + relative), std::string::npos) << errors.back();
    EXPECT_FALSE(fs::exists(project.pids)) << "ngspice ran a deck";
}

// keld netlists keeps what it replaces: the first corner's netlist is put
// back when the second corner's cannot be written
TEST(RunControl, NetlistsCommandPutsBackWhenALaterFileFails) {
    ScratchProject project("netlists_put_back");
    const std::string first = set_netlist(project, "tt_025C_1v80");
    replace_file(first, "* netlist of an earlier run\n");
    fs::create_directories(set_netlist(project, "tt_125C_1v80") + "/in_the_way");
    const int status = project.finish(
        project.start({"netlists", "--cells", "clkinv_8", "--corners", "tt_025C_1v80", "tt_125C_1v80"}));
    const std::string said = read_file_bytes(project.output);
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 1) << said;
    EXPECT_NE(said.find("tt_125C_1v80/" + clkinv + ".sp: cannot be written"), std::string::npos) << said;
    EXPECT_EQ(read_file_bytes(first), "* netlist of an earlier run\n");
}

// keld study step puts back its set's netlists when it is stopped
TEST(RunControl, StudyStoppedPutsBackItsNetlists) {
    ScratchProject project("study_stop");
    const std::string netlist =
        project.path("build/liberty/step_study/netlists/tt_025C_1v80/" + clkinv + ".sp");
    replace_file(netlist, "* study netlist of an earlier run\n");
    const pid_t keld =
        project.start({"study", "step", "--cells", "clkinv_8", "--corners", "tt_025C_1v80", "-j", "2"});
    ASSERT_FALSE(project.sleepers(1).empty()) << read_file_bytes(project.output);
    EXPECT_NE(read_file_bytes(netlist), "* study netlist of an earlier run\n");
    ASSERT_EQ(::kill(keld, SIGTERM), 0);
    const int status = project.finish(keld);
    const std::string said = read_file_bytes(project.output);
    ASSERT_TRUE(WIFSIGNALED(status)) << said;
    EXPECT_EQ(WTERMSIG(status), SIGTERM) << said;
    EXPECT_EQ(read_file_bytes(netlist), "* study netlist of an earlier run\n");
    for (pid_t pid : project.sleepers(1)) EXPECT_FALSE(alive(pid)) << "stand-in " << pid << " still runs";
}

// ---------------------------------------------------------------------------
// Netlist checks and temperatures, before any ngspice
// ---------------------------------------------------------------------------

// PDK_ROOT pointed at a copy of the kit whose SPICE file is a case
void use_copied_kit(ScratchProject& project, const std::string& spice_case) {
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
    const std::string kit     = project.path("kit");
    const std::string library = "/sky130A/libs.ref/sky130_fd_sc_hd";
    fs::create_directories(kit + library + "/spice");
    fs::create_directories(kit + "/sky130A/libs.tech");
    fs::create_directory_symlink(std::string(pdk) + library + "/lib", kit + library + "/lib");
    fs::create_directory_symlink(std::string(pdk) + "/sky130A/libs.tech/combined", kit + "/sky130A/libs.tech/combined");
    fs::copy_file(source_dir + "/tests/cases/netlist/" + spice_case, kit + library + "/spice/sky130_fd_sc_hd.spice");
    project.set("PDK_ROOT", kit);
}

void refused_before_any_ngspice(const std::string& name, const std::string& spice_case,
                                const std::vector<std::string>& wanted) {
    ScratchProject project(name);
    use_copied_kit(project, spice_case);
    const int status = project.finish(project.start(one_corner));
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 1) << read_file_bytes(project.output);
    for (const auto& text : wanted)
        EXPECT_NE(read_file_bytes(project.output).find(text), std::string::npos) << read_file_bytes(project.output);
    EXPECT_FALSE(fs::exists(project.path("build"))) << "a folder was made under build";
    EXPECT_FALSE(fs::exists(project.pids)) << "ngspice ran a deck";
}

TEST(RunControl, FloatingGateRefusedAtAFreshCorner) {
    refused_before_any_ngspice("floating_gate", "clkinv_8_gate_renamed.sp",
                               {"sky130_fd_sc_hd.spice: " + clkinv, "the gate of X0 is on net A_open", "floats"});
}

TEST(RunControl, RenamedDrainRefusedAtAFreshCorner) {
    refused_before_any_ngspice("dangling_drain", "clkinv_8_drain_renamed.sp",
                               {"net Y_open touches only the drain of X3 and no port"});
}

// A corner that the device models refuse is named by the start-up run in
// ngspice, and no folder is left under build
TEST(RunControl, TemperatureTheModelsRefuseIsNamed) {
    ScratchProject project("hot_corner", false);
    std::string config = read_file_bytes(project.path("library.toml"));
    config += "\n[[corner]]\nname          = \"tt_999C_1v80\"\ntemperature_c = 999\n";
    replace_file(project.path("library.toml"), config);
    const int status = project.finish(project.start({"characterise", "--cells", "clkinv_8", "--corners",
                                                     "tt_025C_1v80", "tt_999C_1v80", "--passes", "0"}));
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 1) << read_file_bytes(project.output);
    const std::string said = read_file_bytes(project.output);
    EXPECT_NE(said.find("corner tt_999C_1v80: the kit's device models refuse its temperature of 999 C"),
              std::string::npos)
        << said;
    EXPECT_EQ(said.find("tt_025C_1v80:"), std::string::npos) << said;
    EXPECT_FALSE(fs::exists(project.path("build"))) << "a folder was made under build";
}

// ---------------------------------------------------------------------------
// Workers
// ---------------------------------------------------------------------------

// The default is the cores that this process may run on, not the machine's
TEST(RunControl, DefaultWorkersFollowTheAffinity) {
    cpu_set_t saved;
    ASSERT_EQ(sched_getaffinity(0, sizeof saved, &saved), 0);
    int first = -1;
    for (int cpu = 0; cpu < CPU_SETSIZE && first < 0; ++cpu)
        if (CPU_ISSET(cpu, &saved)) first = cpu;
    ASSERT_GE(first, 0);
    cpu_set_t one;
    CPU_ZERO(&one);
    CPU_SET(first, &one);
    ASSERT_EQ(sched_setaffinity(0, sizeof one, &one), 0);
    const unsigned workers = worker_count(0);
    ASSERT_EQ(sched_setaffinity(0, sizeof saved, &saved), 0);
    EXPECT_EQ(workers, 1u);
    EXPECT_EQ(worker_count(3), 3u);
    EXPECT_EQ(worker_count(0), static_cast<unsigned>(CPU_COUNT(&saved)));
}

}  // namespace
