// ---------------------------------------------------------------------------
// temperature_probe.h  Corner temperatures that the device models accept
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "base/library_config.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"

namespace keld {

// Runs one short ngspice deck in a scratch folder under TMPDIR (or /tmp)
// that loads the kit's model library and, at each corner's temperature,
// solves the operating point of one device of every model and size (the
// kit's parameters verbatim) that the cells use. Throws InputError naming the corner, its
// temperature and ngspice's first error line for a temperature that the
// models refuse, and RunError when ngspice cannot run or its log cannot be
// read. Writes nothing under the build folder and removes its scratch folder.
void check_corner_temperatures(const KitPaths& kit, const std::map<std::string, Subckt>& subckts,
                               const std::vector<Corner>& corners, const std::string& ngspice);

// The probe's deck text and the reading of its log, for the tests
std::string temperature_probe_deck(const std::string& model_lib, const std::map<std::string, Subckt>& subckts,
                                   const std::vector<Corner>& corners);
void read_temperature_probe_log(const std::string& log, const std::vector<Corner>& corners);

}  // namespace keld
