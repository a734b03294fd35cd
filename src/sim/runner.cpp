// ---------------------------------------------------------------------------
// runner.cpp  ngspice worker pool with a content-addressed cache
// ---------------------------------------------------------------------------
#include "sim/runner.h"

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <map>
#include <mutex>
#include <optional>
#include <thread>

#include <fcntl.h>
#include <signal.h>
#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include "base/errors.h"
#include "base/files.h"
#include "base/hash.h"
#include "base/process.h"
#include "base/run_lock.h"
#include "base/stop.h"
#include "base/text.h"

namespace keld {

namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// ngspice program
// ---------------------------------------------------------------------------

std::string resolve_program(const std::string& name) { return find_program(name, "ngspice program"); }

std::vector<std::string> environment_for_ngspice() {
    std::vector<std::string> environment;
    for (const auto& entry : process_environment())
        if (!starts_with(entry, "OMP_NUM_THREADS=")) environment.push_back(entry);
    environment.push_back("OMP_NUM_THREADS=1");
    return environment;
}

// ---------------------------------------------------------------------------
// Cache key
// ---------------------------------------------------------------------------

// Every run folder gets this start-up file. ngspice reads a .spiceinit from
// its working folder in place of the one in HOME, so no user setting reaches
// a run, and the text is part of every cache key.
const char* const run_folder_spiceinit = "* KELD run folder: no start-up settings\n";

template <typename Digest>
std::string key_of(const DeckJob& job, const std::string& model_lib,
                   const std::string& version_line, Digest digest_of) {
    std::string material = "keld deck cache 2\n";
    auto add = [&](const char* label, const std::string& value) {
        material += std::string(label) + " " + std::to_string(value.size()) + "\n" + value + "\n";
    };

    add("deck", job.text);
    for (const auto& path : job.included_files) {
        add("file", path);
        add("sha256", digest_of(path));
    }
    add("model_lib", model_lib);
    add("ngspice", version_line);
    add("spiceinit", run_folder_spiceinit);
    return sha256_hex(material);
}

std::string file_digest(const DeckJob& job, const std::string& path) {
    try {
        return sha256_file(path);
    } catch (const std::exception& error) {
        throw RunError("deck " + job.name + ": included file " + error.what());
    }
}

// ---------------------------------------------------------------------------
// Cache entries
// ---------------------------------------------------------------------------

const char* const entry_files[] = {"deck.sp", "ngspice.log", "lines.txt", "digest.txt"};

// Where a failure happened, from the KELD lines printed before it
std::string point_text(const DeckJob& job, std::size_t lines_before) {
    if (job.point_labels.empty() || job.lines_per_point == 0) return "";
    const std::size_t point = lines_before / job.lines_per_point;
    if (point >= job.point_labels.size()) return "";
    return ", point " + std::to_string(point) + " (" + job.point_labels[point] + ")";
}

// Every check of a fresh run, on the stored files. Returns the first fault,
// empty when the entry can be used, and the entry's lines through `lines`.
std::string entry_fault(const fs::path& entry, const DeckJob& job, std::vector<std::string>& lines) {
    try {
        for (const char* file : entry_files) {
            std::error_code error;
            if (!fs::is_regular_file(entry / file, error)) return std::string("has no ") + file;
        }
        if (read_file_bytes((entry / "deck.sp").string()) != job.text) return "holds the text of another deck";

        const std::string lines_text = read_file_bytes((entry / "lines.txt").string());
        if (trim(read_file_bytes((entry / "digest.txt").string())) != lines_digest(lines_text))
            return "lines.txt does not match digest.txt";
        lines = split_lines(lines_text);

        const auto logged = check_log(read_file_bytes((entry / "ngspice.log").string()), job.planned_lines, job.name);
        if (logged != lines) return "lines.txt differs from the KELD lines of ngspice.log";
        if (job.check_values) job.check_values(lines);
        return "";
    } catch (const std::exception& error) {
        return error.what();
    }
}

// Renames a bad entry to CACHE/aside/KEY.N and returns the new path
fs::path set_aside(const fs::path& entry) {
    const fs::path folder = entry.parent_path() / "aside";
    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw RunError("cannot create folder " + folder.string() + ": " + error.message());
    for (int number = 1;; ++number) {
        const fs::path target = folder / (entry.filename().string() + "." + std::to_string(number));
        if (fs::exists(target, error)) continue;
        fs::rename(entry, target, error);
        if (error)
            throw RunError("cannot move cache entry " + entry.string() + " to " + target.string() + ": " +
                           error.message());
        return target;
    }
}

// Writes the entry in a folder of its own and renames it into place whole
void store_entry(const fs::path& entry, unsigned worker, const std::string& deck_text, const std::string& log_text,
                 const std::vector<std::string>& lines) {
    const fs::path incoming = entry.parent_path() / ".incoming" /
                              (entry.filename().string() + ".w" + std::to_string(worker));
    std::error_code error;
    fs::remove_all(incoming, error);
    const std::string lines_text = joined_lines(lines);
    replace_file((incoming / "deck.sp").string(), deck_text);
    replace_file((incoming / "ngspice.log").string(), log_text);
    replace_file((incoming / "lines.txt").string(), lines_text);
    replace_file((incoming / "digest.txt").string(), lines_digest(lines_text) + "\n");
    fs::rename(incoming, entry, error);
    if (!error) return;

    // An entry that appeared meanwhile is checked like any other at its next use
    std::error_code ignored;
    if (fs::exists(entry / "digest.txt", ignored)) {
        fs::remove_all(incoming, ignored);
        return;
    }
    throw RunError("cannot store cache entry " + entry.string() + ": " + error.message());
}

// ---------------------------------------------------------------------------
// Pool
// ---------------------------------------------------------------------------

class Pool {
public:
    Pool(const std::vector<DeckJob>& jobs, const RunnerOptions& options,
         std::vector<std::string> keys, std::string program)
        : jobs_(jobs), options_(options), keys_(std::move(keys)), program_(std::move(program)),
          environment_(environment_for_ngspice()), results_(jobs.size()),
          terminal_(isatty(STDERR_FILENO) != 0) {}

