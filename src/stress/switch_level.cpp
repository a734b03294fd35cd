// ---------------------------------------------------------------------------
// switch_level.cpp  Switch-level evaluation and function agreement
// ---------------------------------------------------------------------------
#include "stress/switch_level.h"

#include <numeric>
#include <set>

#include "base/errors.h"
#include "base/names.h"

namespace keld {

std::string logic_name(Logic value) {
    switch (value) {
    case Logic::zero:     return "0";
    case Logic::one:      return "1";
    case Logic::floating: return "floating";
    }
    return "floating";
}

namespace {

Logic supply_level(const std::string& net) {
    return is_power_net(net) ? Logic::one : Logic::zero;
}

std::string located(const std::string& name, const std::string& file, int line) {
    if (file.empty()) return name;
    return name + " (" + file + ":" + std::to_string(line) + ")";
}

std::size_t find_root(std::vector<std::size_t>& parent, std::size_t net) {
    while (parent[net] != net) {
        parent[net] = parent[parent[net]];
        net         = parent[net];
    }
    return net;
}

}  // namespace

// ---------------------------------------------------------------------------
// Switch network
// ---------------------------------------------------------------------------

SwitchNetwork::SwitchNetwork(const Subckt& netlist)
    : cell_(netlist.name), source_file_(netlist.source_file), first_line_(netlist.first_line), ports_(netlist.ports) {
    for (const auto& port : ports_) net_index(port);

    for (const auto& device : netlist.devices) {
        if (device.is_pfet() == device.is_nfet())
            throw InputError(where() + ": device " + device.name + " has model " + device.model +
                             ", which is neither a pfet nor an nfet");
        Switch entry;
        entry.conducts_on_one = device.is_nfet();
        entry.gate            = net_index(device.gate);
        entry.drain           = net_index(device.drain);
        entry.source          = net_index(device.source);
        switches_.push_back(entry);
    }
}

std::size_t SwitchNetwork::net_index(const std::string& net) {
    const auto found = index_.find(net);
    if (found != index_.end()) return found->second;
    index_[net] = nets_.size();
    nets_.push_back(net);
    return nets_.size() - 1;
}

std::string SwitchNetwork::where() const { return located(cell_, source_file_, first_line_); }

NetValues SwitchNetwork::evaluate(const PinState& inputs) const { return evaluate(inputs, switches_.size()); }

NetValues SwitchNetwork::evaluate(const PinState& inputs, std::size_t pass_limit) const {
    const std::set<std::string> ports(ports_.begin(), ports_.end());

    // Drivers
    std::vector<Logic> driven(nets_.size(), Logic::floating);
    for (std::size_t i = 0; i < nets_.size(); ++i)
        if (is_supply_net(nets_[i])) driven[i] = supply_level(nets_[i]);

    for (const auto& [pin, value] : inputs) {
        if (value != 0 && value != 1)
            throw InputError(where() + ": input " + pin + " is given the value " + std::to_string(value) +
                             ", not 0 or 1");
        if (is_supply_net(pin) || !ports.count(pin))
            throw InputError(where() + ": input " + pin + " is not a signal port of the netlist");
        driven[index_.at(pin)] = value == 1 ? Logic::one : Logic::zero;
    }

    // Passes
    std::vector<Logic> values = driven;
    for (std::size_t pass = 0;; ++pass) {
        std::vector<std::size_t> parent(nets_.size());
        std::iota(parent.begin(), parent.end(), std::size_t{0});

        // A device whose gate floats is left open rather than guessed. A net that
        // only it could drive then stays floating, which the agreement check or
        // the α enumeration rejects.
        for (const auto& entry : switches_) {
            const Logic gate = values[entry.gate];
            if (gate == Logic::floating) continue;
            if ((gate == Logic::one) == entry.conducts_on_one)
                parent[find_root(parent, entry.drain)] = find_root(parent, entry.source);
        }

        // Values per joined group
        std::vector<bool> reaches_one(nets_.size(), false);
        std::vector<bool> reaches_zero(nets_.size(), false);
        for (std::size_t i = 0; i < nets_.size(); ++i) {
            if (driven[i] == Logic::one) reaches_one[find_root(parent, i)] = true;
            if (driven[i] == Logic::zero) reaches_zero[find_root(parent, i)] = true;
        }

        std::vector<Logic> next(nets_.size(), Logic::floating);
        for (std::size_t i = 0; i < nets_.size(); ++i) {
            const std::size_t root = find_root(parent, i);
            if (reaches_one[root] && reaches_zero[root]) {
                std::string joined;
                for (std::size_t j = 0; j < nets_.size(); ++j)
                    if (find_root(parent, j) == root) joined += (joined.empty() ? "" : ", ") + nets_[j];
                throw InputError(where() + ": nets " + joined + " are joined to both 1 and 0 in state " +
                                 format_state(inputs));
            }
            if (reaches_one[root]) next[i] = Logic::one;
            if (reaches_zero[root]) next[i] = Logic::zero;
        }

        if (next == values) break;
        if (pass == pass_limit)
            throw InputError(where() + ": nets still change after " + std::to_string(pass_limit) +
                             " passes in state " + format_state(inputs));
        values = std::move(next);
    }

    NetValues result;
    for (std::size_t i = 0; i < nets_.size(); ++i) result[nets_[i]] = values[i];
    return result;
}

NetValues evaluate_switch_level(const Subckt& netlist, const PinState& inputs) {
    return SwitchNetwork(netlist).evaluate(inputs);
}

// ---------------------------------------------------------------------------
// Agreement
// ---------------------------------------------------------------------------

CellAgreement::CellAgreement(const LibCell& cell, const Subckt& netlist)
    : cell_(located(cell.name, cell.source_file, cell.first_line)) {
    if (cell.name != netlist.name)
        throw InputError(cell_ + ": the netlist given is " + netlist.name);

    // Pins against ports
    const std::set<std::string> ports(netlist.ports.begin(), netlist.ports.end());
    std::set<std::string> pins;
    for (const auto& pin : cell.pins) {
        if (!ports.count(pin.name))
            throw InputError(cell_ + ": pin " + pin.name + " is not a port of netlist " +
                             located(netlist.name, netlist.source_file, netlist.first_line));
        pins.insert(pin.name);

        if (pin.direction == "input") {
            inputs_.push_back(pin.name);
        } else if (pin.direction == "output") {
            if (pin.function.empty()) throw InputError(cell_ + ": output " + pin.name + " has no function");
            Output output{pin.name, LogicFunction(pin.function), std::nullopt};
            if (!pin.three_state.empty()) output.three_state.emplace(pin.three_state);
            outputs_.push_back(std::move(output));
        } else {
            throw InputError(cell_ + ": pin " + pin.name + " has direction \"" + pin.direction +
                             "\", which stress analysis does not handle");
        }
    }

    for (const auto& port : netlist.ports)
        if (!is_supply_net(port) && !pins.count(port))
            throw InputError(cell_ + ": netlist port " + port + " is not a pin of the Liberty cell");

    // Function pins
    const std::set<std::string> input_set(inputs_.begin(), inputs_.end());
    for (const auto& output : outputs_) {
        std::vector<std::string> used = output.function.pins();
        if (output.three_state) {
            const auto extra = output.three_state->pins();
            used.insert(used.end(), extra.begin(), extra.end());
        }
        for (const auto& pin : used)
            if (!input_set.count(pin))
                throw InputError(cell_ + ": output " + output.name + " depends on " + pin + ", which is not an input");
    }
}

void CellAgreement::check(const PinState& state, const NetValues& values) const {
    for (const auto& output : outputs_) {
        const auto found = values.find(output.name);
        const Logic actual = found == values.end() ? Logic::floating : found->second;
        const std::string subject = cell_ + ": output " + output.name + " is " + logic_name(actual) + " in state " +
                                    format_state(state);

        if (output.three_state && output.three_state->evaluate(state) == 1) {
            if (actual != Logic::floating)
                throw InputError(subject + ", but three_state \"" + output.three_state->text() +
                                 "\" says it floats");
            continue;
        }

        const int expected = output.function.evaluate(state);
        if (actual == Logic::floating || (actual == Logic::one) != (expected == 1))
            throw InputError(subject + ", but function \"" + output.function.text() + "\" gives " +
                             std::to_string(expected));
    }
}

void check_agreement(const Subckt& netlist, const LibCell& cell) {
    const CellAgreement agreement(cell, netlist);
    const SwitchNetwork network(netlist);
    for (const auto& state : enumerate_states(agreement.inputs())) agreement.check(state, network.evaluate(state));
}

}  // namespace keld
