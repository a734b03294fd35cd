// ---------------------------------------------------------------------------
// derate_table.cpp  Derate tables over lifetime and data probability
// ---------------------------------------------------------------------------
#include "derate/derate_table.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "ageing/nbti.h"
#include "base/files.h"
#include "base/text.h"

namespace keld {

namespace {

const char* const column_line = "edge\tyears\tdata_probability\tratio\tarc\tstate\tfresh_ns\taged_ns";

std::string list_text(const std::vector<double>& values) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : " ") + formatted("%.10g", value);
    return text;
}

[[noreturn]] void table_fault(const DerateTable& table, const std::string& cause) {
    throw InputError("derate table of " + table.cell + " " + table.edge + " at " + formatted("%.10g", table.temperature_c) +
                     " C: " + cause);
}

void check_axis(const DerateTable& table, const std::vector<double>& axis, const std::string& name) {
    if (axis.size() < 2) table_fault(table, name + " axis has fewer than two entries");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i])) table_fault(table, name + " entry " + std::to_string(i) + " is not finite");
        if (i > 0 && !(axis[i] > axis[i - 1])) table_fault(table, name + " axis is not ascending at " + formatted("%.10g", axis[i]));
    }
}

// Index of the interval holding value, whose ends are entries i and i + 1
std::size_t interval_of(const std::vector<double>& axis, double value) {
    std::size_t i = 0;
    while (i + 2 < axis.size() && value > axis[i + 1]) ++i;
    return i;
}

}  // namespace

// ---------------------------------------------------------------------------
// Axes
// ---------------------------------------------------------------------------

const std::vector<double>& derate_years() {
    static const std::vector<double> years = {1, 2, 3, 5, 7, 10, 15};
    return years;
}

