// ---------------------------------------------------------------------------
// step_study.h  Study of the transient step divisor
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "base/library_config.h"

namespace keld {

// A divisor is settled when halving its step moves no delay or transition
// by this share or more
inline constexpr double step_settled_share = 0.002;

// Simulates the four corners of every table of the cell, and its middle slew
// at the smallest load, at each corner with the step divisor doubled from 5,
// writes the report and prints the divisor chosen. Returns non-zero when the
// study does not settle within its divisors or chooses another divisor than
// the configuration's.
int run_step_study(const LibraryConfig& config, const std::string& cell, const std::vector<std::string>& corners,
                   const std::string& report_path, unsigned jobs, std::ostream& out);

}  // namespace keld
