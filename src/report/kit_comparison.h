// ---------------------------------------------------------------------------
// kit_comparison.h  Median error of own tables against the kit's
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

// The corner at which the kit's fresh tables are compared
inline constexpr const char* kit_corner = "tt_025C_1v80";

// One row of the sign-off's reference CSV
struct KitEntry {
    std::string cell;
    std::string arc;
    std::string table;              // cell_rise, fall_transition, rise_constraint, ...
    double own_ps = 0.0;
    double kit_ps = 0.0;
    double least_pct = 0.0;         // least and greatest error that the CSV's
    double greatest_pct = 0.0;      // rounding allows, in %

    bool timing() const;            // a delay or slew table
};

struct ReferenceTable {
    std::string path;
    std::vector<KitEntry> entries;
};

// The reference CSV of the kit corner in a sign-off folder. Throws
// InputError when the folder has none, naming the corners it has.
std::string kit_reference_path(const std::string& signoff_folder);

// Reads the CSV (header cell,arc,timing_type,table,index,own_ps,kit_ps).
// A missing file, another header, a line that is not seven plain fields, an
// unknown table, a number that does not parse, a kit_ps of zero or a file
// without a delay or slew entry throws InputError naming the file and line.
ReferenceTable read_reference_csv(const std::string& path);

// |own - kit| / |kit| in %. The kit's tables hold negative delays, so the
// magnitude of kit_ps is taken.
double kit_error_pct(double own_ps, double kit_ps);

// Middle value, or the mean of the two middle values of an even count;
// NaN for none
double median_of(std::vector<double> values);

// The digit unit of a number as printed, 186.414 gives 0.001 and 1.5e-05
// gives 1e-06. Throws InputError when the text is no plain number.
double last_digit_unit(const std::string& text);

// ---------------------------------------------------------------------------
// Medians per cell and for the library
// ---------------------------------------------------------------------------

struct KitMedian {
    std::string cell;               // empty for the library
    std::size_t entries = 0;
    double median_pct = 0.0;        // NaN for no entry
    double least_pct = 0.0;         // medians of the least and greatest
    double greatest_pct = 0.0;      // errors that rounding allows
};

struct KitComparison {
    std::vector<KitMedian> cells;
    KitMedian library;
    std::size_t constraint_entries = 0;   // not in any median
};

// Delay and slew entries only, per cell of the list and for the library.
// An entry of a cell that the list lacks throws InputError.
KitComparison compare_with_kit(const ReferenceTable& table, const std::vector<std::string>& cells);

}  // namespace keld
