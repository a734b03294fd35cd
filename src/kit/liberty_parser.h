// ---------------------------------------------------------------------------
// liberty_parser.h  Liberty syntax tree and parser
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <vector>

namespace keld {

// ---------------------------------------------------------------------------
// Syntax tree
// ---------------------------------------------------------------------------

struct Attribute {
    std::string              name;
    std::vector<std::string> values;    // one for a simple attribute, one per argument otherwise
    std::vector<int>         lines;     // line of each value
    bool                     complex = false;
    int                      line    = 0;
};

struct Group {
    std::string              name;
    std::vector<std::string> args;
    int                      line = 0;
    std::vector<Attribute>   attributes;
    std::vector<Group>       groups;

    std::string label() const;
};

// Message prefix
inline std::string where(const std::string& path, int line) {
    return path + ":" + std::to_string(line) + ": ";
}

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

// The library group of text, read from path. Cells missing from wanted_cells,
// and groups within a cell other than pins, timing groups and their tables, are
// skipped with only their braces, strings and comments checked. Throws
// InputError with file and line.
Group parse_liberty(const std::string& text, const std::string& path,
                    const std::set<std::string>& wanted_cells);

}  // namespace keld
