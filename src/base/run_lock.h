// ---------------------------------------------------------------------------
// run_lock.h  One keld run at a time in a build folder
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace keld {

// Holds BUILD/run/.lock while it lives. A second keld process is refused
// with a message, a second holder in this process shares the lock, and the
// lock ends with the last holder or with the process. A run takes it before
// it writes anything, so that a refused run has changed nothing.
class RunLock {
public:
    // Makes the run folder when it is missing. Throws RunError naming the
    // folder or the lock file when either cannot be made or locked, and when
    // another process holds the lock.
    explicit RunLock(const std::string& run_dir);
    ~RunLock();
    RunLock(const RunLock&) = delete;
    RunLock& operator=(const RunLock&) = delete;

private:
    std::string key_;
};

}  // namespace keld
