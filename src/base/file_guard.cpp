// ---------------------------------------------------------------------------
// file_guard.cpp  Files a run replaces, put back on failure
// ---------------------------------------------------------------------------
#include "base/file_guard.h"

#include <filesystem>

#include "base/command.h"
#include "base/files.h"
#include "base/stop.h"

namespace fs = std::filesystem;

namespace keld {

void FileGuard::keep(const std::string& path) {
    throw_if_stopped();
    if (kept_.count(path)) return;
    std::error_code error;
    if (fs::is_regular_file(path, error)) kept_[path] = read_file_bytes(path);
    else kept_[path] = std::nullopt;
}

void FileGuard::restore() noexcept {
    for (const auto& [path, bytes] : kept_) {
        try {
            if (bytes) replace_file(path, *bytes);
            else fs::remove(path);
        } catch (const std::exception& error) {
            try {
                add_error_note("cannot put back " + path + ": " + error.what());
            } catch (...) {
            }
        }
    }
}

}  // namespace keld
