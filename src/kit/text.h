// ---------------------------------------------------------------------------
// text.h  Small text helpers shared by the readers, checks and runner
// ---------------------------------------------------------------------------
#pragma once

#include <cctype>
#include <string>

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

// A kit cell's name after its library prefix: sky130_fd_sc_hd__clkinv_8 gives clkinv_8
inline std::string short_name(const std::string& cell) {
    const auto split = cell.rfind("__");
    return split == std::string::npos ? cell : cell.substr(split + 2);
}

}  // namespace keld
