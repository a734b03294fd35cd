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

// The study of one cell: its report section, its summary row (cell, rule
// chosen, largest difference, time points, library.toml's rule, verdict) and
// its status, non-zero when no rule is within the share or library.toml
// holds another rule than the one chosen
struct StepStudyResult {
    int status = 1;
    std::string section;
    std::vector<std::string> summary;
};

// Simulates the four corners of every table of the cell, its middle point
// and the middle load at the smallest and largest slew, at each corner, at
// the step divisors 10, 20 and 40, each at ngspice's reltol and at 1e-4, and
// at a reference (divisor 160, step also under the ramp, reltol 1e-4), and
// chooses the rule of fewest time points within the share of the reference
StepStudyResult run_step_study(const LibraryConfig& config, const KitInputs& kit, const std::string& cell,
                               const std::vector<std::string>& corners, const CornerNetlists& netlists,
                               unsigned jobs, std::ostream& out);

// One report of every cell studied: a summary table, then each cell's section
std::string step_study_report(const std::vector<StepStudyResult>& results, const std::string& command);

}  // namespace keld
