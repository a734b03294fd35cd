// ---------------------------------------------------------------------------
// runner_test.cpp  ngspice runner, cache and measurement parser
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "base/errors.h"
#include "base/files.h"
#include "base/hash.h"
#include "sim/measure.h"
#include "sim/runner.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

const std::string sim_cases = std::string(KELD_SOURCE_DIR) + "/tests/cases/sim/";
const std::string fake      = sim_cases + "fake_ngspice.sh";
const std::string model_lib = "models/sky130.lib.spice";

std::string canned_log(const std::string& name) { return keld::read_file_bytes(sim_cases + name); }

template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const keld::RunError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no RunError was thrown";
    return "";
}

// Deck for the stand-in, one "* fake-..." comment per directive
keld::DeckJob fake_job(const std::string& name, const std::vector<std::string>& directives,
                       std::size_t planned_lines) {
    keld::DeckJob job;
    job.name = name;
    job.text = "* runner test deck " + name + "\n";
    for (const auto& directive : directives) job.text += "* fake-" + directive + "\n";
    job.text += ".end\n";
    job.planned_lines = planned_lines;
    return job;
}

const std::vector<std::string> clean_lines = {
    "KELD arc=A-Y state=none slew_ns=0.1 load_pf=1 edge=rise delay_ns=0.694307 transition_ns=1.38629",
    "KELD arc=A-Y state=none slew_ns=0.1 load_pf=1 edge=fall delay_ns=0.675819 transition_ns=1.38629",
};

}  // namespace

// ---------------------------------------------------------------------------
// Fixture with its own scratch folder and call counter
// ---------------------------------------------------------------------------

class Runner : public ::testing::Test {
protected:
    void SetUp() override {
        const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
        folder_ = fs::temp_directory_path() /
                  ("keld_runner_test_" + std::to_string(getpid())) / test->name();
        fs::remove_all(folder_);
        fs::create_directories(folder_);
        calls_ = (folder_ / "calls.txt").string();
        setenv("KELD_FAKE_NGSPICE_CALLS", calls_.c_str(), 1);
    }

    void TearDown() override {
        unsetenv("KELD_FAKE_NGSPICE_CALLS");
        fs::remove_all(folder_.parent_path());
    }

    keld::RunnerOptions options(const std::string& tag = "a", unsigned jobs = 1) const {
        keld::RunnerOptions result;
        result.ngspice   = fake;
        result.cache_dir = (folder_ / tag / "cache").string();
        result.run_dir   = (folder_ / tag / "run").string();
        result.model_lib = model_lib;
        result.jobs      = jobs;
        result.progress  = false;
        return result;
    }

    std::size_t calls() const {
        std::ifstream in(calls_);
        std::size_t count = 0;
        for (std::string line; std::getline(in, line);) ++count;
        return count;
    }

    fs::path entry_of(const keld::DeckJob& job, const keld::RunnerOptions& run) const {
        const auto key = keld::cache_key(job, run.model_lib, keld::ngspice_version_line(run.ngspice));
        return fs::path(run.cache_dir) / key;
    }

    std::string write(const std::string& name, const std::string& text) const {
        const auto path = (folder_ / name).string();
        std::ofstream(path) << text;
        return path;
    }

    fs::path folder_;
    std::string calls_;
};

// ---------------------------------------------------------------------------
// KELD lines
// ---------------------------------------------------------------------------

TEST_F(Runner, ParsesCleanLog) {
    const auto log = canned_log("clean.out");
    EXPECT_TRUE(keld::error_lines_of(log).empty());
    ASSERT_EQ(keld::keld_lines_of(log), clean_lines);

    const auto lines = keld::parse_measure_lines(clean_lines, "rc");
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[0].word("arc"), "A-Y");
    EXPECT_EQ(lines[0].word("state"), "none");
    EXPECT_EQ(lines[1].word("edge"), "fall");
    EXPECT_DOUBLE_EQ(lines[0].number("delay_ns"), 0.694307);
    EXPECT_DOUBLE_EQ(lines[1].number("delay_ns"), 0.675819);
    EXPECT_DOUBLE_EQ(lines[1].number("load_pf"), 1.0);
    EXPECT_EQ(lines[1].index, 2u);
}

TEST_F(Runner, ParsesCapacitanceLine) {
    const auto lines = keld::parse_measure_lines(
        {"KELD pin=A edge=rise charge_pc=0.0081 cap_pf=4.5E-03"}, "cap");
    EXPECT_EQ(lines[0].word("pin"), "A");
    EXPECT_DOUBLE_EQ(lines[0].number("cap_pf"), 0.0045);
}

TEST_F(Runner, EmptyFieldFails) {
    // As printed by ngspice 45 for a measurement that failed
    const auto message = error_of([] {
        keld::parse_measure_lines({clean_lines[0],
                                   "KELD arc=A-Y state=none slew_ns=0.1 load_pf=1 edge=fall "
                                   "delay_ns= transition_ns=1.38629"},
                                  "tt/empty");
    });
    EXPECT_NE(message.find("deck tt/empty, KELD line 2"), std::string::npos) << message;
    EXPECT_NE(message.find("'delay_ns' is empty"), std::string::npos) << message;
}

