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

// One judged item, as printed and as reported
struct ModelCheckItem {
    std::string exponent;               // "0.16", "1/4" or "1/6"
    std::string figure;                 // what is judged, e.g. the slope between 5 and 10 y
    std::string value;                  // the figure found, or "error: ..." when it could not be formed
    std::string limit;
    bool pass = false;
    bool calibration = false;           // the calibration range and the 1/4 over 1/6 order
};

// Every item of one parameter file, in the order printed
struct ModelCheck {
    std::string params_path;
    std::string params_sha256;
    std::vector<ModelCheckItem> items;

    int failures() const;
};

// Judges every item for all three exponents and prints the file header and
// one line per item as it goes. Throws InputError for a parameter file that
// cannot be read.
ModelCheck check_model(const std::string& params_path, std::ostream& out);

// Markdown report of the items: the shape results, the parameter file with
// its SHA-256 and the assumed-values line, the calibration range, and a
// last line naming `generator`. Throws InputError for a check of no item.
std::string model_report_text(const ModelCheck& check, const std::string& generator);

// Prints the file header, one line per item for all three exponents and a
// count, and writes the report to report_path unless it is empty. Returns
// 0 when every item passes, 1 on any miss (after the report is written) or
// an unreadable file, for which no report is written. Throws InputError
// when the report cannot be written.
int run_check_model(const std::string& params_path, std::ostream& out, const std::string& report_path = "",
                    const std::string& generator = "keld check model --report");

}  // namespace keld
