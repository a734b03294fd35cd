// ---------------------------------------------------------------------------
// stop.cpp  Signals that stop a run, and the children they end
// ---------------------------------------------------------------------------
#include "base/stop.h"

#include <atomic>
#include <cstring>
#include <mutex>
#include <set>
#include <thread>

#include <pthread.h>
#include <signal.h>

namespace keld {

namespace {

std::atomic<int> stopped_by{0};
std::mutex children_mutex;
std::set<pid_t> children;

const int stop_signals[] = {SIGINT, SIGTERM, SIGHUP};

// The stop signals that keld takes: a signal that keld was started with
// ignored (SIGHUP under nohup, SIGINT in a shell's background job) stays
// ignored, by keld and by the ngspice it starts
sigset_t taken_set;

}  // namespace

// ---------------------------------------------------------------------------
// Signals
// ---------------------------------------------------------------------------

void start_stop_signals() {
    sigemptyset(&taken_set);
    for (int signal_number : stop_signals) {
        struct sigaction inherited {};
        if (sigaction(signal_number, nullptr, &inherited) != 0)
            throw RunError("cannot read the handling of " + signal_name(signal_number) + ": " + std::strerror(errno));
        if (inherited.sa_handler != SIG_IGN) sigaddset(&taken_set, signal_number);
    }
    const sigset_t set = taken_set;
    const int error = pthread_sigmask(SIG_BLOCK, &set, nullptr);
    if (error != 0) throw RunError(std::string("cannot block the stop signals: ") + std::strerror(error));

    // A second signal while the run stops changes nothing
    std::thread([set] {
        for (;;) {
            int signal_number = 0;
            if (sigwait(&set, &signal_number) == 0) stop_for_signal(signal_number);
        }
    }).detach();
}

bool is_stop_signal_taken(int signal_number) { return sigismember(&taken_set, signal_number) == 1; }

void stop_for_signal(int signal_number) {
    int none = 0;
    stopped_by.compare_exchange_strong(none, signal_number);
    std::lock_guard<std::mutex> lock(children_mutex);
    for (pid_t pid : children) ::kill(pid, SIGKILL);
}

int stop_signal() { return stopped_by.load(); }

bool is_group_stop_signal(int signal_number) { return signal_number == SIGINT || signal_number == SIGHUP; }

void take_child_signal(int signal_number) {
    if (signal_number == 0) return;
    if (is_group_stop_signal(signal_number) && is_stop_signal_taken(signal_number)) {
        stop_for_signal(signal_number);
        return;
    }
    sigset_t pending;
    if (sigpending(&pending) != 0) return;
    for (int stop : stop_signals)
        if (is_stop_signal_taken(stop) && sigismember(&pending, stop) == 1) {
            stop_for_signal(stop);
            return;
        }
}

void end_by_stop_signal(int signal_number) {
    if (!is_stop_signal_taken(signal_number)) return;
    struct sigaction default_action {};
    default_action.sa_handler = SIG_DFL;
    sigemptyset(&default_action.sa_mask);
    if (sigaction(signal_number, &default_action, nullptr) != 0) return;
    sigset_t one;
    sigemptyset(&one);
    sigaddset(&one, signal_number);
    if (pthread_sigmask(SIG_UNBLOCK, &one, nullptr) != 0) return;
    ::raise(signal_number);
}

void throw_if_stopped() {
    const int signal_number = stop_signal();
    if (signal_number == 0) return;
    throw StopError(signal_number, "stopped by " + signal_name(signal_number) + "; every ngspice that keld started "
                                   "was killed, and the files that the run replaced are put back");
}

std::string signal_name(int signal_number) {
    switch (signal_number) {
        case SIGINT:  return "SIGINT";
        case SIGTERM: return "SIGTERM";
        case SIGHUP:  return "SIGHUP";
        case SIGKILL: return "SIGKILL";
    }
    return "signal " + std::to_string(signal_number);
}

// ---------------------------------------------------------------------------
// Children
// ---------------------------------------------------------------------------

void register_child(pid_t pid) {
    std::lock_guard<std::mutex> lock(children_mutex);
    children.insert(pid);
    if (stopped_by.load() != 0) ::kill(pid, SIGKILL);
}

void forget_child(pid_t pid) {
    std::lock_guard<std::mutex> lock(children_mutex);
    children.erase(pid);
}

}  // namespace keld