const std::vector<double>& derate_data_probabilities() {
    static const std::vector<double> probabilities = {0, 0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 0.9, 0.95, 0.99, 1};
    return probabilities;
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

void check_derate_table(const DerateTable& table) {
    if (table.cell.empty()) table_fault(table, "no cell is named");
    if (table.edge != "rise" && table.edge != "fall") table_fault(table, "edge '" + table.edge + "' is not rise or fall");
    if (!(table.exponent_n > 0) || !std::isfinite(table.exponent_n)) table_fault(table, "exponent n is not positive");
    check_axis(table, table.years, "lifetime");
    check_axis(table, table.data_probabilities, "data probability");
    if (!(table.years.front() > 0)) table_fault(table, "a lifetime is not positive");
    if (table.data_probabilities.front() < 0 || table.data_probabilities.back() > 1)
        table_fault(table, "a data probability lies outside [0, 1]");
    if (std::find(table.data_probabilities.begin(), table.data_probabilities.end(), 0.5) ==
        table.data_probabilities.end())
        table_fault(table, "DP 0.5 is not an entry, so an interval would straddle it");
    if (table.entries.size() != table.years.size()) table_fault(table, "rows do not match the lifetimes");
    for (std::size_t y = 0; y < table.entries.size(); ++y) {
        if (table.entries[y].size() != table.data_probabilities.size())
            table_fault(table, "entries at " + formatted("%.10g", table.years[y]) + " years do not match the data probabilities");
        for (std::size_t d = 0; d < table.entries[y].size(); ++d) {
            const DerateEntry& entry = table.entries[y][d];
            if (!(entry.ratio > 0) || !std::isfinite(entry.ratio))
                table_fault(table, "ratio at " + formatted("%.10g", table.years[y]) + " years, DP " +
                                       formatted("%.10g", table.data_probabilities[d]) + " is not a positive number");
        }
    }
}

std::string derate_file_text(const std::vector<DerateTable>& tables, const std::string& generator) {
    if (tables.empty()) throw InputError("derate file: no table to write");
    const DerateTable& first = tables.front();
    for (const auto& table : tables) {
        check_derate_table(table);
        if (table.cell != first.cell || table.temperature_c != first.temperature_c || table.years != first.years ||
            table.data_probabilities != first.data_probabilities ||
            table.stress_temperature_c != first.stress_temperature_c || table.exponent_n != first.exponent_n ||
            table.parameter_sha256 != first.parameter_sha256)
            table_fault(table, "its cell, temperature, axes or parameters differ from the first table of the file");
    }
    std::ostringstream out;
    out << "# KELD derate table of " << first.cell << ", written by " << generator << "\n";
    out << "# Largest aged-over-fresh delay ratio of the cell's ratio classes at each arc's reference point\n";
    out << "# cell\t" << first.cell << "\n";
    out << "# temperature_c\t" << formatted("%.10g", first.temperature_c) << "\n";
    out << "# stress_temperature_c\t" << formatted("%.10g", first.stress_temperature_c) << "\n";
    out << "# exponent_n\t" << formatted("%.10g", first.exponent_n) << "\n";
    out << "# parameter_file\t" << first.parameter_file << "\n";
    out << "# parameter_sha256\t" << first.parameter_sha256 << "\n";
    out << "# " << assumed_notice << "\n";
    out << "# years\t" << list_text(first.years) << "\n";
    out << "# data_probability\t" << list_text(first.data_probabilities) << "\n";
    out << "# Scenarios: every input at one data probability. Read between entries with weights in years^n and\n";
    out << "# in DP^n below DP 0.5, (1 - DP)^n above it (keld derate).\n";
    out << column_line << "\n";
    for (const auto& table : tables)
        for (std::size_t y = 0; y < table.years.size(); ++y)
            for (std::size_t d = 0; d < table.data_probabilities.size(); ++d) {
                const DerateEntry& entry = table.at(y, d);
                out << table.edge << "\t" << formatted("%.10g", table.years[y]) << "\t"
                    << formatted("%.10g", table.data_probabilities[d]) << "\t" << formatted("%.10g", entry.ratio) << "\t"
                    << entry.arc << "\t" << (entry.state.empty() ? "-" : entry.state) << "\t"
                    << formatted("%.10g", entry.fresh_ns) << "\t" << formatted("%.10g", entry.aged_ns) << "\n";
            }
    return out.str();
}

std::vector<DerateTable> read_derate_file(const std::string& path) {
    return parse_derate_text(read_file_bytes(path), path);
}

std::vector<DerateTable> parse_derate_text(const std::string& text, const std::string& source) {
    std::map<std::string, std::string> header;
    std::map<std::string, DerateTable> by_edge;
    std::vector<std::string> edges;
    std::set<std::string> seen;
    bool columns = false;
    DerateTable base;
    const std::vector<std::string> lines = split_lines(text);
    auto fault = [&](std::size_t number, const std::string& cause) -> InputError {
        return InputError(source + ":" + std::to_string(number) + ": " + cause);
    };
    auto axis_of = [&](const std::string& key, std::size_t number) {
        std::vector<double> axis;
        std::istringstream in(header.at(key));
        std::string word;
        try {
            while (in >> word) axis.push_back(plain_number(word));
        } catch (const InputError& error) {
            throw fault(number, key + ": " + error.what());
        }
        return axis;
    };
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::size_t number = i + 1;
        const std::string& line = lines[i];
        if (line.empty()) continue;

        // header lines
        if (starts_with(line, "# ")) {
            const std::vector<std::string> fields = split_on(line.substr(2), '\t');
            if (fields.size() == 2) header[fields[0]] = fields[1];
            continue;
        }
        if (line == column_line) {
            for (const char* key : {"cell", "temperature_c", "stress_temperature_c", "exponent_n", "parameter_file",
                                    "parameter_sha256", "years", "data_probability"})
                if (!header.count(key)) throw fault(number, std::string("header line '") + key + "' is missing");
            try {
                base.cell                 = header.at("cell");
                base.temperature_c        = plain_number(header.at("temperature_c"));
                base.stress_temperature_c = plain_number(header.at("stress_temperature_c"));
                base.exponent_n           = plain_number(header.at("exponent_n"));
            } catch (const InputError& error) {
                throw fault(number, error.what());
            }
            base.parameter_file     = header.at("parameter_file");
            base.parameter_sha256   = header.at("parameter_sha256");
            base.years              = axis_of("years", number);
            base.data_probabilities = axis_of("data_probability", number);
            columns = true;
            continue;
        }
        if (!columns) throw fault(number, "a row before the column line");

        // rows
        const std::vector<std::string> fields = split_on(line, '\t');
        if (fields.size() != 8) throw fault(number, "expected 8 fields, found " + std::to_string(fields.size()));
        const std::string& edge = fields[0];
        if (edge != "rise" && edge != "fall") throw fault(number, "edge '" + edge + "' is not rise or fall");
        double years = 0, probability = 0;
        DerateEntry entry;
        try {
            years          = plain_number(fields[1]);
            probability    = plain_number(fields[2]);
            entry.ratio    = plain_number(fields[3]);
            entry.fresh_ns = plain_number(fields[6]);
            entry.aged_ns  = plain_number(fields[7]);
        } catch (const InputError& error) {
            throw fault(number, error.what());
        }
        entry.arc   = fields[4];
        entry.state = fields[5];
        const auto y = std::find(base.years.begin(), base.years.end(), years);
        const auto d = std::find(base.data_probabilities.begin(), base.data_probabilities.end(), probability);
        if (y == base.years.end() || d == base.data_probabilities.end())
            throw fault(number, "scenario " + fields[1] + " years, DP " + fields[2] + " is not on the header's axes");
        const std::string key = edge + " " + fields[1] + " " + fields[2];
        if (!seen.insert(key).second) throw fault(number, "scenario " + key + " is repeated");
        if (!by_edge.count(edge)) {
            DerateTable table = base;
            table.edge = edge;
            table.entries.assign(base.years.size(), std::vector<DerateEntry>(base.data_probabilities.size()));
            by_edge[edge] = table;
            edges.push_back(edge);
        }
        by_edge[edge].entries[static_cast<std::size_t>(y - base.years.begin())]
                             [static_cast<std::size_t>(d - base.data_probabilities.begin())] = entry;
    }
    if (!columns) throw InputError(source + ": no column line '" + std::string(column_line) + "'");
    if (edges.empty()) throw InputError(source + ": no table rows");
    std::vector<DerateTable> tables;
    for (const auto& edge : edges) {
        const DerateTable& table = by_edge.at(edge);
        const std::size_t expected = table.years.size() * table.data_probabilities.size();
        std::size_t found = 0;
        for (const auto& key : seen) found += starts_with(key, edge + " ") ? 1 : 0;
        if (found != expected)
            throw InputError(source + ": " + edge + " table holds " + std::to_string(found) + " of its " +
                             std::to_string(expected) + " entries");
        try {
            check_derate_table(table);
        } catch (const InputError& error) {
            throw InputError(source + ": " + error.what());
        }
        tables.push_back(table);
    }
    return tables;
}

