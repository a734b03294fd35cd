// ---------------------------------------------------------------------------
// net_check.cpp  Nets of a kit subcircuit that nothing joins
// ---------------------------------------------------------------------------
#include "kit/net_check.h"

#include <map>
#include <set>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

namespace {

// One terminal of one device on a net
struct Terminal {
    std::string device;
    std::string terminal;               // drain, gate or source
};

}  // namespace

void check_nets(const Subckt& subckt) {
    const std::string where = subckt.source_file + ": " + subckt.name + ": ";
    const std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end());

    std::map<std::string, std::vector<Terminal>> on_net;
    for (const auto& device : subckt.devices) {
        on_net[device.drain].push_back({device.name, "drain"});
        on_net[device.gate].push_back({device.name, "gate"});
        on_net[device.source].push_back({device.name, "source"});
    }

    for (const auto& [net, terminals] : on_net) {
        if (ports.count(net)) continue;

        // A gate net must be reached by a channel terminal
        bool driven = false;
        for (const auto& terminal : terminals) driven = driven || terminal.terminal != "gate";
        if (!driven)
            throw InputError(where + "the gate of " + terminals.front().device + " is on net " + net +
                             ", which no port and no device's drain or source reaches, so it floats");

        // A net of one terminal joins nothing
        if (terminals.size() == 1)
            throw InputError(where + "net " + net + " touches only the " + terminals.front().terminal + " of " +
                             terminals.front().device + " and no port");
    }
}

}  // namespace keld
