// ---------------------------------------------------------------------------
// step_study.h  Study of the transient step divisor
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "base/library_config.h"
#include "char/characterise.h"

namespace keld {

// A divisor is chosen only when no delay or transition differs from the
// reference's by this share or more
inline constexpr double step_settled_share = 0.002;

// Simulates the four corners of every table of the cell, its middle point
// and the middle load at the smallest and largest slew, at each corner, at
// the step divisors 10, 20 and 40 and at a reference (divisor 160, step also
// under the ramp, reltol 1e-4). Writes the report and prints the divisor of
// fewest time points within the share of the reference. Returns non-zero
// when no divisor is within it or when another divisor than the
// configuration's is chosen.
int run_step_study(const LibraryConfig& config, const KitInputs& kit, const std::string& cell,
                   const std::vector<std::string>& corners, const CornerNetlists& netlists,
                   const std::string& report_path, unsigned jobs, std::ostream& out);

}  // namespace keld