    std::vector<DeckResult> run(unsigned workers) {
        running_.assign(workers, -1);
        std::vector<std::thread> threads;
        for (unsigned k = 0; k < workers; ++k) threads.emplace_back([this, k] { work(k); });
        for (auto& thread : threads) thread.join();

        if (options_.progress && terminal_ && finished_ > 0) std::cerr << "\n" << std::flush;
        throw_if_stopped();
        if (failed_) throw RunError(failure_);

        std::vector<DeckResult> results;
        for (auto& result : results_) results.push_back(std::move(*result));
        return results;
    }

private:
    void work(unsigned worker) {
        for (;;) {
            std::size_t index = 0;
            {
                std::lock_guard<std::mutex> lock(mutex_);
                if (failed_ || next_ == jobs_.size() || stop_signal() != 0) return;
                index = next_++;
            }

            std::optional<DeckResult> result;
            try {
                result = run_one(jobs_[index], keys_[index], worker);
            } catch (const std::exception& error) {
                fail(worker, error.what());
                return;
            }

            std::lock_guard<std::mutex> lock(mutex_);
            ++finished_;
            if (result->cache_hit) ++hits_;
            cpu_seconds_ += result->cpu_seconds;
            points_ += jobs_[index].planned_lines;
            results_[index] = std::move(result);
            report();
        }
    }

    // The first failure is kept and every other running ngspice is killed
    void fail(unsigned worker, const std::string& message) {
        std::lock_guard<std::mutex> lock(mutex_);
        if (failed_) return;
        failed_  = true;
        failure_ = message;
        for (unsigned other = 0; other < running_.size(); ++other)
            if (other != worker && running_[other] > 0) ::kill(running_[other], SIGKILL);
    }

    // The child stays a zombie until its pid is cleared under the lock, so a
    // kill from fail() never reaches a reused pid
    int run_child(pid_t pid, unsigned worker, double& cpu_seconds) {
        {
            std::lock_guard<std::mutex> lock(mutex_);
            running_[worker] = pid;
            if (failed_) ::kill(pid, SIGKILL);
        }
        siginfo_t info{};
        while (waitid(P_PID, static_cast<id_t>(pid), &info, WEXITED | WNOWAIT) != 0 && errno == EINTR) {}
        {
            std::lock_guard<std::mutex> lock(mutex_);
            running_[worker] = -1;
        }
        return wait_child(pid, &cpu_seconds);
    }

    // Under the lock and in one write, so that no progress line splits it
    void tell(const std::string& text) {
        std::lock_guard<std::mutex> lock(mutex_);
        if (options_.notice) options_.notice(text);
        else std::cerr << (text + "\n") << std::flush;
    }

