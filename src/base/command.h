// ---------------------------------------------------------------------------
// command.h  Subcommands offered by the stages
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

namespace keld {

// A subcommand and what it runs. The run returns the exit status; its
// options live in state that the run holds.
struct Command {
    CLI::App* app = nullptr;
    std::function<int()> run;
};

// Runs the command that the parsed line chose. An exception is printed after
// "keld: " and gives status 1, or 128 plus the signal's number for a
// StopError. The notes added while the exception was under way (files that
// could not be put back) follow its line, so the first line names the fault.
int dispatch(const std::vector<Command>& commands, std::ostream& errors);

// A line printed after the error that ends the command
void add_error_note(const std::string& note);

}  // namespace keld
