// ---------------------------------------------------------------------------
// errors.h  Error types of every stage
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace keld {

// A bad input: a file, line, entry or value that KELD cannot use. The
// message names it.
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A deck that could not be run or whose results are not usable. The message
// names the deck and the cause.
struct RunError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A run stopped by a signal (SIGINT, SIGTERM or SIGHUP). Its command returns
// 128 plus the signal's number, and keld then ends by the signal itself.
struct StopError : std::runtime_error {
    StopError(int signal_number, const std::string& message)
        : std::runtime_error(message), signal(signal_number) {}
    int signal;
};

}  // namespace keld
