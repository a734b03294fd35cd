// ---------------------------------------------------------------------------
// kit_comparison.cpp  Median error of own tables against the kit's
// ---------------------------------------------------------------------------
#include "report/kit_comparison.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <set>

#include "base/files.h"
#include "base/names.h"
#include "base/text.h"

namespace keld {

namespace fs = std::filesystem;

namespace {

const char* const csv_header = "cell,arc,timing_type,table,index,own_ps,kit_ps";

const std::set<std::string> constraint_tables = {"rise_constraint", "fall_constraint"};

// Least and greatest |own - kit| / |kit| in % with each value anywhere
// within half a digit unit of its printed text
std::pair<double, double> rounding_range(double own, double kit, double own_unit, double kit_unit) {
    const double own_half = own_unit / 2, kit_half = kit_unit / 2;
    const double low_gap = own - own_half - (kit + kit_half), high_gap = own + own_half - (kit - kit_half);
    const bool gap_spans_zero = low_gap <= 0.0 && high_gap >= 0.0;
    const double least_gap    = gap_spans_zero ? 0.0 : std::min(std::abs(low_gap), std::abs(high_gap));
    const double greatest_gap = std::max(std::abs(low_gap), std::abs(high_gap));

    const double low_kit = kit - kit_half, high_kit = kit + kit_half;
    const double least_kit = low_kit <= 0.0 && high_kit >= 0.0 ? 0.0 : std::min(std::abs(low_kit), std::abs(high_kit));
    const double greatest_kit = std::max(std::abs(low_kit), std::abs(high_kit));
    const double greatest =
        least_kit > 0.0 ? 100.0 * greatest_gap / least_kit : std::numeric_limits<double>::infinity();
    return {100.0 * least_gap / greatest_kit, greatest};
}

KitMedian median_entry(const std::string& cell, const std::vector<const KitEntry*>& entries) {
    std::vector<double> errors, least, greatest;
    for (const KitEntry* entry : entries) {
        errors.push_back(kit_error_pct(entry->own_ps, entry->kit_ps));
        least.push_back(entry->least_pct);
        greatest.push_back(entry->greatest_pct);
    }
    KitMedian median;
    median.cell         = cell;
    median.entries      = entries.size();
    median.median_pct   = median_of(errors);
    median.least_pct    = median_of(least);
    median.greatest_pct = median_of(greatest);
    return median;
}

}  // namespace

// ---------------------------------------------------------------------------
// Values
// ---------------------------------------------------------------------------

bool KitEntry::timing() const { return is_table_name(table); }

double kit_error_pct(double own_ps, double kit_ps) { return 100.0 * std::abs(own_ps - kit_ps) / std::abs(kit_ps); }

double median_of(std::vector<double> values) {
    if (values.empty()) return std::numeric_limits<double>::quiet_NaN();
    const std::size_t middle = values.size() / 2;
    std::nth_element(values.begin(), values.begin() + middle, values.end());
    const double upper = values[middle];
    if (values.size() % 2 == 1) return upper;
    const double lower = *std::max_element(values.begin(), values.begin() + middle);
    return (lower + upper) / 2;
}

double last_digit_unit(const std::string& text) {
    plain_number(text);
    const std::size_t mark = text.find_first_of("eE");
    const std::string mantissa = text.substr(0, mark);
    const std::size_t point = mantissa.find('.');
    const int decimals = point == std::string::npos ? 0 : static_cast<int>(mantissa.size() - point - 1);
    const int exponent = mark == std::string::npos ? 0 : static_cast<int>(plain_number(text.substr(mark + 1)));
    return std::pow(10.0, exponent - decimals);
}

// ---------------------------------------------------------------------------
// Reference CSV
// ---------------------------------------------------------------------------

std::string kit_reference_path(const std::string& signoff_folder) {
    const std::string models = signoff_folder + "/models";
    const std::string path   = models + "/reference." + kit_corner + ".csv";
    if (fs::exists(path)) return path;

    std::set<std::string> corners;
    std::error_code error;
    if (fs::is_directory(models, error))
        for (const auto& file : fs::directory_iterator(models, error)) {
            const std::string name = file.path().filename().string();
            if (starts_with(name, "reference.") && name.size() > 14 && name.compare(name.size() - 4, 4, ".csv") == 0)
                corners.insert(name.substr(10, name.size() - 14));
        }
    if (corners.empty())
        throw InputError(path + ": missing, and " + models + " holds no reference CSV of any corner, so the " +
                         "sign-off compared no corner with the kit");
    std::string listed;
    for (const auto& corner : corners) listed += (listed.empty() ? "" : ", ") + corner;
    throw InputError(path + ": missing; the sign-off's reference CSVs are of " + listed + " only, without " +
                     kit_corner);
}

ReferenceTable read_reference_csv(const std::string& path) {
    if (!fs::exists(path)) throw InputError(path + ": missing (the sign-off writes it)");
    ReferenceTable table;
    table.path = path;

    std::vector<std::string> lines = split_lines(read_file_bytes(path));
    for (auto& line : lines)
        if (!line.empty() && line.back() == '\r') line.pop_back();
    if (lines.empty() || lines.front() != csv_header)
        throw InputError(path + ":1: the header is not " + std::string(csv_header));

    for (std::size_t at = 1; at < lines.size(); ++at) {
        const std::string place = path + ":" + std::to_string(at + 1) + ": ";
        const std::vector<std::string> fields = split_on(lines[at], ',');
        if (fields.size() != 7 || lines[at].find('"') != std::string::npos)
            throw InputError(place + "unparsed line, not seven plain fields: " + lines[at]);
        for (std::size_t field = 0; field < 5; ++field)
            if (fields[field].empty()) throw InputError(place + "unparsed line, an empty field: " + lines[at]);

        KitEntry entry;
        entry.cell  = fields[0];
        entry.arc   = fields[1];
        entry.table = fields[3];
        if (!is_table_name(entry.table) && !constraint_tables.count(entry.table))
            throw InputError(place + "unparsed line, unknown table " + entry.table);
        try {
            entry.own_ps = plain_number(fields[5]);
            entry.kit_ps = plain_number(fields[6]);
            const auto range =
                rounding_range(entry.own_ps, entry.kit_ps, last_digit_unit(fields[5]), last_digit_unit(fields[6]));
            entry.least_pct    = range.first;
            entry.greatest_pct = range.second;
        } catch (const InputError& error) {
            throw InputError(place + "unparsed line, " + error.what());
        }
        if (entry.kit_ps == 0.0) throw InputError(place + "kit_ps is zero, so the relative error is undefined");
        table.entries.push_back(entry);
    }
    if (std::none_of(table.entries.begin(), table.entries.end(), [](const KitEntry& entry) { return entry.timing(); }))
        throw InputError(path + ": holds no delay or slew entry");
    return table;
}

// ---------------------------------------------------------------------------
// Medians
// ---------------------------------------------------------------------------

KitComparison compare_with_kit(const ReferenceTable& table, const std::vector<std::string>& cells) {
    std::map<std::string, std::vector<const KitEntry*>> by_cell;
    std::vector<const KitEntry*> every;
    KitComparison comparison;
    for (const auto& entry : table.entries) {
        if (std::find(cells.begin(), cells.end(), entry.cell) == cells.end())
            throw InputError(table.path + ": cell " + entry.cell +
                             " is not among the cells of the sign-off configuration");
        if (!entry.timing()) {
            ++comparison.constraint_entries;
            continue;
        }
        by_cell[entry.cell].push_back(&entry);
        every.push_back(&entry);
    }
    for (const auto& cell : cells) comparison.cells.push_back(median_entry(cell, by_cell[cell]));
    comparison.library = median_entry("", every);
    return comparison;
}

}  // namespace keld
