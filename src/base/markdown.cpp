// ---------------------------------------------------------------------------
// markdown.cpp  Markdown pipe tables of the reports
// ---------------------------------------------------------------------------
#include "base/markdown.h"

#include <utility>

namespace keld {

namespace {

std::string table_line(const std::vector<std::string>& cells) {
    std::string line = "|";
    for (const auto& cell : cells) line += " " + markdown_cell(cell) + " |";
    return line + "\n";
}

}  // namespace

std::string markdown_cell(const std::string& text) {
    std::string cell;
    for (char c : text) {
        if (c == '|') cell += "\\|";
        else cell += c;
    }
    return cell;
}

MarkdownTable::MarkdownTable(std::vector<std::string> header) : header_(std::move(header)) {
    if (header_.empty()) throw InputError("Markdown table: the header has no column");
}

MarkdownTable& MarkdownTable::add_row(const std::vector<std::string>& cells) {
    if (cells.size() != header_.size())
        throw InputError("Markdown table headed " + header_.front() + ": row " + std::to_string(rows_.size() + 1) +
                         " has " +
                         std::to_string(cells.size()) + " cells, but the header has " +
                         std::to_string(header_.size()));
    rows_.push_back(cells);
    return *this;
}

std::string MarkdownTable::text() const {
    std::string text = table_line(header_);
    text += "|";
    for (std::size_t column = 0; column < header_.size(); ++column) text += "---|";
    text += "\n";
    for (const auto& row : rows_) text += table_line(row);
    return text;
}

}  // namespace keld
