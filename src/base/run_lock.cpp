// ---------------------------------------------------------------------------
// run_lock.cpp  One keld run at a time in a build folder
// ---------------------------------------------------------------------------
#include "base/run_lock.h"

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <map>
#include <mutex>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include "base/errors.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

struct Held {
    int descriptor = -1;
    int holders    = 0;
};

std::mutex held_mutex;
std::map<std::string, Held> held;

}  // namespace

RunLock::RunLock(const std::string& run_dir) {
    std::error_code error;
    fs::create_directories(run_dir, error);
    if (error) throw RunError("cannot create folder " + run_dir + ": " + error.message());
    key_ = fs::weakly_canonical(run_dir, error).string();
    if (error) key_ = fs::absolute(run_dir).string();

    std::lock_guard<std::mutex> lock(held_mutex);
    Held& entry = held[key_];
    if (entry.holders++ > 0) return;

    const std::string path = run_dir + "/.lock";
    entry.descriptor = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (entry.descriptor < 0) {
        const int error_number = errno;
        held.erase(key_);
        throw RunError("cannot open " + path + ": " + std::strerror(error_number));
    }
    if (::flock(entry.descriptor, LOCK_EX | LOCK_NB) != 0) {
        const int error_number = errno;
        ::close(entry.descriptor);
        held.erase(key_);
        if (error_number == EWOULDBLOCK)
            throw RunError("another keld run is using " + run_dir + " (" + path +
                           " is locked); wait for it to end or give this run its own build folder");
        throw RunError("cannot lock " + path + ": " + std::strerror(error_number));
    }
}

RunLock::~RunLock() {
    std::lock_guard<std::mutex> lock(held_mutex);
    auto entry = held.find(key_);
    if (entry == held.end() || --entry->second.holders > 0) return;
    ::close(entry->second.descriptor);
    held.erase(entry);
}

}  // namespace keld