TEST_F(Runner, NonNumberFieldFails) {
    for (const std::string value : {"nan", "-INF", "inf", "0.69x", "x0.69", "1e999"}) {
        const auto message = error_of([&] {
            keld::parse_measure_lines({"KELD arc=A-Y edge=rise delay_ns=" + value}, "tt/number");
        });
        EXPECT_NE(message.find("deck tt/number"), std::string::npos) << message;
        EXPECT_NE(message.find("'delay_ns' holds '" + value + "'"), std::string::npos) << message;
    }
}

TEST_F(Runner, GarbledLineFails) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"KELD",                             "holds no field"},
        {"KELD   ",                          "holds no field"},
        {"KELD arc=A-Y delay_ns",            "'delay_ns' is not key=value"},
        {"KELD =0.5",                        "'=0.5' is not key=value"},
        {"KELD delay_ns=1 delay_ns=2",       "'delay_ns' appears twice"},
        {"KELDdelay_ns=1",                   "does not start with KELD"},
        {"",                                 "does not start with KELD"},
        {"keld delay_ns=1",                  "does not start with KELD"},
        {"KELD arc= delay_ns=1",             "'arc' is empty"},
    };
    for (const auto& [line, cause] : cases) {
        const auto message = error_of([&] { keld::parse_measure_lines({line}, "tt/garbled"); });
        EXPECT_NE(message.find("deck tt/garbled, KELD line 1"), std::string::npos) << message;
        EXPECT_NE(message.find(cause), std::string::npos) << line << ": " << message;
    }
}

TEST_F(Runner, NumberAccessorFails) {
    const auto lines = keld::parse_measure_lines({clean_lines[0]}, "tt/access");

    auto message = error_of([&] { lines[0].number("cap_pf"); });
    EXPECT_NE(message.find("deck tt/access, KELD line 1"), std::string::npos) << message;
    EXPECT_NE(message.find("no key 'cap_pf'"), std::string::npos) << message;

    message = error_of([&] { lines[0].number("arc"); });
    EXPECT_NE(message.find("'arc' holds 'A-Y', not a finite number"), std::string::npos) << message;

    message = error_of([&] { lines[0].word("pin"); });
    EXPECT_NE(message.find("no key 'pin'"), std::string::npos) << message;
}

TEST_F(Runner, LineCountLimits) {
    EXPECT_NO_THROW(keld::check_measure_lines(clean_lines, 2, "tt/count"));

    auto message = error_of([] { keld::check_measure_lines({clean_lines[0]}, 2, "tt/count"); });
    EXPECT_NE(message.find("deck tt/count: 1 KELD lines printed, 2 planned"), std::string::npos)
        << message;

    message = error_of([] {
        keld::check_measure_lines({clean_lines[0], clean_lines[1], clean_lines[1]}, 2, "tt/count");
    });
    EXPECT_NE(message.find("deck tt/count: 3 KELD lines printed, 2 planned"), std::string::npos)
        << message;
}

// ---------------------------------------------------------------------------
// ngspice log
// ---------------------------------------------------------------------------

TEST_F(Runner, ErrorLineRules) {
    // Lines printed by ngspice 45
    const std::vector<std::string> faults = {
        "Error: measure  dfall  trig(TRIG) : out of interval",
        " meas tran dfall trig v(in) val=2.5 fall=1 targ v(out) val=0.9 fall=1 failed!",
        "Error: measure  tmiss  trig(TRIG) : no such vector as 'v(nosuch)'",
        "Error: &dfall_ns: no such variable.",
        "Warning from checkvalid: vector dfall is not available or has zero length.",
        "warning, can't find model 'nosuchmodel' from line",
        "Error: Could not find include file nosuchfile.sp",
        "ERROR: fatal error in ngspice, exit(1)",
        "Error on line 5 or its substitute:",
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"out\"",
        "tran simulation(s) aborted",
        "Error: no such device or model name r9",
    };
    for (const auto& line : faults) EXPECT_TRUE(keld::is_error_line(line)) << line;

    const std::vector<std::string> plain = {
        "Note: No compatibility mode selected!",
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "** ngspice-45 : Circuit level simulation program",
        "** Please file your bug-reports at http://ngspice.sourceforge.net/bugrep.html",
        " Reference value :  0.00000e+00",
        "Circuit: * rc delay, two edges",
        "tfall               =  1.386294e-09 targ=  6.675444e-09 trig=  5.289150e-09",
        "ngspice-45 done",
        clean_lines[0],
    };
    for (const auto& line : plain) EXPECT_FALSE(keld::is_error_line(line)) << line;
}

