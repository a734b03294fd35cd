// ---------------------------------------------------------------------------
// tables.h  Simulated points and NLDM table entries
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/cell.h"
#include "sim/deck_plan.h"

namespace keld {

// Slews and loads are keyed in ticks of 1e-10 ns and 1e-10 pF. The kit's
// indexes carry at most seven decimals, and a grid centre or an inserted
// point halves an interval at most three times, so the lattice holds every
// planned point exactly and never rounds a half.
inline constexpr double ticks_per_unit = 1e10;

// Key of a simulated point: side state, slew and load in ticks
struct PointKey {
    int state;
    long long slew_ticks;
    long long load_ticks;
    bool operator<(const PointKey& other) const {
        if (state != other.state) return state < other.state;
        if (slew_ticks != other.slew_ticks) return slew_ticks < other.slew_ticks;
        return load_ticks < other.load_ticks;
    }
};
PointKey point_key(int state, double slew_ns, double load_pf);

// Output rise and fall at one point. A combinational state gives both; a
// state of a three-state arc gives the one edge that its driven level makes.
struct PointResult {
    std::optional<EdgeResult> rise;
    std::optional<EdgeResult> fall;
};

using ArcResults = std::map<PointKey, PointResult>;

// Largest value over the side states that give the table's edge at (slew,
// load). Throws InputError when a state was not simulated there, or when no
// state gives the edge.
double table_entry(const ArcResults& results, std::size_t state_count, const std::string& table,
                   double slew_ns, double load_pf);

// The named table on the given indexes, each entry from table_entry, with
// its entries under the output's own capacitance of the table's edge
// (own_pf, zero for an output without one) extended as extend_under_own does
Table measured_table(const ArcResults& results, std::size_t state_count, const std::string& table,
                     const std::vector<double>& index_1, const std::vector<double>& index_2, double own_pf);

// A deck gives a load at or under the output's own capacitance no capacitor
// (capacitor_pf of sim/deck_text), so each such entry holds the value at a
// net of own_pf. Each is replaced, row by row, by the straight line through
// that value at own_pf and the entry of the first load above own_pf, so that
// a reading between the two is exact at both simulated nets. Throws
// InputError when no load lies above own_pf.
void extend_under_own(std::vector<std::vector<double>>& values, const std::vector<double>& index_2, double own_pf);

// The own capacitance of a table's output edge: rise for cell_rise and
// rise_transition (a 0-to-Z disable edge among them), fall for the others
double table_own_pf(const PinCapacitance& own, const std::string& table);

}  // namespace keld
