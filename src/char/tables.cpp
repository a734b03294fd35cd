// ---------------------------------------------------------------------------
// tables.cpp  Simulated points and NLDM table entries
// ---------------------------------------------------------------------------
#include "char/tables.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "base/errors.h"
#include "base/names.h"

namespace keld {

namespace {

// The value of the table's edge, none when the state does not give that edge
std::optional<double> value_of(const PointResult& point, const std::string& table) {
    const std::optional<EdgeResult>& edge = is_rise_table(table) ? point.rise : point.fall;
    if (!edge) return std::nullopt;
    return is_delay_table(table) ? edge->delay_ns : edge->transition_ns;
}

}  // namespace

PointKey point_key(int state, double slew_ns, double load_pf) {
    return PointKey{state, std::llround(slew_ns * ticks_per_unit), std::llround(load_pf * ticks_per_unit)};
}

double table_entry(const ArcResults& results, std::size_t state_count, const std::string& table,
                   double slew_ns, double load_pf) {
    if (!is_table_name(table)) throw InputError("table " + table + " is not one KELD writes");
    if (state_count == 0) throw InputError(table + ": an arc needs at least one side state");
    double largest = -INFINITY;
    for (std::size_t state = 0; state < state_count; ++state) {
        auto found = results.find(point_key(static_cast<int>(state), slew_ns, load_pf));
        if (found == results.end()) {
            std::ostringstream message;
            message << table << ": side state " << state << " was not simulated at slew " << slew_ns
                    << " ns, load " << load_pf << " pF";
            throw InputError(message.str());
        }
        if (const auto value = value_of(found->second, table)) largest = std::max(largest, *value);
    }
    if (largest == -INFINITY) {
        std::ostringstream message;
        message << table << ": no side state gives its edge at slew " << slew_ns << " ns, load " << load_pf << " pF";
        throw InputError(message.str());
    }
    return largest;
}

void extend_under_own(std::vector<std::vector<double>>& values, const std::vector<double>& index_2, double own_pf) {
    if (!(own_pf > 0)) return;
    std::size_t above = 0;
    while (above < index_2.size() && !(index_2[above] > own_pf)) ++above;
    if (above == 0) return;
    if (above == index_2.size())
        throw InputError("no load of the index lies above the output's own capacitance of " +
                         std::to_string(own_pf) + " pF");
    for (auto& row : values)
        for (std::size_t j = 0; j < above; ++j) {
            const double at_own = row[j];
            row[j] = at_own + (index_2[j] - own_pf) * (row[above] - at_own) / (index_2[above] - own_pf);
        }
}

double table_own_pf(const PinCapacitance& own, const std::string& table) {
    return is_rise_table(table) ? own.rise_pf : own.fall_pf;
}

Table measured_table(const ArcResults& results, std::size_t state_count, const std::string& table,
                     const std::vector<double>& index_1, const std::vector<double>& index_2, double own_pf) {
    Table out;
    out.name    = table;
    out.index_1 = index_1;
    out.index_2 = index_2;
    for (double slew : index_1) {
        std::vector<double> row;
        for (double load : index_2) row.push_back(table_entry(results, state_count, table, slew, load));
        out.values.push_back(row);
    }
    extend_under_own(out.values, index_2, own_pf);
    return out;
}

}  // namespace keld