TEST_F(Runner, RealLogsFail) {
    EXPECT_EQ(keld::check_log(canned_log("clean.out"), 2, "tt/clean"), clean_lines);

    const std::vector<std::pair<std::string, std::string>> cases = {
        {"measure_failed.out", "Error: measure  dfall  trig(TRIG) : out of interval"},
        {"error_line.out",     "Error: no such device or model name r9"},
        {"non_numeric.out",    "'delay_ns' holds '-INF'"},
        {"unknown_subckt.out", "Error: unknown subckt"},
    };
    for (const auto& [log, cause] : cases) {
        const auto message = error_of([&] { keld::check_log(canned_log(log), 2, "tt/" + log); });
        EXPECT_NE(message.find("deck tt/" + log), std::string::npos) << message;
        EXPECT_NE(message.find(cause), std::string::npos) << log << ": " << message;
    }
}

TEST_F(Runner, CarriageReturnSplitsLines) {
    const std::string log = " Reference value :  0.00000e+00\r Reference value :  2.3e-09\rKELD delay_ns=1\n"
                            "KELD delay_ns=2\r\n";
    EXPECT_EQ(keld::keld_lines_of(log), (std::vector<std::string>{"KELD delay_ns=1", "KELD delay_ns=2"}));
    EXPECT_TRUE(keld::error_lines_of(log).empty());
}

// ---------------------------------------------------------------------------
// Runs with the stand-in
// ---------------------------------------------------------------------------

TEST_F(Runner, CleanRunPasses) {
    const auto job = fake_job("tt/clean", {"log: clean.out"}, 2);
    const auto run = options();
    const auto results = keld::run_decks({job}, run);

    ASSERT_EQ(results.size(), 1u);
    EXPECT_EQ(results[0].name, "tt/clean");
    EXPECT_EQ(results[0].lines, clean_lines);
    EXPECT_FALSE(results[0].cache_hit);
    EXPECT_EQ(calls(), 1u);

    const auto entry = entry_of(job, run);
    EXPECT_EQ(results[0].cache_key, entry.filename().string());
    EXPECT_EQ(keld::read_file_bytes((entry / "deck.sp").string()), job.text);
    EXPECT_EQ(keld::read_file_bytes((entry / "ngspice.log").string()), canned_log("clean.out"));
    EXPECT_EQ(keld::read_file_bytes((entry / "lines.txt").string()),
              clean_lines[0] + "\n" + clean_lines[1] + "\n");
    EXPECT_EQ(keld::read_file_bytes(run.run_dir + "/w0/deck.sp"), job.text);
}

TEST_F(Runner, FailedRunsNameDeckAndStoreNothing) {
    struct Case {
        std::string name;
        std::vector<std::string> directives;
        std::size_t planned;
        std::string cause;
    };
    const std::vector<Case> cases = {
        {"tt/measure", {"log: measure_failed.out"}, 2, "Error: measure  dfall"},
        {"tt/missing", {"log: clean.out"}, 3, "2 KELD lines printed, 3 planned"},
        {"tt/extra", {"log: clean.out"}, 1, "2 KELD lines printed, 1 planned"},
        {"tt/exit", {"log: unknown_subckt.out", "exit: 1"}, 2, "ngspice exited with status 1"},
        {"tt/exit_clean", {"log: clean.out", "exit: 2"}, 2, "ngspice exited with status 2"},
        {"tt/error", {"log: error_line.out"}, 2, "Error: no such device or model name r9"},
        {"tt/number", {"log: non_numeric.out"}, 2, "'delay_ns' holds '-INF'"},
        {"tt/empty", {"echo: KELD arc=A-Y delay_ns= transition_ns=0.1"}, 1, "'delay_ns' is empty"},
        {"tt/signal", {"log: clean.out", "signal: TERM"}, 2, "ngspice ended by signal 15"},
    };
    for (const auto& test : cases) {
        const auto job = fake_job(test.name, test.directives, test.planned);
        const auto run = options(test.name.substr(3));
        const auto message = error_of([&] { keld::run_decks({job}, run); });
        EXPECT_EQ(message.rfind("deck " + test.name, 0), 0u) << message;
        EXPECT_NE(message.find(test.cause), std::string::npos) << test.name << ": " << message;
        EXPECT_FALSE(fs::exists(entry_of(job, run))) << test.name;
    }
}

TEST_F(Runner, SecondRunIsCacheHit) {
    const auto job = fake_job("tt/hit", {"log: clean.out"}, 2);
    const auto first = keld::run_decks({job}, options());
    ASSERT_EQ(calls(), 1u);

    const auto second = keld::run_decks({job}, options());
    EXPECT_EQ(calls(), 1u);
    EXPECT_TRUE(second[0].cache_hit);
    EXPECT_EQ(second[0].lines, first[0].lines);
    EXPECT_EQ(second[0].cache_key, first[0].cache_key);
}

TEST_F(Runner, CacheHitChecksLineCount) {
    auto job = fake_job("tt/recount", {"log: clean.out"}, 2);
    auto run = options();
    std::vector<std::string> notices;
    run.notice = [&](const std::string& text) { notices.push_back(text); };
    keld::run_decks({job}, run);

    // The planned count is not part of the key: the entry is set aside and the run fails afresh
    job.planned_lines = 3;
    const auto message = error_of([&] { keld::run_decks({job}, run); });
    EXPECT_EQ(calls(), 2u);
    EXPECT_NE(message.find("deck tt/recount: 2 KELD lines printed, 3 planned"), std::string::npos) << message;
    ASSERT_EQ(notices.size(), 1u);
    EXPECT_NE(notices[0].find("2 KELD lines printed, 3 planned"), std::string::npos) << notices[0];
}

