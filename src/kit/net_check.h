// ---------------------------------------------------------------------------
// net_check.h  Nets of a kit subcircuit that nothing joins
// ---------------------------------------------------------------------------
#pragma once

#include "kit/cell.h"

namespace keld {

// Throws InputError naming the netlist file, the cell, the net and the
// device for a net that is no port and touches one device terminal only (a
// renamed drain or source), and for a gate on a net that is no port and
// that no device's drain or source reaches (a floating gate). Bulk
// terminals count for neither rule. Runs before any netlist is written, at
// every corner alike.
void check_nets(const Subckt& subckt);

}  // namespace keld