// ---------------------------------------------------------------------------
// Reading rule
// ---------------------------------------------------------------------------

double lifetime_weight(double low, double high, double years, double n) {
    return (std::pow(years, n) - std::pow(low, n)) / (std::pow(high, n) - std::pow(low, n));
}

double probability_weight(double low, double high, double data_probability, double n) {
    if (high <= 0.5)
        return (std::pow(data_probability, n) - std::pow(low, n)) / (std::pow(high, n) - std::pow(low, n));
    if (low >= 0.5)
        return (std::pow(1 - low, n) - std::pow(1 - data_probability, n)) / (std::pow(1 - low, n) - std::pow(1 - high, n));
    throw InputError("DP interval " + formatted("%.10g", low) + " to " + formatted("%.10g", high) + " straddles DP 0.5");
}

double read_derate(const DerateTable& table, double years, double data_probability) {
    check_derate_table(table);
    const std::string scenario = formatted("%.10g", years) + " years, DP " + formatted("%.10g", data_probability);
    if (!(years > 0) || !std::isfinite(years)) table_fault(table, "lifetime of " + scenario + " is not positive");
    if (!(data_probability >= 0 && data_probability <= 1))
        table_fault(table, "data probability of " + scenario + " lies outside [0, 1]");
    if (years < table.years.front() || years > table.years.back())
        table_fault(table, scenario + " lies outside the table's lifetimes, " + formatted("%.10g", table.years.front()) +
                               " to " + formatted("%.10g", table.years.back()) + " years");
    if (data_probability < table.data_probabilities.front() || data_probability > table.data_probabilities.back())
        table_fault(table, scenario + " lies outside the table's data probabilities");

    const std::size_t y = interval_of(table.years, years);
    const std::size_t d = interval_of(table.data_probabilities, data_probability);
    const double n  = table.exponent_n;
    const double wy = lifetime_weight(table.years[y], table.years[y + 1], years, n);
    const double wd = probability_weight(table.data_probabilities[d], table.data_probabilities[d + 1], data_probability, n);
    const double low  = (1 - wd) * table.at(y, d).ratio + wd * table.at(y, d + 1).ratio;
    const double high = (1 - wd) * table.at(y + 1, d).ratio + wd * table.at(y + 1, d + 1).ratio;
    return (1 - wy) * low + wy * high;
}

// ---------------------------------------------------------------------------
// Worst over data probabilities
// ---------------------------------------------------------------------------

std::pair<double, double> worst_over_data_probability(const std::vector<std::pair<double, double>>& readings) {
    if (readings.empty()) throw InputError("worst derate: no reading to choose from");
    std::pair<double, double> worst = readings.front();
    for (const auto& reading : readings) {
        if (!std::isfinite(reading.second))
            throw InputError("worst derate: the ratio at DP " + formatted("%.10g", reading.first) + " is not finite");
        if (reading.second > worst.second) worst = reading;
    }
    return worst;
}

std::pair<double, double> worst_derate(const DerateTable& table, double years) {
    std::vector<std::pair<double, double>> readings;
    for (double probability : table.data_probabilities)
        readings.push_back({probability, read_derate(table, years, probability)});
    return worst_over_data_probability(readings);
}

}  // namespace keld
