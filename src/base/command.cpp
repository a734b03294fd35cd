// ---------------------------------------------------------------------------
// command.cpp  Subcommands offered by the stages
// ---------------------------------------------------------------------------
#include "base/command.h"

#include <exception>

namespace keld {

int dispatch(const std::vector<Command>& commands, std::ostream& errors) {
    for (const auto& command : commands) {
        if (!command.app || !command.app->parsed()) continue;
        try {
            return command.run();
        } catch (const std::exception& error) {
            errors << "keld: " << error.what() << "\n";
            return 1;
        }
    }
    errors << "keld: no command was chosen\n";
    return 1;
}

}  // namespace keld
