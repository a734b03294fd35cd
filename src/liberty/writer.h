// ---------------------------------------------------------------------------
// writer.h  Liberty file of one corner
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/errors.h"
#include "kit/cell.h"

namespace keld {

struct LibertyCorner {
    std::string name;                        // tt_125C_1v80_10y_dp50
    double temperature_c = 25.0;
    double voltage       = 1.8;              // V
    double process       = 1.0;
    std::vector<std::string> comment_lines;  // generator, run, scenario, parameter file and hash
};

// Library name of a corner, "keld__" followed by the corner name.
std::string liberty_library_name(const LibertyCorner& corner);

// Whole Liberty text of a corner. Throws InputError naming the cell, pin,
// timing group and table at fault for an empty or non-finite table, and
// naming the field for a missing header unit, pin capacitance or corner name.
std::string format_liberty(const LibertyCorner& corner, const LibHeader& kit_header,
                           const std::vector<LibCell>& cells);

// Writes format_liberty's text to path, whose file name must be the library
// name plus ".lib", with replace_file, so a failure leaves any earlier file
// at path untouched. Throws InputError as format_liberty does, and naming
// the path when it cannot be written.
void write_liberty(const std::string& path, const LibertyCorner& corner, const LibHeader& kit_header,
                   const std::vector<LibCell>& cells);

}  // namespace keld
