// ---------------------------------------------------------------------------
// markdown.h  Markdown pipe tables of the reports
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

// A pipe table without padding: "| A | B |", "|---|---|", then one
// "| x | y |" line per row. A pipe in a cell is written as "\|", and an
// empty cell as two spaces between its pipes.
class MarkdownTable {
public:
    // Throws InputError for a table of no column
    explicit MarkdownTable(std::vector<std::string> header);

    // Throws InputError naming both counts when the row has another
    // number of cells than the header
    MarkdownTable& add_row(const std::vector<std::string>& cells);

    std::size_t columns() const { return header_.size(); }
    std::size_t rows() const { return rows_.size(); }

    // Header, rule and rows, each line ended by "\n"
    std::string text() const;

private:
    std::vector<std::string> header_;
    std::vector<std::vector<std::string>> rows_;
};

// A cell's text with every pipe escaped
std::string markdown_cell(const std::string& text);

}  // namespace keld