// A changed entry is moved aside, named, and its deck runs again
class RunnerBadEntry : public Runner {
protected:
    std::string set_aside_notice(const keld::DeckJob& job, const std::function<void(const fs::path&)>& spoil) {
        auto run = options();
        std::vector<std::string> notices;
        run.notice = [&](const std::string& text) { notices.push_back(text); };
        const auto first = keld::run_decks({job}, run);
        const fs::path entry = entry_of(job, run);
        const std::string stored_lines = keld::read_file_bytes((entry / "lines.txt").string());
        spoil(entry);

        const auto second = keld::run_decks({job}, run);
        EXPECT_EQ(calls(), 2u);
        EXPECT_FALSE(second[0].cache_hit);
        EXPECT_EQ(second[0].lines, first[0].lines);
        EXPECT_EQ(keld::read_file_bytes((entry / "lines.txt").string()), stored_lines);

        // Moved, not deleted
        const fs::path aside = fs::path(run.cache_dir) / "aside" / (entry.filename().string() + ".1");
        EXPECT_TRUE(fs::is_directory(aside)) << aside;
        EXPECT_EQ(notices.size(), 1u);
        const std::string notice = notices.empty() ? "" : notices[0];
        EXPECT_NE(notice.find("cache entry " + entry.string()), std::string::npos) << notice;
        EXPECT_NE(notice.find("moved to " + aside.string()), std::string::npos) << notice;
        EXPECT_NE(notice.find("deck " + job.name), std::string::npos) << notice;
        return notice;
    }
};

TEST_F(RunnerBadEntry, ChangedDelay) {
    const auto job = fake_job("tt/changed", {"log: clean.out"}, 2);
    const auto notice = set_aside_notice(job, [](const fs::path& entry) {
        fs::copy_file(sim_cases + "cache/changed_delay.txt", entry / "lines.txt",
                      fs::copy_options::overwrite_existing);
    });
    EXPECT_NE(notice.find("lines.txt does not match digest.txt"), std::string::npos) << notice;
}

TEST_F(RunnerBadEntry, NegativeDelay) {
    const auto job = fake_job("tt/negative", {"log: clean.out"}, 2);
    const auto notice = set_aside_notice(job, [](const fs::path& entry) {
        fs::copy_file(sim_cases + "cache/negative_delay.txt", entry / "lines.txt",
                      fs::copy_options::overwrite_existing);
    });
    EXPECT_NE(notice.find("lines.txt does not match digest.txt"), std::string::npos) << notice;
}

TEST_F(RunnerBadEntry, NoDeckOrLog) {
    const auto job = fake_job("tt/bare", {"log: clean.out"}, 2);
    const auto notice = set_aside_notice(job, [](const fs::path& entry) {
        fs::remove(entry / "deck.sp");
        fs::remove(entry / "ngspice.log");
    });
    EXPECT_NE(notice.find("has no deck.sp"), std::string::npos) << notice;
}

TEST_F(RunnerBadEntry, NoLog) {
    const auto job = fake_job("tt/nolog", {"log: clean.out"}, 2);
    const auto notice = set_aside_notice(job, [](const fs::path& entry) { fs::remove(entry / "ngspice.log"); });
    EXPECT_NE(notice.find("has no ngspice.log"), std::string::npos) << notice;
}

TEST_F(RunnerBadEntry, OtherDeckText) {
    const auto job = fake_job("tt/text", {"log: clean.out"}, 2);
    const auto notice = set_aside_notice(job, [](const fs::path& entry) {
        std::ofstream(entry / "deck.sp") << "* another deck\n.end\n";
    });
    EXPECT_NE(notice.find("holds the text of another deck"), std::string::npos) << notice;
}

TEST_F(RunnerBadEntry, LinesAndDigestChangedTogether) {
    const auto job = fake_job("tt/both", {"log: clean.out"}, 2);
    const auto notice = set_aside_notice(job, [](const fs::path& entry) {
        const std::string lines = keld::read_file_bytes(sim_cases + "cache/changed_delay.txt");
        std::ofstream(entry / "lines.txt") << lines;
        std::ofstream(entry / "digest.txt") << keld::lines_digest(lines) << "\n";
    });
    EXPECT_NE(notice.find("lines.txt differs from the KELD lines of ngspice.log"), std::string::npos) << notice;
}

