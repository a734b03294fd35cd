// ---------------------------------------------------------------------------
// commands.cpp  Netlist command
// ---------------------------------------------------------------------------
#include "netlist/commands.h"

#include <iostream>
#include <map>

#include "ageing/scenario.h"
#include "base/run_lock.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/net_check.h"
#include "kit/spice_reader.h"
#include "netlist/corner_netlist.h"
#include "stress/switch_level.h"

namespace keld {

Command add_netlists_command(CLI::App& app) {
    const char* const help = "write fresh and aged netlists only";
    return add_selection_command(app, "netlists", help, [](const Selection& selection) {
        const CheckedSelection run = read_checked_selection(selection);
        BuildPaths build;
        build.set = run.chosen.library_set;
        KitPaths kit = kit_paths();
        KitLibrary library = read_liberty(kit.liberty_tt, run.chosen.cells);
        std::map<std::string, Subckt> subckts;
        for (const auto& cell : run.chosen.cells) {
            subckts[cell] = read_subckt(kit.spice, cell);
            check_nets(subckts.at(cell));
            check_agreement(subckts.at(cell), library.cells.at(cell));
        }
        const RunLock lock(build.run());
        for (const auto& corner : run.chosen.corners)
            for (const auto& cell : run.chosen.cells_at(corner))
                std::cout << "wrote "
                          << write_corner_netlist(run.config, run.config.corner(corner), subckts.at(cell),
                                                  library.cells.at(cell), build)
                          << "\n";
        return 0;
    });
}

}  // namespace keld
