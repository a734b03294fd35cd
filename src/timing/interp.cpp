// ---------------------------------------------------------------------------
// interp.cpp  NLDM table lookup as OpenSTA does it
// ---------------------------------------------------------------------------
#include "timing/interp.h"

#include <cmath>
#include <sstream>
#include <vector>

#include "base/errors.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

std::string table_label(const Table& table) {
    std::string label = "table " + (table.name.empty() ? std::string("(unnamed)") : table.name);
    if (!table.template_name.empty()) label += " (template " + table.template_name + ")";
    return label;
}

[[noreturn]] void fail(const Table& table, const std::string& problem) {
    throw InputError(table_label(table) + ": " + problem);
}

void check_index(const Table& table, const std::vector<double>& index, const char* index_name) {
    for (std::size_t k = 0; k < index.size(); ++k) {
        if (!std::isfinite(index[k])) {
            std::ostringstream message;
            message << index_name << " entry " << k << " is not a finite number";
            fail(table, message.str());
        }
        if (k > 0 && !(index[k] > index[k - 1])) {
            std::ostringstream message;
            message << index_name << " is not increasing at entry " << k << " (" << index[k]
                    << " after " << index[k - 1] << ")";
            fail(table, message.str());
        }
    }
}

void check_values(const Table& table) {
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        for (std::size_t j = 0; j < table.values[i].size(); ++j) {
            if (!std::isfinite(table.values[i][j])) {
                std::ostringstream message;
                message << "value [" << i << "][" << j << "] is " << table.values[i][j];
                fail(table, message.str());
            }
        }
    }
}

// ---------------------------------------------------------------------------
// Axis lookup
// ---------------------------------------------------------------------------

// Lower point of the interval used for x. Below the first point the first
// interval is used and beyond the last point the last one, so the fraction
// runs outside 0..1 there and the lookup extrapolates linearly.
std::size_t interval_of(const std::vector<double>& index, double x) {
    const std::size_t last = index.size() - 1;
    if (x <= index.front()) return 0;
    if (x >= index[last]) return last - 1;
    std::size_t low = 0;
    std::size_t high = last;
    while (high - low > 1) {
        const std::size_t middle = (low + high) / 2;
        if (x >= index[middle])
            low = middle;
        else
            high = middle;
    }
    return low;
}

double fraction(const std::vector<double>& index, std::size_t k, double x) {
    return (x - index[k]) / (index[k + 1] - index[k]);
}

double linear(const std::vector<double>& index, const std::vector<double>& row, double x) {
    if (index.size() == 1) return row.front();
    const std::size_t k = interval_of(index, x);
    const double t = fraction(index, k, x);
    return (1.0 - t) * row[k] + t * row[k + 1];
}

}  // namespace

// ---------------------------------------------------------------------------
// Public entry points
// ---------------------------------------------------------------------------

void check_table(const Table& table) {
    const std::size_t rows = table.index_1.size();
    const std::size_t columns = table.index_2.size();

    if (table.values.empty() || table.values.front().empty()) fail(table, "has no values");

    if (rows == 0 && columns == 0) {
        if (table.values.size() != 1 || table.values.front().size() != 1)
            fail(table, "has no index but more than one value");
        check_values(table);
        return;
    }
    if (rows == 0) fail(table, "index_1 is empty while index_2 is not");
    if (columns == 0) fail(table, "index_2 is empty while index_1 is not");

    check_index(table, table.index_1, "index_1");
    check_index(table, table.index_2, "index_2");

    if (table.values.size() != rows) {
        std::ostringstream message;
        message << "has " << table.values.size() << " value rows for " << rows << " index_1 points";
        fail(table, message.str());
    }
    for (std::size_t i = 0; i < rows; ++i) {
        if (table.values[i].size() != columns) {
            std::ostringstream message;
            message << "value row " << i << " has " << table.values[i].size() << " entries for "
                    << columns << " index_2 points";
            fail(table, message.str());
        }
    }
    check_values(table);
}

double interpolate(const Table& table, double slew, double load) {
    check_table(table);
    if (!std::isfinite(slew) || !std::isfinite(load)) {
        std::ostringstream message;
        message << "lookup at slew " << slew << " and load " << load << " is not finite";
        fail(table, message.str());
    }

    const auto& index_1 = table.index_1;
    const auto& index_2 = table.index_2;
    const auto& values = table.values;

    // Scalar and one-dimensional tables
    if (index_1.empty()) return values[0][0];
    if (index_1.size() == 1) return linear(index_2, values[0], load);
    if (index_2.size() == 1) {
        std::vector<double> column;
        for (const auto& row : values) column.push_back(row[0]);
        return linear(index_1, column, slew);
    }

    // Bilinear over the chosen cell
    const std::size_t i = interval_of(index_1, slew);
    const std::size_t j = interval_of(index_2, load);
    const double t = fraction(index_1, i, slew);
    const double u = fraction(index_2, j, load);
    return (1.0 - t) * (1.0 - u) * values[i][j]
         + t         * (1.0 - u) * values[i + 1][j]
         + (1.0 - t) * u         * values[i][j + 1]
         + t         * u         * values[i + 1][j + 1];
}

}  // namespace keld
