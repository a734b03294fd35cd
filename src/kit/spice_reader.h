// ---------------------------------------------------------------------------
// spice_reader.h  Kit SPICE subcircuit reader
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "base/errors.h"
#include "kit/cell.h"

namespace keld {

// One subcircuit by its full kit name (compared without regard to case).
// Throws InputError for a missing file or cell, a .subckt without .ends,
// and a line inside the cell that is not a four-terminal device instance.
Subckt read_subckt(const std::string& path, const std::string& cell_name);

}  // namespace keld
