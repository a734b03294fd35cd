// ---------------------------------------------------------------------------
// text.h  Small text helpers of every stage
// ---------------------------------------------------------------------------
#pragma once

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

inline bool is_blank(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

inline std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

inline std::string trim_right(const std::string& text) {
    std::size_t end = text.size();
    while (end > 0 && is_blank(text[end - 1])) --end;
    return text.substr(0, end);
}

inline std::string trim(const std::string& text) {
    std::size_t begin = 0;
    while (begin < text.size() && is_blank(text[begin])) ++begin;
    return trim_right(text.substr(begin));
}

inline bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

// Lines without their line ends; no empty line is added after a final line end
inline std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::size_t begin = 0;
    while (begin < text.size()) {
        std::size_t end = text.find('\n', begin);
        if (end == std::string::npos) end = text.size();
        lines.push_back(text.substr(begin, end - begin));
        begin = end + 1;
    }
    return lines;
}

// Fields between separators; an empty field at either end is kept, so
// ",a," gives "", "a" and ""
inline std::vector<std::string> split_on(const std::string& text, char separator) {
    std::vector<std::string> fields;
    std::size_t begin = 0;
    for (;;) {
        const std::size_t end = text.find(separator, begin);
        fields.push_back(text.substr(begin, end == std::string::npos ? std::string::npos : end - begin));
        if (end == std::string::npos) return fields;
        begin = end + 1;
    }
}

// Each line followed by a line end
inline std::string joined_lines(const std::vector<std::string>& lines) {
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    return text;
}

// A finite decimal number filling the whole text. Hexadecimal, infinite and
// NaN texts are refused, because strtod takes them. Throws InputError.
inline double plain_number(const std::string& text) {
    if (text.empty() || is_blank(text.front()) || text.find_first_of("xXnNiI") != std::string::npos)
        throw InputError("'" + text + "' is no number");
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value)) throw InputError("'" + text + "' is no number");
    return value;
}

// One number printed by a printf pattern of one double ("%.4f", "%g")
inline std::string formatted(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// ---------------------------------------------------------------------------
// Limits in messages
// ---------------------------------------------------------------------------

// A share as a percentage, 0.03 gives "3%"
inline std::string percent_text(double share) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%g%%", 100 * share);
    return buffer;
}

// A time in ns written in ps, 0.0012 gives "1.2 ps"
inline std::string picoseconds_text(double ns) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%g ps", 1000 * ns);
    return buffer;
}

}  // namespace keld
