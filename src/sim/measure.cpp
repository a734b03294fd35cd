// ---------------------------------------------------------------------------
// measure.cpp  Strict reading of ngspice logs and KELD lines
// ---------------------------------------------------------------------------
#include "sim/measure.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>

#include "base/errors.h"
#include "base/text.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Text helpers
// ---------------------------------------------------------------------------

bool is_keld_line(const std::string& line) {
    return starts_with(line, "KELD") && (line.size() == 4 || is_blank(line[4]));
}

std::vector<std::string> split_blanks(const std::string& text) {
    std::vector<std::string> tokens;
    std::size_t i = 0;
    while (i < text.size()) {
        while (i < text.size() && is_blank(text[i])) ++i;
        const std::size_t begin = i;
        while (i < text.size() && !is_blank(text[i])) ++i;
        if (i > begin) tokens.push_back(text.substr(begin, i - begin));
    }
    return tokens;
}

bool finite_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

// Log lines with their numbers. ngspice rewrites its progress line with a
// carriage return, so each part between returns is a line of its own.
template <typename Visit>
void for_each_log_line(const std::string& log, Visit visit) {
    std::size_t number = 0;
    std::size_t begin  = 0;
    while (begin < log.size()) {
        std::size_t end = log.find('\n', begin);
        if (end == std::string::npos) end = log.size();
        ++number;

        std::size_t part = begin;
        while (part <= end) {
            std::size_t part_end = log.find('\r', part);
            if (part_end == std::string::npos || part_end > end) part_end = end;
            const std::string text = trim_right(log.substr(part, part_end - part));
            if (!text.empty()) visit(number, text);
            part = part_end + 1;
        }
        begin = end + 1;
    }
}

[[noreturn]] void line_fault(const std::string& deck, std::size_t index, const std::string& source,
                             const std::string& cause) {
    throw RunError("deck " + deck + ", KELD line " + std::to_string(index) + " (" + source +
                   "): " + cause);
}

}  // namespace

// ---------------------------------------------------------------------------
// KELD result lines
// ---------------------------------------------------------------------------

bool is_text_key(const std::string& key) {
    static const std::set<std::string> text_keys = {"arc", "state", "edge", "pin"};
    return text_keys.count(key) != 0;
}

double MeasureLine::number(const std::string& key) const {
    const auto found = fields.find(key);
    if (found == fields.end()) line_fault(deck, index, source, "no key '" + key + "'");
    double value = 0.0;
    if (!finite_number(found->second, value))
        line_fault(deck, index, source,
                   "key '" + key + "' holds '" + found->second + "', not a finite number");
    return value;
}

const std::string& MeasureLine::word(const std::string& key) const {
    const auto found = fields.find(key);
    if (found == fields.end()) line_fault(deck, index, source, "no key '" + key + "'");
    return found->second;
}

std::vector<MeasureLine> parse_measure_lines(const std::vector<std::string>& lines,
                                             const std::string& deck_name) {
    std::vector<MeasureLine> parsed;
    parsed.reserve(lines.size());
    for (std::size_t i = 0; i < lines.size(); ++i) {
        MeasureLine line;
        line.deck   = deck_name;
        line.index  = i + 1;
        line.source = trim_right(lines[i]);
        if (!is_keld_line(line.source))
            line_fault(deck_name, line.index, line.source, "does not start with KELD");

        const auto tokens = split_blanks(line.source.substr(4));
        if (tokens.empty()) line_fault(deck_name, line.index, line.source, "holds no field");

        for (const auto& token : tokens) {
            const std::size_t equals = token.find('=');
            if (equals == std::string::npos || equals == 0)
                line_fault(deck_name, line.index, line.source,
                           "token '" + token + "' is not key=value");
            const std::string key   = token.substr(0, equals);
            const std::string value = token.substr(equals + 1);

            if (line.fields.count(key) != 0)
                line_fault(deck_name, line.index, line.source, "key '" + key + "' appears twice");
            if (value.empty())
                line_fault(deck_name, line.index, line.source, "key '" + key + "' is empty");
            double number = 0.0;
            if (!is_text_key(key) && !finite_number(value, number))
                line_fault(deck_name, line.index, line.source,
                           "key '" + key + "' holds '" + value + "', not a finite number");

            line.fields.emplace(key, value);
        }
        parsed.push_back(std::move(line));
    }
    return parsed;
}

void check_measure_lines(const std::vector<std::string>& lines, std::size_t planned_lines,
                         const std::string& deck_name) {
    if (lines.size() != planned_lines)
        throw RunError("deck " + deck_name + ": " + std::to_string(lines.size()) +
                       " KELD lines printed, " + std::to_string(planned_lines) + " planned");
    parse_measure_lines(lines, deck_name);
}

// ---------------------------------------------------------------------------
// ngspice log
// ---------------------------------------------------------------------------

bool is_error_line(const std::string& line) {
    const std::string text = lower(trim(line));
    if (text.empty() || is_keld_line(line)) return false;
    if (starts_with(text, "note:") || starts_with(text, "**")) return false;

    static const char* const faults[] = {
        "error",          "can't find",    "cannot find",         "could not find",
        "no such",        "not available", "timestep too small",  "aborted",
    };
    for (const char* fault : faults)
        if (text.find(fault) != std::string::npos) return true;

    // Only the echo of a failed measurement counts as a failure. ngspice also
    // prints "Warning: Dynamic gmin stepping failed" and then tries another
    // method, and it prints an Error line when every method fails.
    return starts_with(text, "meas") && text.find("failed") != std::string::npos;
}

std::vector<std::string> keld_lines_of(const std::string& log) {
    std::vector<std::string> lines;
    for_each_log_line(log, [&](std::size_t, const std::string& text) {
        if (is_keld_line(text)) lines.push_back(text);
    });
    return lines;
}

std::size_t keld_lines_before(const std::string& log, std::size_t line_number) {
    std::size_t count = 0;
    for_each_log_line(log, [&](std::size_t number, const std::string& text) {
        if (number < line_number && is_keld_line(text)) ++count;
    });
    return count;
}

std::vector<LogLine> error_lines_of(const std::string& log) {
    std::vector<LogLine> errors;
    for_each_log_line(log, [&](std::size_t number, const std::string& text) {
        if (is_error_line(text)) errors.push_back({number, trim(text)});
    });
    return errors;
}

std::vector<std::string> check_log(const std::string& log, std::size_t planned_lines,
                                   const std::string& deck_name) {
    const auto errors = error_lines_of(log);
    if (!errors.empty()) {
        std::string message = "deck " + deck_name + ": ngspice log line " +
                              std::to_string(errors.front().number) + ": " + errors.front().text;
        if (errors.size() > 1)
            message += ", " + std::to_string(errors.size() - 1) + " more error lines";
        throw RunError(message);
    }

    auto lines = keld_lines_of(log);
    check_measure_lines(lines, planned_lines, deck_name);
    return lines;
}

}  // namespace keld