    DeckResult run_one(const DeckJob& job, const std::string& key, unsigned worker) {
        try {
            const fs::path entry = fs::path(options_.cache_dir) / key;

            // Cache hit, or a bad entry set aside
            std::error_code error;
            if (fs::exists(entry, error)) {
                std::vector<std::string> lines;
                const std::string fault = entry_fault(entry, job, lines);
                if (fault.empty()) return {job.name, std::move(lines), true, key};
                const fs::path aside = set_aside(entry);
                const std::string own = "deck " + job.name;
                const std::string cause = starts_with(fault, own) ? fault.substr(own.size() + 2) : fault;
                tell("keld run: cache entry " + entry.string() + " of deck " + job.name + " set aside (" + cause +
                     "); moved to " + aside.string() + ", and the deck runs again");
            }

            // Fresh run folder
            const fs::path folder = fs::path(options_.run_dir) / ("w" + std::to_string(worker));
            fs::remove_all(folder);
            fs::create_directories(folder);
            replace_file((folder / "deck.sp").string(), job.text);
            replace_file((folder / ".spiceinit").string(), run_folder_spiceinit);

            // ngspice writes its log itself with -o, in the order it ran. Its
            // standard output is buffered, so a log taken from a pipe or file
            // can show an error before KELD lines printed earlier.
            const fs::path log_path    = folder / "ngspice.log";
            const fs::path output_path = folder / "ngspice.out";
            const int output = open(output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
            if (output < 0)
                throw RunError("deck " + job.name + ": cannot open " + output_path.string() + ": " +
                               std::strerror(errno));
            pid_t pid = -1;
            try {
                std::lock_guard<std::mutex> lock(mutex_);
                if (failed_) throw RunError("deck " + job.name + ": not started after another deck failed");
            } catch (const RunError&) {
                close(output);
                throw;
            }
            try {
                pid = start_child({program_, {"-b", "-o", "ngspice.log", "deck.sp"}, folder.string(), output,
                                   environment_});
            } catch (const RunError& error) {
                close(output);
                throw RunError("deck " + job.name + ": " + error.what());
            }
            close(output);
            double cpu_seconds = 0;
            const int status = run_child(pid, worker, cpu_seconds);

            // Exit status, then log, then values
            std::error_code missing;
            const std::string log_text =
                fs::exists(log_path, missing) ? read_file_bytes(log_path.string()) : std::string();
            const std::string where = " (log " + log_path.string() + ")";
            auto errors = error_lines_of(log_text);
            for (const auto& line : error_lines_of(read_file_bytes(output_path.string())))
                errors.push_back({0, line.text + " (ngspice.out line " + std::to_string(line.number) + ")"});
            const std::string deck_point =
                "deck " + job.name +
                point_text(job, errors.empty() || errors.front().number == 0
                                    ? keld_lines_of(log_text).size()
                                    : keld_lines_before(log_text, errors.front().number));
            if (WIFSIGNALED(status)) {
                take_child_signal(WTERMSIG(status));
                throw_if_stopped();
            }
            if (WIFSIGNALED(status))
                throw RunError(deck_point + ": ngspice ended by signal " + std::to_string(WTERMSIG(status)) +
                               first_error(errors) + where);
            if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
                throw RunError(deck_point + ": ngspice exited with status " + std::to_string(WEXITSTATUS(status)) +
                               first_error(errors) + where);
            if (!errors.empty()) {
                std::string message = deck_point + ": ngspice log" +
                                      (errors.front().number > 0 ? " line " + std::to_string(errors.front().number)
                                                                 : std::string()) +
                                      ": " + errors.front().text;
                if (errors.size() > 1) message += ", " + std::to_string(errors.size() - 1) + " more error lines";
                throw RunError(message + where);
            }
            std::vector<std::string> lines;
            try {
                lines = check_log(log_text, job.planned_lines, job.name);
                if (job.check_values) job.check_values(lines);
            } catch (const RunError& error) {
                // A count or form fault gets the point reached; value checks name their own
                std::string text = error.what();
                const std::string plain = "deck " + job.name + ":";
                if (starts_with(text, plain)) text = deck_point + text.substr(plain.size() - 1);
                throw RunError(text + where);
            }

            store_entry(entry, worker, job.text, log_text, lines);
            return {job.name, std::move(lines), false, key, cpu_seconds};
        } catch (const RunError&) {
            throw;
        } catch (const std::exception& error) {
            throw RunError("deck " + job.name + ": " + error.what());
        }
    }

    static std::string first_error(const std::vector<LogLine>& errors) {
        if (errors.empty()) return "";
        if (errors.front().number == 0) return ", " + errors.front().text;
        return ", log line " + std::to_string(errors.front().number) + ": " + errors.front().text;
    }

    // Called with the lock held
    void report() {
        if (!options_.progress) return;
        const std::string line = "keld run: " + (options_.label.empty() ? std::string() : options_.label + ": ") +
                                 "decks " + std::to_string(finished_) + "/" + std::to_string(jobs_.size()) +
                                 " done, cache hits " + std::to_string(hits_) + ", points " +
                                 std::to_string(points_) + ", ngspice cpu " +
                                 std::to_string(static_cast<long long>(cpu_seconds_ + 0.5)) + " s";
        if (terminal_) std::cerr << ("\r" + line) << std::flush;
        else std::cerr << (line + "\n") << std::flush;
    }

    const std::vector<DeckJob>& jobs_;
    const RunnerOptions& options_;
    const std::vector<std::string> keys_;
    const std::string program_;
    const std::vector<std::string> environment_;

    std::mutex mutex_;
    std::vector<std::optional<DeckResult>> results_;
    std::vector<pid_t> running_;
    std::size_t next_     = 0;
    std::size_t finished_ = 0;
    std::size_t hits_     = 0;
    std::size_t points_   = 0;
    double cpu_seconds_   = 0;
    bool failed_          = false;
    std::string failure_;
    const bool terminal_;
};

}  // namespace

// ---------------------------------------------------------------------------
// Public entry points
// ---------------------------------------------------------------------------

std::string ngspice_version_line(const std::string& ngspice) {
    const std::string program = resolve_program(ngspice);

    for (const char* option : {"-v", "--version"}) {
        const ProgramResult result = run_program(program, {option}, {"", environment_for_ngspice()});
        if (!result.succeeded()) continue;
        for (const auto& line : split_lines(result.output)) {
            if (line.find("ngspice-") != std::string::npos) return trim(line);
        }
    }
    throw RunError("ngspice program " + ngspice +
                   " printed no line with 'ngspice-' for -v or --version");
}

std::string lines_digest(const std::string& lines_text) { return "sha256 " + sha256_hex(lines_text); }

std::string cache_key(const DeckJob& job, const std::string& model_lib,
                      const std::string& version_line) {
    return key_of(job, model_lib, version_line,
                  [&](const std::string& path) { return file_digest(job, path); });
}

RunnerOptions build_runner(const BuildPaths& build, const std::string& model_lib, const std::string& label) {
    RunnerOptions runner;
    runner.cache_dir = build.cache();
    runner.run_dir   = build.run();
    runner.model_lib = model_lib;
    runner.label     = label;
    return runner;
}

unsigned worker_count(unsigned jobs) {
    if (jobs != 0) return jobs;

    // The cores this process may run on (taskset, a container's cpuset), not the machine's
    cpu_set_t allowed;
    CPU_ZERO(&allowed);
    if (sched_getaffinity(0, sizeof allowed, &allowed) == 0) return std::max(1, CPU_COUNT(&allowed));
    return std::max(1u, std::thread::hardware_concurrency());
}

std::vector<DeckResult> run_decks(const std::vector<DeckJob>& jobs, const RunnerOptions& options) {
    if (jobs.empty()) return {};
    for (const auto& job : jobs)
        if (job.planned_lines == 0) throw RunError("deck " + job.name + ": plans no KELD line");

    const std::string program = resolve_program(options.ngspice);
    const std::string version = ngspice_version_line(program);

    // Keys, each included file read once
    std::map<std::string, std::string> digests;
    std::vector<std::string> keys;
    for (const auto& job : jobs) {
        keys.push_back(key_of(job, options.model_lib, version, [&](const std::string& path) {
            auto found = digests.find(path);
            if (found == digests.end()) found = digests.emplace(path, file_digest(job, path)).first;
            return found->second;
        }));
    }

    const unsigned workers = static_cast<unsigned>(std::min<std::size_t>(worker_count(options.jobs), jobs.size()));

    throw_if_stopped();
    const RunLock lock(options.run_dir);
    std::error_code error;
    fs::create_directories(options.cache_dir, error);
    if (error) throw RunError("cannot create folder " + options.cache_dir + ": " + error.message());

    // Entries left half stored by a run that was stopped
    fs::remove_all(fs::path(options.cache_dir) / ".incoming", error);
    if (error) throw RunError("cannot clear " + options.cache_dir + "/.incoming: " + error.message());
    return Pool(jobs, options, std::move(keys), program).run(workers);
}

}  // namespace keld
