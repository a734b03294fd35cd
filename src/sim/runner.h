// ---------------------------------------------------------------------------
// runner.h  ngspice worker pool with a content-addressed cache
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

#include "base/build_paths.h"
#include "base/errors.h"
#include "sim/measure.h"

namespace keld {

// ---------------------------------------------------------------------------
// Jobs, results and options
// ---------------------------------------------------------------------------

// ngspice runs the deck in its own run folder, so every path in the deck text
// must be absolute.
struct DeckJob {
    std::string name;                          // e.g. tt_025C_1v80/sky130_fd_sc_hd__clkinv_8.A
    std::string text;                          // full deck text
    std::vector<std::string> included_files;   // files the deck includes, except the kit's model library
    std::size_t planned_lines = 0;             // KELD lines the deck must print

    // Checks of the values, applied alike to a fresh run before it is stored
    // and to a cache entry before it is used. Throws RunError naming the
    // point and the value.
    std::function<void(const std::vector<std::string>& lines)> check_values;

    // One label per planned point, so that a failure names the point under way
    std::vector<std::string> point_labels;
    std::size_t lines_per_point = 2;
};

struct DeckResult {
    std::string name;
    std::vector<std::string> lines;            // KELD lines in printed order
    bool cache_hit = false;
    std::string cache_key;
    double cpu_seconds = 0.0;                  // ngspice's processor time, 0 for a hit
};

struct RunnerOptions {
    std::string ngspice   = "ngspice";         // program name (searched on PATH) or path
    std::string cache_dir = BuildPaths().cache();
    std::string run_dir   = BuildPaths().run();
    std::string model_lib;                     // kit model library, part of the key as a path only
    unsigned jobs = 0;                         // 0: one worker per core
    bool progress = true;                      // progress line on stderr
    std::string label;                         // names the pass in the progress line, e.g. "pass 0"

    // Receives the notice of a cache entry set aside; empty: stderr
    std::function<void(const std::string&)> notice;
};

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

// Results in job order. On the first failure no further deck is started, the
// ngspice runs of the other workers are killed, and RunError is thrown naming
// the deck and, where known, the point. Nothing from a failed deck is returned
// or cached. Also throws RunError for a deck that plans no KELD line, an
// included file that cannot be read, or an ngspice that cannot be started.
//
// A cache entry is used only when it is whole, its deck text equals the job's,
// digest.txt matches lines.txt, its log passes the log checks with the same
// KELD lines and the job's value checks pass. Any other entry is moved to
// CACHE/aside/KEY.N, named in a notice, and the deck runs again.
std::vector<DeckResult> run_decks(const std::vector<DeckJob>& jobs, const RunnerOptions& options);

// Options of a run in a build folder: its cache and run folders, the kit's
// model library and the label of the progress line; every core
RunnerOptions build_runner(const BuildPaths& build, const std::string& model_lib, const std::string& label);

// Workers of a pool given -j jobs: jobs, or one per core for 0
unsigned worker_count(unsigned jobs);

// "sha256 HEX" of the KELD lines as stored in lines.txt
std::string lines_digest(const std::string& lines_text);

// The line of `ngspice -v` (or `--version`) holding "ngspice-", trimmed.
// Throws RunError when the program cannot be found or run or prints no such line.
std::string ngspice_version_line(const std::string& ngspice);

// SHA-256 of the deck text, each included file's path and the SHA-256 of its
// bytes in order, the model library path and the ngspice version line. Throws RunError naming the
// deck when an included file cannot be read.
std::string cache_key(const DeckJob& job, const std::string& model_lib,
                      const std::string& version_line);

}  // namespace keld
