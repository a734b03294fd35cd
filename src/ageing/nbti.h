// ---------------------------------------------------------------------------
// nbti.h  Reaction-diffusion NBTI threshold shift and its parameters
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

// ---------------------------------------------------------------------------
// Errors and constants
// ---------------------------------------------------------------------------

// A model call outside the range where equations (1) and (2) hold.
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline constexpr double seconds_per_year = 365.25 * 86400.0;
inline constexpr double boltzmann_ev_per_k = 8.617333262e-5;
inline constexpr double zero_celsius_k = 273.15;

inline constexpr const char* assumed_notice =
    "Kv, ξ1, ξ2, C and te are assumed, not taken from the paper";

// Calibration point and range checked at start-up
inline constexpr double calibration_years         = 10.0;
inline constexpr double calibration_alpha         = 0.5;
inline constexpr double calibration_temperature_c = 125.0;
inline constexpr double calibration_low_v         = 0.020;
inline constexpr double calibration_high_v        = 0.060;

// ---------------------------------------------------------------------------
// Parameters
// ---------------------------------------------------------------------------

struct Exponent {
    std::string label;     // "0.16", "1/4" or "1/6", as written in the file
    double n  = 0.0;
    double kv = 0.0;       // V^(1/2n)·s^(-1/2) at the reference temperature
};

struct NbtiParams {
    std::string path;                  // as given to the reader
    std::string sha256;                // of the file's bytes
    std::string selected;              // label of the exponent in use
    double tclk_s          = 0.0;
    double tox_nm          = 0.0;
    double xi1             = 0.0;
    double xi2             = 0.0;
    double te_nm           = 0.0;
    double c_nm2_per_s     = 0.0;      // at the reference temperature
    double ea_c_ev         = 0.0;
    double ea_kv_ev        = 0.0;
    double t_ref_c         = 0.0;
    std::vector<Exponent> exponents;   // always "0.16", "1/4", "1/6"

    // Throws InputError naming the file when the label is not one of the three.
    const Exponent& exponent(const std::string& label) const;
    const Exponent& selected_exponent() const { return exponent(selected); }
};

// Reads and checks the parameter file. Throws InputError naming the file,
// the line where known and the entry for a missing or garbled file, a
// missing or unknown entry, a wrong unit or a non-positive value.
NbtiParams read_nbti_params(const std::string& path);

// Makes another exponent the one in use; throws InputError for an unknown label.
void select_exponent(NbtiParams& params, const std::string& label);

// File name, hash and the assumed-values line, one per line.
void write_params_header(std::ostream& out, const NbtiParams& params);

// ---------------------------------------------------------------------------
// Model
// ---------------------------------------------------------------------------

// The temperature is the one at which the device aged, not a timing corner's.
struct Stress {
    double alpha         = 0.0;   // fraction of time the gate is low
    double years         = 0.0;   // stress time, 365.25-day years
    double temperature_c = 0.0;
};

// Kv and C at the stress temperature (Arrhenius from the reference temperature).
double kv_at(const NbtiParams& params, const Exponent& exponent, double temperature_c);
double c_at(const NbtiParams& params, double temperature_c);

// Equation (2). Throws ModelError with the figures when α is outside [0, 1],
// the time is not positive, the temperature is at or below 0 K, or βt falls
// outside (0, 1).
double beta_t(const NbtiParams& params, const Stress& stress);

// Equation (1), in volts; exactly 0 at α = 0. Throws as beta_t does.
double delta_vth(const NbtiParams& params, const Exponent& exponent, const Stress& stress);
double delta_vth(const NbtiParams& params, const Stress& stress);

// ---------------------------------------------------------------------------
// Start-up calibration
// ---------------------------------------------------------------------------

struct Calibration {
    std::string label;         // exponent in use
    double selected_v = 0.0;   // its shift at the calibration point
    double quarter_v  = 0.0;   // n = 1/4
    double sixth_v    = 0.0;   // n = 1/6
};

// Shift of the selected exponent within 20 to 60 mV and n = 1/4 above
// n = 1/6, both at 10 years, α = 0.5 and 125 C. Throws InputError naming
// the file, the Kv entry and the figures when either fails.
Calibration check_calibration(const NbtiParams& params);

}  // namespace keld