TEST_F(RunnerBadEntry, ValueCheckFails) {
    // The entry is whole, but its value fails the check that a fresh run passes
    auto job = fake_job("tt/values", {"log: clean.out"}, 2);
    bool strict = false;
    job.check_values = [&](const std::vector<std::string>&) {
        if (strict) throw keld::RunError("deck tt/values, point 0 (slew 0.1 ns): settled at 0.05 V");
        strict = false;
    };
    auto run = options();
    std::vector<std::string> notices;
    run.notice = [&](const std::string& text) { notices.push_back(text); };
    keld::run_decks({job}, run);
    const fs::path entry = entry_of(job, run);

    strict = true;
    const auto message = error_of([&] { keld::run_decks({job}, run); });
    ASSERT_EQ(notices.size(), 1u);
    EXPECT_NE(notices[0].find("cache entry " + entry.string()), std::string::npos) << notices[0];
    EXPECT_NE(notices[0].find("settled at 0.05 V"), std::string::npos) << notices[0];
    EXPECT_TRUE(fs::is_directory(fs::path(run.cache_dir) / "aside" / (entry.filename().string() + ".1")));

    // The fresh run fails the same check, and stores nothing
    EXPECT_NE(message.find("deck tt/values, point 0 (slew 0.1 ns): settled at 0.05 V"), std::string::npos)
        << message;
    EXPECT_EQ(calls(), 2u);
    EXPECT_FALSE(fs::exists(entry));
}

TEST_F(Runner, RefusedRunStoresNoEntry) {
    auto job = fake_job("tt/refused", {"log: clean.out"}, 2);
    job.check_values = [](const std::vector<std::string>&) {
        throw keld::RunError("deck tt/refused, point 0 (slew 0.1 ns, load 1 pF): output rise settled at 0.9 V");
    };
    const auto run = options();
    for (int attempt = 0; attempt < 2; ++attempt) {
        const auto message = error_of([&] { keld::run_decks({job}, run); });
        EXPECT_NE(message.find("output rise settled at 0.9 V"), std::string::npos) << message;
        EXPECT_FALSE(fs::exists(entry_of(job, run)));
    }
    EXPECT_EQ(calls(), 2u);
    EXPECT_FALSE(fs::exists(fs::path(run.cache_dir) / "aside"));
}

TEST_F(Runner, AsideNumbersCount) {
    const auto job = fake_job("tt/twice", {"log: clean.out"}, 2);
    auto run = options();
    run.notice = [](const std::string&) {};
    keld::run_decks({job}, run);
    const fs::path entry = entry_of(job, run);
    for (int round = 0; round < 2; ++round) {
        fs::remove(entry / "digest.txt");
        keld::run_decks({job}, run);
    }
    EXPECT_TRUE(fs::is_directory(fs::path(run.cache_dir) / "aside" / (entry.filename().string() + ".1")));
    EXPECT_TRUE(fs::is_directory(fs::path(run.cache_dir) / "aside" / (entry.filename().string() + ".2")));
    EXPECT_EQ(calls(), 3u);
}

TEST_F(Runner, DigestIsStoredWithLines) {
    const auto job = fake_job("tt/digest", {"log: clean.out"}, 2);
    const auto run = options();
    keld::run_decks({job}, run);
    const fs::path entry = entry_of(job, run);
    EXPECT_EQ(keld::read_file_bytes((entry / "digest.txt").string()),
              keld::lines_digest(keld::read_file_bytes((entry / "lines.txt").string())) + "\n");
    EXPECT_EQ(keld::lines_digest("KELD a=1\n"), "sha256 " + keld::sha256_hex("KELD a=1\n"));
}

TEST_F(Runner, IncludedFileBytesChangeKey) {
    const auto include = write("cell.sp", ".subckt cell a y\n.ends\n");
    auto job = fake_job("tt/include", {"log: clean.out"}, 2);
    job.included_files = {include};
    const auto version = keld::ngspice_version_line(fake);

    const auto before = keld::cache_key(job, model_lib, version);
    keld::run_decks({job}, options());

    write("cell.sp", ".subckt cell a z\n.ends\n");
    const auto after = keld::cache_key(job, model_lib, version);
    EXPECT_NE(after, before);
    const auto results = keld::run_decks({job}, options());
    EXPECT_FALSE(results[0].cache_hit);
    EXPECT_EQ(results[0].cache_key, after);
    EXPECT_EQ(calls(), 2u);

    write("cell.sp", ".subckt cell a y\n.ends\n");
    EXPECT_EQ(keld::cache_key(job, model_lib, version), before);
}

TEST_F(Runner, IncludedFilePathChangesKey) {
    const auto first  = write("one.sp", "* same bytes\n");
    const auto second = write("two.sp", "* same bytes\n");
    auto job = fake_job("tt/path", {"log: clean.out"}, 2);
    const auto version = keld::ngspice_version_line(fake);

    job.included_files = {first};
    const auto key_one = keld::cache_key(job, model_lib, version);
    job.included_files = {second};
    EXPECT_NE(keld::cache_key(job, model_lib, version), key_one);
    job.included_files = {first, second};
    const auto key_both = keld::cache_key(job, model_lib, version);
    job.included_files = {second, first};
    EXPECT_NE(keld::cache_key(job, model_lib, version), key_both);
}

