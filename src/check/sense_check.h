// ---------------------------------------------------------------------------
// sense_check.h  Aged-over-fresh direction of a single-stage arc
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>

namespace keld {

// The single-stage arc that is judged, and the corners at one temperature
// whose written libraries are read
inline constexpr const char* sense_cell         = "sky130_fd_sc_hd__clkinv_8";
inline constexpr const char* sense_related_pin  = "A";
inline constexpr const char* sense_output_pin   = "Y";
inline constexpr const char* sense_fresh_corner = "tt_125C_1v80";
inline constexpr const char* sense_aged_corner  = "tt_125C_1v80_10y_dp50";

// Only the pull-up ages, so the rise must slow and the fall must hold.
constexpr double sense_rise_ratio_floor = 1.01;
constexpr double sense_fall_ratio_band  = 0.01;

struct SenseResult {
    double rise_ratio = 0.0;      // aged over fresh, NaN when a fresh delay is not positive
    double fall_ratio = 0.0;
    bool rise_pass = false;       // ratio above the floor
    bool fall_pass = false;       // |ratio - 1| within the band
    bool pass() const { return rise_pass && fall_pass; }
};

// Pure judgement of the four delays (any time unit, the same for all).
SenseResult judge_sense(double fresh_rise, double aged_rise, double fresh_fall, double aged_fall);

// Reads cell_rise and cell_fall of the arc at the smallest slew and the given
// load from both Liberty files, prints one line per edge and returns non-zero
// on a failed ratio or on any file, cell, arc, table or load entry it cannot find.
int run_check_sense(const std::string& fresh_lib, const std::string& aged_lib,
                    const std::string& cell, const std::string& related_pin,
                    const std::string& output_pin, double middle_load_pf, std::ostream& out);

// The check above on the written libraries of the two corners in the folder,
// at the middle load of the kit's index for the arc
int run_check_sense_on_libraries(const std::string& liberty_folder, std::ostream& out);

}  // namespace keld
