// ---------------------------------------------------------------------------
// process.cpp  Child processes started without a shell
// ---------------------------------------------------------------------------
#include "base/process.h"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>

#include <fcntl.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include "base/stop.h"

extern char** environ;

namespace keld {

namespace fs = std::filesystem;

namespace {

std::vector<char*> pointers_to(std::vector<std::string>& strings) {
    std::vector<char*> pointers;
    for (auto& text : strings) pointers.push_back(text.data());
    pointers.push_back(nullptr);
    return pointers;
}

std::string error_text(int number) { return std::strerror(number); }

}  // namespace

// ---------------------------------------------------------------------------
// Program and environment
// ---------------------------------------------------------------------------

std::string find_program(const std::string& name, const std::string& label) {
    if (name.empty()) throw RunError(label + " name is empty");
    if (name.find('/') != std::string::npos) {
        const std::string path = fs::absolute(name).string();
        if (access(path.c_str(), X_OK) != 0) throw RunError(label + " " + name + " is not an executable file");
        return path;
    }

    const char* search = std::getenv("PATH");
    const std::string folders = search ? search : "";
    std::size_t begin = 0;
    while (begin <= folders.size()) {
        std::size_t end = folders.find(':', begin);
        if (end == std::string::npos) end = folders.size();
        const std::string folder = end > begin ? folders.substr(begin, end - begin) : ".";
        const fs::path candidate = fs::path(folder) / name;
        std::error_code error;
        if (fs::is_regular_file(candidate, error) && access(candidate.c_str(), X_OK) == 0)
            return fs::absolute(candidate).string();
        begin = end + 1;
    }
    throw RunError(label + " " + name + " is not on PATH");
}

std::vector<std::string> process_environment() {
    std::vector<std::string> environment;
    for (char** entry = environ; entry && *entry; ++entry) environment.push_back(*entry);
    return environment;
}

// ---------------------------------------------------------------------------
// Start and wait
// ---------------------------------------------------------------------------

// The child only calls async-signal-safe functions between fork and exec,
// because other threads may hold library locks at the fork.
pid_t start_child(const ChildStart& child) {
    std::vector<std::string> argument_strings = {child.program};
    argument_strings.insert(argument_strings.end(), child.arguments.begin(), child.arguments.end());
    std::vector<std::string> environment_strings = child.environment;
    auto arguments   = pointers_to(argument_strings);
    auto environment = pointers_to(environment_strings);

    const int input = open("/dev/null", O_RDONLY | O_CLOEXEC);
    if (input < 0) throw RunError("cannot open /dev/null: " + error_text(errno));
    int report[2];
    if (pipe2(report, O_CLOEXEC) != 0) {
        const int pipe_error = errno;
        close(input);
        throw RunError("cannot create a pipe: " + error_text(pipe_error));
    }

    // The child takes no stop signal mask of keld's, and dies with the thread
    // that started it, so no ngspice outlives a keld that was killed
    const pid_t parent = getpid();
    const pid_t pid    = fork();
    if (pid == 0) {
        int failure[2] = {0, 0};
        sigset_t none;
        sigemptyset(&none);
        sigprocmask(SIG_SETMASK, &none, nullptr);
        prctl(PR_SET_PDEATHSIG, SIGKILL);
        if (getppid() != parent) _exit(127);
        if (!child.folder.empty() && chdir(child.folder.c_str()) != 0) {
            failure[0] = 1;
        } else if (dup2(input, 0) < 0 || dup2(child.output, 1) < 0 || dup2(child.output, 2) < 0) {
            failure[0] = 2;
        } else {
            execve(child.program.c_str(), arguments.data(), environment.data());
            failure[0] = 3;
        }
        failure[1] = errno;
        ssize_t written = write(report[1], failure, sizeof failure);
        (void)written;
        _exit(127);
    }

    const int fork_error = errno;
    close(input);
    close(report[1]);
    if (pid < 0) {
        close(report[0]);
        throw RunError("cannot fork: " + error_text(fork_error));
    }
    register_child(pid);

    // A report means the child never reached the program
    int failure[2] = {0, 0};
    ssize_t got = 0;
    do {
        got = read(report[0], failure, sizeof failure);
    } while (got < 0 && errno == EINTR);
    close(report[0]);
    if (got == static_cast<ssize_t>(sizeof failure)) {
        // Forgotten before it is reaped, so that no stop kills a reused pid
        forget_child(pid);
        int status = 0;
        while (waitpid(pid, &status, 0) < 0 && errno == EINTR) {}
        const std::string cause = error_text(failure[1]);
        if (failure[0] == 1) throw RunError("cannot enter folder " + child.folder + ": " + cause);
        if (failure[0] == 2) throw RunError("cannot redirect the output of " + child.program + ": " + cause);
        throw RunError("cannot start " + child.program + ": " + cause);
    }
    return pid;
}

// The child is waited for without being reaped, forgotten, and only then
// reaped, so that a stop signal never kills its pid after the kernel may
// have given it to another process
int wait_child(pid_t pid, double* cpu_seconds) {
    siginfo_t ended {};
    while (waitid(P_PID, static_cast<id_t>(pid), &ended, WEXITED | WNOWAIT) < 0) {
        if (errno != EINTR)
            throw RunError("cannot wait for process " + std::to_string(pid) + ": " + error_text(errno));
    }
    forget_child(pid);
    int status = 0;
    struct rusage usage {};
    while (wait4(pid, &status, 0, &usage) < 0) {
        if (errno != EINTR)
            throw RunError("cannot wait for process " + std::to_string(pid) + ": " + error_text(errno));
    }
    if (cpu_seconds)
        *cpu_seconds = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                       1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    return status;
}

// ---------------------------------------------------------------------------
// Whole runs
// ---------------------------------------------------------------------------

ProgramResult run_program(const std::string& program, const std::vector<std::string>& arguments,
                          const ProgramOptions& options) {
    const std::string path = find_program(program);
    int output[2];
    if (pipe2(output, O_CLOEXEC) != 0) throw RunError("cannot create a pipe: " + error_text(errno));
    pid_t pid = -1;
    try {
        pid = start_child({path, arguments, options.folder, output[1], options.environment});
    } catch (...) {
        close(output[0]);
        close(output[1]);
        throw;
    }
    close(output[1]);

    ProgramResult result;
    char buffer[4096];
    for (;;) {
        const ssize_t got = read(output[0], buffer, sizeof buffer);
        if (got > 0) result.output.append(buffer, static_cast<std::size_t>(got));
        else if (got == 0 || errno != EINTR) break;
    }
    close(output[0]);

    const int status = wait_child(pid);
    if (WIFSIGNALED(status)) result.signal = WTERMSIG(status);
    else if (WIFEXITED(status)) result.exit_status = WEXITSTATUS(status);
    return result;
}

}  // namespace keld