TEST_F(Runner, ModelLibraryPathChangesKey) {
    const auto job = fake_job("tt/models", {"log: clean.out"}, 2);
    auto run = options();
    const auto first = keld::run_decks({job}, run);

    run.model_lib = "models/other/sky130.lib.spice";
    const auto second = keld::run_decks({job}, run);
    EXPECT_NE(second[0].cache_key, first[0].cache_key);
    EXPECT_FALSE(second[0].cache_hit);
    EXPECT_EQ(calls(), 2u);
}

TEST_F(Runner, VersionLineAndDeckTextChangeKey) {
    const auto job = fake_job("tt/version", {"log: clean.out"}, 2);
    const auto key = keld::cache_key(job, model_lib, "** ngspice-45 : Circuit level simulation program");
    EXPECT_NE(keld::cache_key(job, model_lib, "** ngspice-44 : Circuit level simulation program"), key);

    auto edited = job;
    edited.text += "\n";
    EXPECT_NE(keld::cache_key(edited, model_lib, "** ngspice-45 : Circuit level simulation program"), key);
}

TEST_F(Runner, MissingIncludedFileFails) {
    auto job = fake_job("tt/absent", {"log: clean.out"}, 2);
    job.included_files = {(folder_ / "no_such_netlist.sp").string()};
    const auto message = error_of([&] { keld::run_decks({job}, options()); });
    EXPECT_EQ(message.rfind("deck tt/absent: included file", 0), 0u) << message;
    EXPECT_NE(message.find("no_such_netlist.sp"), std::string::npos) << message;
    EXPECT_EQ(calls(), 0u);
}

TEST_F(Runner, DeckPlanningNoLineFails) {
    const auto job = fake_job("tt/nothing", {"log: clean.out"}, 0);
    const auto message = error_of([&] { keld::run_decks({job}, options()); });
    EXPECT_NE(message.find("deck tt/nothing: plans no KELD line"), std::string::npos) << message;
    EXPECT_EQ(calls(), 0u);
}

TEST_F(Runner, OneAndFourWorkersAgree) {
    std::vector<keld::DeckJob> jobs;
    std::vector<std::vector<std::string>> expected;
    for (int i = 0; i < 12; ++i) {
        std::vector<std::string> directives;
        std::vector<std::string> lines;
        for (int point = 0; point <= i % 3; ++point) {
            lines.push_back("KELD arc=A-Y edge=rise slew_ns=0.0" + std::to_string(i) +
                            " load_pf=" + std::to_string(point + 1) + " delay_ns=0." +
                            std::to_string(100 + 7 * i + point));
            directives.push_back("echo: " + lines.back());
        }
        jobs.push_back(fake_job("tt/order" + std::to_string(i), directives, lines.size()));
        expected.push_back(lines);
    }

    const auto serial   = keld::run_decks(jobs, options("serial", 1));
    const auto parallel = keld::run_decks(jobs, options("parallel", 4));
    ASSERT_EQ(serial.size(), jobs.size());
    ASSERT_EQ(parallel.size(), jobs.size());
    for (std::size_t i = 0; i < jobs.size(); ++i) {
        EXPECT_EQ(serial[i].name, jobs[i].name);
        EXPECT_EQ(parallel[i].name, jobs[i].name);
        EXPECT_EQ(serial[i].lines, expected[i]);
        EXPECT_EQ(parallel[i].lines, expected[i]);
        EXPECT_EQ(parallel[i].cache_key, serial[i].cache_key);
    }
    EXPECT_EQ(calls(), 2 * jobs.size());
}

TEST_F(Runner, FailureAmongManyStoresNothingOfFailedDeck) {
    std::vector<keld::DeckJob> jobs;
    for (int i = 0; i < 6; ++i)
        jobs.push_back(fake_job("tt/many" + std::to_string(i),
                                {i == 3 ? "log: measure_failed.out" : "log: clean.out",
                                 "echo: KELD delay_ns=0." + std::to_string(i)},
                                3));
    const auto run = options("a", 2);
    const auto message = error_of([&] { keld::run_decks(jobs, run); });
    EXPECT_EQ(message.rfind("deck tt/many3:", 0), 0u) << message;
    EXPECT_FALSE(fs::exists(entry_of(jobs[3], run)));
}

TEST_F(Runner, FirstFailureKillsOtherRuns) {
    // Without the kill, run_decks would wait for the sleeper, which then leaves its mark
    const auto mark = (folder_ / "sleeper_finished").string();
    const std::vector<keld::DeckJob> jobs = {
        fake_job("tt/sleeper", {"sleep: 30", "touch: " + mark, "log: clean.out"}, 2),
        fake_job("tt/bad", {"echo: Error: no such device or model name r9"}, 2),
    };
    const auto run = options("a", 2);
    const auto message = error_of([&] { keld::run_decks(jobs, run); });
    EXPECT_EQ(message.rfind("deck tt/bad", 0), 0u) << message;
    EXPECT_FALSE(fs::exists(mark));
    EXPECT_FALSE(fs::exists(entry_of(jobs[0], run)));
}

