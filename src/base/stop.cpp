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

sigset_t stop_set() {
    sigset_t set;
    sigemptyset(&set);
    sigaddset(&set, SIGINT);
    sigaddset(&set, SIGTERM);
    sigaddset(&set, SIGHUP);
    return set;
}

}  // namespace

// ---------------------------------------------------------------------------
// Signals
// ---------------------------------------------------------------------------

void start_stop_signals() {
    const sigset_t set = stop_set();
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

void stop_for_signal(int signal_number) {
    int none = 0;
    stopped_by.compare_exchange_strong(none, signal_number);
    std::lock_guard<std::mutex> lock(children_mutex);
    for (pid_t pid : children) ::kill(pid, SIGKILL);
}

int stop_signal() { return stopped_by.load(); }

bool is_group_stop_signal(int signal_number) { return signal_number == SIGINT || signal_number == SIGHUP; }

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
