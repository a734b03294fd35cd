// ---------------------------------------------------------------------------
// files.cpp  Reading and replacing whole files
// ---------------------------------------------------------------------------
#include "base/files.h"

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include "base/errors.h"

namespace keld {

namespace fs = std::filesystem;

namespace {

// Temporary file removed unless renamed
class TemporaryFile {
public:
    explicit TemporaryFile(std::string name) : name_(std::move(name)) {}
    ~TemporaryFile() {
        if (!name_.empty()) ::unlink(name_.c_str());
    }
    TemporaryFile(const TemporaryFile&) = delete;
    TemporaryFile& operator=(const TemporaryFile&) = delete;

    const std::string& name() const { return name_; }
    void release() { name_.clear(); }

private:
    std::string name_;
};

[[noreturn]] void fail_write(const std::string& path, const std::string& step, int error_number) {
    throw InputError(path + ": cannot be written (" + step + ": " + std::strerror(error_number) + ")");
}

}  // namespace

std::string read_file_bytes(const std::string& path) {
    std::error_code error;
    if (fs::is_directory(path, error)) throw InputError(path + ": cannot be read (a folder)");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path + ": cannot be read");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad()) throw InputError(path + ": cannot be read to its end");
    return buffer.str();
}

void replace_file(const std::string& path, const std::string& bytes) {
    const fs::path target(path);
    if (target.filename().empty()) throw InputError(path + ": cannot be written (no file name)");

    // Folder
    const fs::path folder = target.has_parent_path() ? target.parent_path() : fs::path(".");
    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw InputError(path + ": cannot be written (folder " + folder.string() + ": " + error.message() + ")");

    // Temporary file beside the target
    std::string pattern = (folder / ("." + target.filename().string() + ".XXXXXX")).string();
    const int descriptor = ::mkstemp(pattern.data());
    if (descriptor < 0) {
        const int error_number = errno;
        fail_write(path, "temporary file in " + folder.string(), error_number);
    }
    TemporaryFile temporary(pattern);

    // Body
    std::size_t written = 0;
    while (written < bytes.size()) {
        const ssize_t count = ::write(descriptor, bytes.data() + written, bytes.size() - written);
        if (count < 0 && errno == EINTR) continue;
        if (count <= 0) {
            const int error_number = count < 0 ? errno : EIO;
            ::close(descriptor);
            fail_write(path, "write " + temporary.name(), error_number);
        }
        written += static_cast<std::size_t>(count);
    }

    // mkstemp makes the file for its owner only
    if (::fchmod(descriptor, 0644) != 0 || ::fsync(descriptor) != 0) {
        const int error_number = errno;
        ::close(descriptor);
        fail_write(path, "finish " + temporary.name(), error_number);
    }
    if (::close(descriptor) != 0) {
        const int error_number = errno;
        fail_write(path, "close " + temporary.name(), error_number);
    }

    // Into place
    if (::rename(temporary.name().c_str(), path.c_str()) != 0) {
        const int error_number = errno;
        fail_write(path, "rename " + temporary.name(), error_number);
    }
    temporary.release();
}

}  // namespace keld
