// ---------------------------------------------------------------------------
// stress_check.h  Stress cases against the computed α
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "stress/alpha.h"

namespace keld {

struct StressCase {
    std::string                   name;
    DataProbabilities             data_probability;
    std::map<std::string, double> alpha;              // expected, per PMOS instance
    int                           line = 0;
};

struct StressCaseFile {
    std::string             path;
    std::string             cell;                     // full kit name
    std::vector<StressCase> cases;
};

// Strict reading of one case file
StressCaseFile read_stress_cases(const std::string& path);

// Exact comparison with the kit's netlist and tt Liberty, one line per
// instance. Any miss, missing or extra instance or unread file fails.
int run_check_stress(const std::vector<std::string>& case_files, std::ostream& out);

}  // namespace keld
