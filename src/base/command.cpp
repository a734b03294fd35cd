// ---------------------------------------------------------------------------
// command.cpp  Subcommands offered by the stages
// ---------------------------------------------------------------------------
#include "base/command.h"

#include <exception>
#include <mutex>

#include "base/errors.h"

namespace keld {

namespace {

std::mutex notes_mutex;
std::vector<std::string> notes;

void print_notes(std::ostream& errors) {
    std::lock_guard<std::mutex> lock(notes_mutex);
    for (const auto& note : notes) errors << "keld: " << note << "\n";
    notes.clear();
}

}  // namespace

void add_error_note(const std::string& note) {
    std::lock_guard<std::mutex> lock(notes_mutex);
    notes.push_back(note);
}

int dispatch(const std::vector<Command>& commands, std::ostream& errors) {
    for (const auto& command : commands) {
        if (!command.app || !command.app->parsed()) continue;
        try {
            return command.run();
        } catch (const StopError& error) {
            errors << "keld: " << error.what() << "\n";
            print_notes(errors);
            return 128 + error.signal;
        } catch (const std::exception& error) {
            errors << "keld: " << error.what() << "\n";
            print_notes(errors);
            return 1;
        }
    }
    errors << "keld: no command was chosen\n";
    return 1;
}

}  // namespace keld
