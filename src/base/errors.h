// ---------------------------------------------------------------------------
// errors.h  Error types of every stage
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>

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

}  // namespace keld
