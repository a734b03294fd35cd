// ---------------------------------------------------------------------------
// command.h  Subcommands offered by the stages
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <ostream>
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
// "keld: " and gives status 1.
int dispatch(const std::vector<Command>& commands, std::ostream& errors);

}  // namespace keld
