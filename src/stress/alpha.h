// ---------------------------------------------------------------------------
// alpha.h  Stress probability of every PMOS
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

#include "kit/cell.h"

namespace keld {

// Probability of 1 per input pin
using DataProbabilities = std::map<std::string, double>;

// α per PMOS instance name, with independent inputs. The transistor stacking
// effect is not modelled.
std::map<std::string, double> pmos_alpha(const Subckt& netlist, const LibCell& cell,
                                         const DataProbabilities& data_probability);

// instance,gate,alpha rows in netlist order
void write_alpha_csv(const std::string& path, const Subckt& netlist, const std::map<std::string, double>& alpha);

// Shortest text that reads back exactly
std::string exact_decimal(double value);

}  // namespace keld
