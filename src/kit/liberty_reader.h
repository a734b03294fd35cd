// ---------------------------------------------------------------------------
// liberty_reader.h  Liberty header, cells, pins and timing tables
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/errors.h"
#include "kit/cell.h"

namespace keld {

// Reads the header and the named cells in one pass. Skipped groups are still
// checked for balanced braces, strings and comments. Absent header attributes
// keep the Liberty defaults held in LibHeader, and a timing group without
// timing_type is combinational. Every fault throws InputError with file and line.
KitLibrary read_liberty(const std::string& path, const std::vector<std::string>& cell_names);

}  // namespace keld
