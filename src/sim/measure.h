// ---------------------------------------------------------------------------
// measure.h  Strict reading of ngspice logs and KELD lines
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

// ---------------------------------------------------------------------------
// KELD result lines
// ---------------------------------------------------------------------------

// Keys whose values are words. Every other key must hold a finite number.
bool is_text_key(const std::string& key);

// A line of the form "KELD key=value key=value ...".
struct MeasureLine {
    std::string deck;                            // deck name, for messages
    std::size_t index = 0;                       // 1-based among the deck's KELD lines
    std::string source;                          // the line as printed
    std::map<std::string, std::string> fields;

    // Throws RunError naming deck, line and key when missing or not finite.
    double number(const std::string& key) const;

    // Throws RunError naming deck, line and key when missing.
    const std::string& word(const std::string& key) const;
};

// Checks form and numbers only. Throws RunError on a line that does not start
// with "KELD", holds no field, a token without a key, a repeated key, an empty
// value, or a value of a numeric key that is not a finite number.
std::vector<MeasureLine> parse_measure_lines(const std::vector<std::string>& lines,
                                             const std::string& deck_name);

// Count and form of a deck's KELD lines. Throws RunError.
void check_measure_lines(const std::vector<std::string>& lines, std::size_t planned_lines,
                         const std::string& deck_name);

// ---------------------------------------------------------------------------
// ngspice log
// ---------------------------------------------------------------------------

struct LogLine {
    std::size_t number = 0;                      // 1-based line of the log
    std::string text;
};

// True for a line that reports an error, a failed measurement or a missing
// vector, file or model.
bool is_error_line(const std::string& line);

// Lines starting with "KELD", in order, trailing blanks removed.
std::vector<std::string> keld_lines_of(const std::string& log);

// KELD lines printed before the given 1-based log line.
std::size_t keld_lines_before(const std::string& log, std::size_t line_number);

// Every error line of the log, in order.
std::vector<LogLine> error_lines_of(const std::string& log);

// Error lines, then count and form of the KELD lines. Returns the KELD lines,
// throws RunError on the first fault.
std::vector<std::string> check_log(const std::string& log, std::size_t planned_lines,
                                   const std::string& deck_name);

}  // namespace keld
