// ---------------------------------------------------------------------------
// alpha.cpp  Stress probability of every PMOS
// ---------------------------------------------------------------------------
#include "stress/alpha.h"

#include <charconv>
#include <set>
#include <vector>

#include "base/errors.h"
#include "base/files.h"
#include "stress/switch_level.h"

namespace keld {

std::string exact_decimal(double value) {
    char text[64];
    const auto result = std::to_chars(text, text + sizeof text, value);
    return std::string(text, result.ptr);
}

std::map<std::string, double> pmos_alpha(const Subckt& netlist, const LibCell& cell,
                                         const DataProbabilities& data_probability) {
    const CellAgreement agreement(cell, netlist);
    const SwitchNetwork network(netlist);
    const auto&         inputs = agreement.inputs();

    std::string where = netlist.name;
    if (!netlist.source_file.empty())
        where += " (" + netlist.source_file + ":" + std::to_string(netlist.first_line) + ")";

    // Data probabilities
    std::vector<double> probability;
    for (const auto& pin : inputs) {
        const auto found = data_probability.find(pin);
        if (found == data_probability.end())
            throw InputError(cell.name + ": no data probability for input " + pin);
        if (!(found->second >= 0.0 && found->second <= 1.0))
            throw InputError(cell.name + ": data probability " + exact_decimal(found->second) + " of input " + pin +
                             " is outside 0 to 1");
        probability.push_back(found->second);
    }
    const std::set<std::string> input_set(inputs.begin(), inputs.end());
    for (const auto& entry : data_probability)
        if (!input_set.count(entry.first))
            throw InputError(cell.name + ": data probability given for " + entry.first + ", which is not an input");

    // PMOS instances
    std::map<std::string, double> alpha;
    std::vector<const Device*> pmos;
    for (const auto& device : netlist.devices) {
        if (!device.is_pfet()) continue;
        if (!alpha.emplace(device.name, 0.0).second)
            throw InputError(where + ": instance " + device.name + " appears twice");
        pmos.push_back(&device);
    }

    // State enumeration
    for (const auto& state : enumerate_states(inputs)) {
        const NetValues values = network.evaluate(state);
        agreement.check(state, values);

        double weight = 1.0;
        for (std::size_t i = 0; i < inputs.size(); ++i)
            weight *= state.at(inputs[i]) == 1 ? probability[i] : 1.0 - probability[i];

        for (const Device* device : pmos) {
            const Logic gate = values.at(device->gate);
            if (gate == Logic::floating)
                throw InputError(where + ": gate " + device->gate + " of PMOS " + device->name +
                                 " floats in state " + format_state(state));
            if (gate == Logic::zero) alpha[device->name] += weight;
        }
    }
    return alpha;
}

void write_alpha_csv(const std::string& path, const Subckt& netlist, const std::map<std::string, double>& alpha) {
    std::string text = "instance,gate,alpha\n";
    for (const auto& device : netlist.devices) {
        if (!device.is_pfet()) continue;
        const auto found = alpha.find(device.name);
        if (found == alpha.end()) throw InputError(netlist.name + ": PMOS " + device.name + " has no alpha");
        text += device.name + ',' + device.gate + ',' + exact_decimal(found->second) + '\n';
    }
    replace_file(path, text);
}

}  // namespace keld
