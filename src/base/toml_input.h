// ---------------------------------------------------------------------------
// toml_input.h  Parsing and key checks of KELD's TOML files
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>

#include <toml++/toml.hpp>

#include "base/errors.h"
#include "base/files.h"

namespace keld {

// File and line of a TOML node or key, or the file alone where none is known
template <typename Located>
std::string toml_place(const std::string& path, const Located& located) {
    const auto line = located.source().begin.line;
    return line > 0 ? path + ":" + std::to_string(line) : path;
}

// The whole document; a syntax error names the file and its line
inline toml::table parse_toml(const std::string& text, const std::string& path) {
    try {
        return toml::parse(text, path);
    } catch (const toml::parse_error& error) {
        throw InputError(toml_place(path, error) + ": garbled TOML: " + std::string(error.description()));
    }
}

inline toml::table read_toml_file(const std::string& path) { return parse_toml(read_file_bytes(path), path); }

// Every key of the table must be known; prefix names the table, as in "library."
inline void reject_unknown_keys(const std::string& path, const toml::table& table,
                                const std::set<std::string>& known, const std::string& prefix) {
    for (const auto& [key, value] : table) {
        (void)value;
        if (!known.count(std::string(key.str())))
            throw InputError(toml_place(path, key) + ": unknown entry " + prefix + std::string(key.str()));
    }
}

}  // namespace keld
