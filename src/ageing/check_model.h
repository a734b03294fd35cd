// ---------------------------------------------------------------------------
// check_model.h  Own check of the NBTI model's shape
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

inline constexpr double slope_tolerance   = 0.01;   // fraction of n
inline constexpr double slope_early_years = 5.0;    // the long-time slope is taken between these
inline constexpr double slope_late_years  = 10.0;

// ---------------------------------------------------------------------------
// Judgements
// ---------------------------------------------------------------------------

// Slope of log(value) against log(time) between two points; NaN when a
// time or value is not positive.
double loglog_slope(double time_1, double value_1, double time_2, double value_2);

// |slope − n| no more than tolerance · n; false for NaN.
bool slope_within(double slope, double n, double tolerance);

// Every value above the one before; false for fewer than two values or NaN.
bool strictly_rising(const std::vector<double>& values);

// low <= value <= high; false for NaN.
bool within_range(double value, double low, double high);

// ---------------------------------------------------------------------------
// Scenario stress temperature
// ---------------------------------------------------------------------------

struct NbtiParams;

// Log-log slope of ΔVth between 5 and 10 years at α = 0.5 for the selected
// exponent at a stress temperature. The assumed set meets the 1% slope limit
// only in a hot enough life, so a scenario stressed colder than that is
// refused: throws InputError naming the scenario and the figures.
double scenario_slope(const NbtiParams& params, double stress_temperature_c);
void check_scenario_slope(const NbtiParams& params, const std::string& scenario, double stress_temperature_c);

// ---------------------------------------------------------------------------
// keld check model
// ---------------------------------------------------------------------------

// Prints the file header and one line per item for all three exponents, and
// returns 0 when every item passes, 1 on any miss or an unreadable file.
int run_check_model(const std::string& params_path, std::ostream& out);

}  // namespace keld
