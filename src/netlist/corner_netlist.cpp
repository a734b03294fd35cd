// ---------------------------------------------------------------------------
// corner_netlist.cpp  Netlist of a cell at one corner
// ---------------------------------------------------------------------------
#include "netlist/corner_netlist.h"

#include <vector>

#include "ageing/nbti.h"
#include "ageing/scenario.h"
#include "netlist/netlist_writer.h"
#include "stress/alpha.h"
#include "stress/switch_level.h"

namespace keld {

namespace {

std::map<std::string, double> scenario_alpha(const Scenario& scenario, const Subckt& netlist,
                                             const LibCell& kit_cell) {
    DataProbabilities probability;
    for (const auto& pin : kit_cell.input_pins()) probability[pin] = scenario.data_probability;
    return pmos_alpha(netlist, kit_cell, probability);
}

std::map<std::string, double> shifts_of(const NbtiParams& params, const Scenario& scenario,
                                        const std::map<std::string, double>& alpha) {
    std::map<std::string, double> shift;
    for (const auto& [instance, value] : alpha) {
        Stress stress{value, scenario.years, scenario.stress_temperature_c};
        shift[instance] = value == 0.0 ? 0.0 : delta_vth(params, stress);
    }
    return shift;
}

}  // namespace

std::map<std::string, double> expected_dvth(const LibraryConfig& config, const Corner& corner,
                                            const Subckt& netlist, const LibCell& kit_cell) {
    if (!corner.aged()) return {};
    const Scenario& scenario = *corner.scenario;
    return shifts_of(read_nbti_params(config.parameters), scenario, scenario_alpha(scenario, netlist, kit_cell));
}

std::string write_corner_netlist(const LibraryConfig& config, const Corner& corner, const Subckt& netlist,
                                 const LibCell& kit_cell, const BuildPaths& build,
                                 std::map<std::string, double>* dvth_v) {
    std::string path = build.netlist(corner.name, netlist.name);
    NbtiParams params = read_nbti_params(config.parameters);
    std::vector<std::string> header = {"KELD " + std::string(corner.aged() ? "aged" : "fresh") + " netlist of " +
                                       netlist.name + " for corner " + corner.name + ", written by keld."};
    for (const auto& line : scenario_lines(config, corner, params)) header.push_back(line);
    if (!corner.aged()) {
        check_agreement(netlist, kit_cell);
        write_fresh_netlist(path, netlist, header);
        return path;
    }

    // Stress with the function check of every state, shift, then the netlist
    const Scenario& scenario = *corner.scenario;
    std::map<std::string, double> alpha = scenario_alpha(scenario, netlist, kit_cell);
    write_alpha_csv(build.stress_table(scenario.name, netlist.name), netlist, alpha);
    std::map<std::string, double> shift = shifts_of(params, scenario, alpha);
    std::map<std::string, InstanceAgeing> ageing;
    for (const auto& [instance, value] : alpha) ageing[instance] = InstanceAgeing{value, shift.at(instance)};
    if (dvth_v) *dvth_v = shift;
    write_aged_netlist(path, netlist, ageing, header);
    return path;
}

}  // namespace keld
