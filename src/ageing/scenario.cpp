// ---------------------------------------------------------------------------
// scenario.cpp  Start-up checks and header lines of corners
// ---------------------------------------------------------------------------
#include "ageing/scenario.h"

#include <sstream>

#include "ageing/check_model.h"
#include "base/errors.h"
#include "kit/kit_paths.h"

namespace keld {

LibraryConfig read_checked_config(const std::string& path) {
    LibraryConfig config = read_library_config(path);
    try {
        kit_name(config.kit);
    } catch (const InputError& error) {
        throw InputError(path + ": library.kit: " + error.what());
    }
    NbtiParams params = read_nbti_params(config.parameters);
    check_calibration(params);
    for (const auto& corner : config.corners)
        if (corner.aged()) check_scenario_slope(params, corner.scenario->name, corner.scenario->stress_temperature_c);
    return config;
}

CheckedSelection read_checked_selection(const Selection& selection) {
    CheckedSelection checked;
    checked.config = read_checked_config(selection.config_path);
    checked.chosen = resolve_selection(checked.config, selection);
    return checked;
}

std::vector<std::string> scenario_lines(const LibraryConfig& config, const Corner& corner,
                                        const NbtiParams& params) {
    std::vector<std::string> lines;
    if (!corner.aged()) {
        lines.push_back("Fresh netlist: the kit's subcircuit unchanged.");
        return lines;
    }
    const Scenario& scenario = *corner.scenario;
    std::ostringstream text;
    text << "Aged scenario " << scenario.name << ": " << scenario.years << " years at data probability "
         << scenario.data_probability << " on every input, stressed at " << scenario.stress_temperature_c
         << " C; timed at " << corner.temperature_c << " C.";
    lines.push_back(text.str());
    lines.push_back("NBTI exponent n = " + params.selected + "; parameter file " + config.parameters +
                    ", SHA-256 " + params.sha256 + ".");
    lines.push_back(assumed_notice);
    return lines;
}

}  // namespace keld
