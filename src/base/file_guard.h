// ---------------------------------------------------------------------------
// file_guard.h  Files a run replaces, put back on failure
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>

namespace keld {

// A run keeps each file before it first replaces it, and puts every kept
// file back as it was when the run fails, so that a failed run leaves
// neither new netlists beside an old Liberty nor a part of a library set.
class FileGuard {
public:
    FileGuard() = default;
    FileGuard(const FileGuard&) = delete;
    FileGuard& operator=(const FileGuard&) = delete;

    // Keeps the file's bytes, or that it was absent; a second call keeps
    // nothing new. Throws StopError once a stop signal has arrived, so that
    // no file is replaced after it.
    void keep(const std::string& path);

    // Called while an exception is under way, so it throws nothing. Each file
    // that cannot be put back is added as an error note, printed after the
    // error that ended the run.
    void restore() noexcept;

private:
    std::map<std::string, std::optional<std::string>> kept_;
};

// Runs body with a guard of its own; when body throws (a failure or a stop
// signal), every file that it kept is put back before the error goes on
template <typename Body>
auto run_guarded(Body body) {
    FileGuard guard;
    try {
        return body(guard);
    } catch (...) {
        guard.restore();
        throw;
    }
}

}  // namespace keld
