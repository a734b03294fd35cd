// ---------------------------------------------------------------------------
// process.h  Child processes started without a shell
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <sys/types.h>

#include "base/errors.h"

namespace keld {

// ---------------------------------------------------------------------------
// Start and wait
// ---------------------------------------------------------------------------

struct ChildStart {
    std::string program;                       // absolute path
    std::vector<std::string> arguments;        // after the program name
    std::string folder;                        // working folder, empty: inherited
    int output = -1;                           // takes standard output and error
    std::vector<std::string> environment;      // NAME=VALUE entries, the whole environment
};

// Absolute path of a program given with a slash or found on PATH. Throws
// RunError naming it after `label` (e.g. "ngspice program") when the name is
// empty, not on PATH or not an executable file.
std::string find_program(const std::string& name, const std::string& label = "program");

// This process's environment as NAME=VALUE entries
std::vector<std::string> process_environment();

// Starts the child with standard input from /dev/null and returns its id.
// Throws RunError naming the folder or the program when the child cannot
// enter the folder, redirect its output or start the program.
pid_t start_child(const ChildStart& child);

// Wait status as wait4 gives it, and the child's processor time in seconds
// through cpu_seconds
int wait_child(pid_t pid, double* cpu_seconds = nullptr);

// ---------------------------------------------------------------------------
// Whole runs
// ---------------------------------------------------------------------------

struct ProgramOptions {
    std::string folder;                                   // empty: this process's own
    std::vector<std::string> environment = process_environment();
};

struct ProgramResult {
    int exit_status = 0;                       // status of a program that exited
    int signal = 0;                            // signal that ended it, 0 if it exited
    std::string output;                        // standard output and error as written

    bool succeeded() const { return signal == 0 && exit_status == 0; }
};

// Runs the program (a name on PATH or a path) with the arguments and waits
// for it. A program that exits non-zero or is ended by a signal is a result,
// not an error. Throws RunError when it cannot be found or started.
ProgramResult run_program(const std::string& program, const std::vector<std::string>& arguments,
                          const ProgramOptions& options = {});

}  // namespace keld
