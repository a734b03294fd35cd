// ---------------------------------------------------------------------------
// stop.h  Signals that stop a run, and the children they end
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include <sys/types.h>

#include "base/errors.h"

namespace keld {

// Blocks SIGINT, SIGTERM and SIGHUP in the calling thread, which must be
// the only one, so that every later thread inherits the mask, and starts a
// thread that waits for them. On the first such signal it records it and
// kills every child that is still running; the run stops at its next check,
// puts back what it replaced and ends by the same signal
// (end_by_stop_signal). A stop signal that keld was started with ignored
// (SIGHUP under nohup) is left ignored.
void start_stop_signals();

// True for a stop signal that start_stop_signals took
bool is_stop_signal_taken(int signal_number);

// Ends keld by the stop signal, with its default action, once the run has
// put back its files and printed its lines; returns only when the signal
// was not taken or its action cannot be set
void end_by_stop_signal(int signal_number);

// The signal that stopped the run, 0 while none has
int stop_signal();

// Throws StopError naming the signal once one has arrived
void throw_if_stopped();

// "SIGTERM" for 15, and so on
std::string signal_name(int signal_number);

// Every started child is registered until it is reaped. A child registered
// after a stop signal is killed at once.
void register_child(pid_t pid);
void forget_child(pid_t pid);

// Records a stop by the signal and kills every registered child, as the
// waiting thread does
void stop_for_signal(int signal_number);

// True for SIGINT and SIGHUP, which a terminal sends to keld's whole process
// group. A child ended by one of them is taken as a stop of the run, because
// it may be reaped before keld's own thread has taken the signal. A child
// ended by SIGTERM alone was stopped on its own, and its deck fails.
bool is_group_stop_signal(int signal_number);

// Takes the signal that ended a child (0 for none) as a stop of the run
// when it is a group stop signal that keld takes, or when a stop signal
// that keld takes is still pending for keld's own thread: a SIGTERM to
// keld's whole group may end ngspice before that thread has taken its own.
// A child ended by any other signal is left to fail its deck.
void take_child_signal(int signal_number);

}  // namespace keld