TEST_F(Runner, FailureNamesThePointUnderWay) {
    auto error_job = fake_job("tt/point", {"echo: KELD a=1", "echo: KELD a=2",
                                           "echo: Error: TSTEP is invalid, must be greater than zero."}, 4);
    error_job.point_labels = {"slew 0.01 ns, load 0.0005 pF", "slew 0.02 ns, load 0.0005 pF"};
    auto message = error_of([&] { keld::run_decks({error_job}, options("a")); });
    EXPECT_NE(message.find("deck tt/point, point 1 (slew 0.02 ns, load 0.0005 pF): ngspice log line"),
              std::string::npos) << message;
    EXPECT_NE(message.find("TSTEP is invalid"), std::string::npos) << message;

    auto short_job = fake_job("tt/short", {"echo: KELD a=1", "echo: KELD a=2"}, 4);
    short_job.point_labels = error_job.point_labels;
    message = error_of([&] { keld::run_decks({short_job}, options("b")); });
    EXPECT_NE(message.find("deck tt/short, point 1 (slew 0.02 ns, load 0.0005 pF): 2 KELD lines printed, 4 planned"),
              std::string::npos) << message;
}

TEST_F(Runner, ErrorOnStandardErrorFails) {
    const auto job = fake_job("tt/stderr", {"log: clean.out", "stderr: Error: cannot open file"}, 2);
    const auto message = error_of([&] { keld::run_decks({job}, options()); });
    EXPECT_NE(message.find("Error: cannot open file (ngspice.out line 1)"), std::string::npos) << message;
}

TEST_F(Runner, SecondRunInOneFolderIsRefused) {
    const auto run = options();
    fs::create_directories(run.run_dir);
    const std::string lock_path = run.run_dir + "/.lock";
    const int descriptor = ::open(lock_path.c_str(), O_RDWR | O_CREAT, 0644);
    ASSERT_GE(descriptor, 0);
    ASSERT_EQ(::flock(descriptor, LOCK_EX | LOCK_NB), 0);
    const auto message = error_of([&] { keld::run_decks({fake_job("tt/locked", {"log: clean.out"}, 2)}, run); });
    EXPECT_NE(message.find("another keld run is using " + run.run_dir), std::string::npos) << message;
    EXPECT_EQ(calls(), 0u);
    ::close(descriptor);
    EXPECT_NO_THROW(keld::run_decks({fake_job("tt/locked", {"log: clean.out"}, 2)}, run));
}

TEST_F(Runner, HalfStoredEntriesAreCleared) {
    const auto run = options();
    const fs::path leftover = fs::path(run.cache_dir) / ".incoming" / "0123.w0";
    fs::create_directories(leftover);
    keld::run_decks({fake_job("tt/clear", {"log: clean.out"}, 2)}, run);
    EXPECT_FALSE(fs::exists(leftover));
}

TEST_F(Runner, ProgressLineNamesThePass) {
    auto run = options();
    run.progress = true;
    run.label = "pass 1";
    ::testing::internal::CaptureStderr();
    keld::run_decks({fake_job("tt/label", {"log: clean.out"}, 2)}, run);
    EXPECT_EQ(::testing::internal::GetCapturedStderr(),
              "keld run: pass 1: decks 1/1 done, cache hits 0, points 2, ngspice cpu 0 s\n");
}

TEST_F(Runner, ProgressLinesWhenNotTerminal) {
    auto run = options();
    run.progress = true;
    const std::vector<keld::DeckJob> jobs = {fake_job("tt/first", {"log: clean.out"}, 2),
                                             fake_job("tt/second", {"echo: KELD delay_ns=1"}, 1)};

    ::testing::internal::CaptureStderr();
    keld::run_decks(jobs, run);
    keld::run_decks(jobs, run);
    // The stand-in takes no measurable processor time
    EXPECT_EQ(::testing::internal::GetCapturedStderr(),
              "keld run: decks 1/2 done, cache hits 0, points 2, ngspice cpu 0 s\n"
              "keld run: decks 2/2 done, cache hits 0, points 3, ngspice cpu 0 s\n"
              "keld run: decks 1/2 done, cache hits 1, points 2, ngspice cpu 0 s\n"
              "keld run: decks 2/2 done, cache hits 2, points 3, ngspice cpu 0 s\n");
}

TEST_F(Runner, ThreadCountOverridden) {
    // The stand-in prints an Error line unless OMP_NUM_THREADS is 1
    const char* old = std::getenv("OMP_NUM_THREADS");
    const std::string saved = old ? old : "";
    setenv("OMP_NUM_THREADS", "4", 1);
    const auto job = fake_job("tt/threads", {"log: clean.out"}, 2);
    EXPECT_NO_THROW(keld::run_decks({job}, options()));
    if (old) setenv("OMP_NUM_THREADS", saved.c_str(), 1);
    else unsetenv("OMP_NUM_THREADS");
}

TEST_F(Runner, VersionLine) {
    EXPECT_EQ(keld::ngspice_version_line(fake), "** ngspice-45 : runner test stand-in");

    auto message = error_of([] { keld::ngspice_version_line("no_such_ngspice_program"); });
    EXPECT_NE(message.find("no_such_ngspice_program is not on PATH"), std::string::npos) << message;

    message = error_of([] { keld::ngspice_version_line("true"); });
    EXPECT_NE(message.find("printed no line with 'ngspice-'"), std::string::npos) << message;
}

