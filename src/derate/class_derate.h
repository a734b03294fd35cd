// ---------------------------------------------------------------------------
// class_derate.h  Scalar derate of each arc class
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/arc_kind.h"
#include "base/errors.h"

namespace keld {

// A class whose fresh delay at the reference point is under this gets its
// absolute shift in place of a ratio, and table entries under it are left
// out of the spread
constexpr double derate_ratio_floor_ns = 0.020;

// The reference point of an arc: the middle entry of its kit index in slew
// and in load (the lower of the two middle entries of an even index). It
// does not move when refinement inserts points. Throws InputError naming
// `what` for an empty index.
struct ReferencePoint {
    double slew_ns = 0.0;
    double load_pf = 0.0;
};
ReferencePoint reference_point(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                               const std::string& what);

// One measured arc and side state at the reference point, fresh and aged
struct ReferenceDelay {
    std::string arc;                    // e.g. A-Y
    std::string state;                  // "B=1", or "-" without side inputs
    TimingType timing_type = TimingType::combinational;
    std::string edge;                   // output edge, rise or fall
    double fresh_ns = 0.0;
    double aged_ns  = 0.0;
};

// Scalar derate of one class: a cell's timing type and output edge at one
// aged corner against its fresh twin
struct ClassDerate {
    std::string cell;
    std::string corner;                 // the aged corner
    std::string fresh_corner;           // its fresh twin at the same temperature
    TimingType timing_type = TimingType::combinational;
    std::string edge;
    double reference_slew_ns = 0.0;     // the first arc's reference point
    double reference_load_pf = 0.0;
    bool has_ratio = false;             // false: shift_ps holds the class's figure
    double ratio    = 0.0;              // largest over the class's arcs and side states
    double shift_ps = 0.0;              // shift of greatest magnitude, aged less fresh, with its sign
    std::string arc;                    // the arc and state that give the figure
    std::string state;
    double fresh_ns = 0.0;
    double aged_ns  = 0.0;
    int spread_entries = 0;             // table entries with a fresh delay of at least 20 ps
    double spread_low  = 0.0;           // least and greatest ratio over them
    double spread_high = 0.0;
};

// The classes of one cell from its reference delays, in the order met. A
// class with a fresh delay under 20 ps at any of its arcs and states, and
// every three_state_disable class, gets the shift of greatest magnitude,
// with its sign. Throws InputError for a delay that is not
// finite, an empty list, or a ratio class whose largest-ratio entry has a
// fresh delay that is not positive.
std::vector<ClassDerate> class_derates(const std::string& cell, const std::vector<ReferenceDelay>& delays);

// Least and greatest aged-over-fresh ratio over entry pairs whose fresh
// value is at least 20 ps; sets spread_entries, spread_low, spread_high.
// Throws InputError for tables of unequal size.
void set_spread(ClassDerate& derate, const std::vector<double>& fresh_ns, const std::vector<double>& aged_ns);

// Tab-separated text of one aged corner's classes and its reader, which
// throws InputError naming the file and line for a garbled or missing field
std::string class_derate_text(const std::vector<ClassDerate>& derates, const std::string& generator);
std::vector<ClassDerate> read_class_derates(const std::string& path);
std::vector<ClassDerate> parse_class_derates(const std::string& text, const std::string& source);

}  // namespace keld