TEST_F(Runner, MissingNgspiceFails) {
    auto run = options();
    run.ngspice = "no_such_ngspice_program";
    const auto message = error_of([&] {
        keld::run_decks({fake_job("tt/program", {"log: clean.out"}, 2)}, run);
    });
    EXPECT_NE(message.find("no_such_ngspice_program"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Runs with the real ngspice
// ---------------------------------------------------------------------------

namespace {

// 1 kOhm and 1 pF driven by a 0.1 ns ramp, 20% to 80%
keld::DeckJob rc_job(const std::string& name, const std::string& trigger_volts) {
    keld::DeckJob job;
    job.name = name;
    job.text =
        "* runner test, rc delay\n"
        "V1 in 0 PWL(0 0 1n 0 1.16667n 1.8)\n"
        "R1 in out 1k\n"
        "C1 out 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 5p 6n\n"
        "meas tran tdelay trig v(in) val=" + trigger_volts + " rise=1 targ v(out) val=0.9 rise=1\n"
        "meas tran tslew trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1\n"
        "let delay_ns = tdelay*1e9\n"
        "let transition_ns = tslew*1e9\n"
        "echo \"KELD arc=A-Y edge=rise delay_ns=$&delay_ns transition_ns=$&transition_ns\"\n"
        ".endc\n"
        ".end\n";
    job.planned_lines = 1;
    return job;
}

}  // namespace

TEST_F(Runner, RealNgspiceRcDeck) {
    auto run = options();
    run.ngspice = "ngspice";
    const auto job = rc_job("tt/rc", "0.9");

    const auto results = keld::run_decks({job}, run);
    const auto lines = keld::parse_measure_lines(results[0].lines, results[0].name);
    ASSERT_EQ(lines.size(), 1u);

    // RC ln 2 and RC ln 4, the ramp adds little
    EXPECT_NEAR(lines[0].number("delay_ns"), 1.0 * std::log(2.0), 0.01);
    EXPECT_NEAR(lines[0].number("transition_ns"), 1.0 * std::log(4.0), 0.01);
    EXPECT_FALSE(results[0].cache_hit);
    EXPECT_GT(results[0].cpu_seconds, 0.0);

    const auto again = keld::run_decks({job}, run);
    EXPECT_TRUE(again[0].cache_hit);
    EXPECT_EQ(again[0].cpu_seconds, 0.0);
}

TEST_F(Runner, RealNgspiceTriggerNeverReached) {
    auto run = options();
    run.ngspice = "ngspice";
    const auto job = rc_job("tt/rc_never", "2.5");

    const auto message = error_of([&] { keld::run_decks({job}, run); });
    EXPECT_EQ(message.rfind("deck tt/rc_never: ngspice log line", 0), 0u) << message;
    EXPECT_NE(message.find("measure  tdelay"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(entry_of(job, run)));
}

// ngspice buffers what it prints, so an error taken from its output can
// stand before result lines printed earlier; its own log keeps the order
TEST_F(Runner, RealNgspiceErrorPlacedAtPoint) {
    auto run = options();
    run.ngspice = "ngspice";
    keld::DeckJob job;
    job.name = "tt/order";
    job.text = "* runner test deck tt/order\n"
               "V1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
               ".control\n"
               "let k = 0\n"
               "while k < 3\n"
               "  if k > 1\n    tran 0 2n\n  else\n    tran 1p 2n\n  end\n"
               "  echo \"KELD point=$&k\"\n"
               "  let k = k + 1\n"
               "end\n"
               ".endc\n.end\n";
    job.planned_lines   = 3;
    job.lines_per_point = 1;
    job.point_labels    = {"first", "second", "third"};
    const auto message = error_of([&] { keld::run_decks({job}, run); });
    EXPECT_EQ(message.rfind("deck tt/order, point 2 (third): ", 0), 0u) << message;
    EXPECT_NE(message.find("TSTEP is invalid"), std::string::npos) << message;
}

// A start-up file in HOME must not reach a run: the run folder's own
// .spiceinit shadows it.
TEST_F(Runner, RealNgspiceIgnoresHomeSpiceinit) {
    auto run = options();
    run.ngspice = "ngspice";
    const std::string home = keld::scratch_folder("runner_home");
    fs::create_directories(home);
    {
        std::ofstream init(home + "/.spiceinit");
        init << "echo KELD arc=X-Y edge=rise delay_ns=1 transition_ns=1\n";
    }
    const char* old_home = std::getenv("HOME");
    const std::string saved = old_home ? old_home : "";
    setenv("HOME", home.c_str(), 1);
    const auto job = rc_job("tt/rc_home", "0.9");
    std::string message;
    try {
        keld::run_decks({job}, run);
    } catch (const std::exception& error) {
        message = error.what();
    }
    if (old_home) setenv("HOME", saved.c_str(), 1);
    else unsetenv("HOME");
    EXPECT_EQ(message, "");
}
