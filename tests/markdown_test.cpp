// ---------------------------------------------------------------------------
// markdown_test.cpp  Markdown pipe tables
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "base/markdown.h"
#include "test_support.h"

namespace {

using namespace keld;

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

TEST(Markdown, SmallTableAsWritten) {
    MarkdownTable table({"Deck", "Largest difference"});
    table.add_row({"divisor 10", "0.274%"});
    table.add_row({"reference", ""});
    EXPECT_EQ(table.text(),
              "| Deck | Largest difference |\n"
              "|---|---|\n"
              "| divisor 10 | 0.274% |\n"
              "| reference |  |\n");
}

TEST(Markdown, FiveColumnsWithAnEmptyCell) {
    MarkdownTable table({"Deck", "Largest difference", "At", "Time points", "Share of the reference's"});
    table.add_row({"reference", "", "at 1 ns", "400", "100%"});
    EXPECT_EQ(table.text(),
              "| Deck | Largest difference | At | Time points | Share of the reference's |\n"
              "|---|---|---|---|---|\n"
              "| reference |  | at 1 ns | 400 | 100% |\n");
}

TEST(Markdown, HeaderAloneHasItsRule) {
    EXPECT_EQ(MarkdownTable({"Entry"}).text(), "| Entry |\n|---|\n");
}

TEST(Markdown, PipeInACellIsEscaped) {
    MarkdownTable table({"Item", "Text"});
    table.add_row({"a|b", "x || y"});
    EXPECT_EQ(table.text(), "| Item | Text |\n|---|---|\n| a\\|b | x \\|\\| y |\n");
}

TEST(Markdown, RowOneCellShortFails) {
    MarkdownTable table({"A", "B", "C"});
    const std::string message = error_of([&] { table.add_row({"1", "2"}); });
    EXPECT_TRUE(holds(message, "row 1 has 2 cells, but the header has 3")) << message;
    EXPECT_EQ(table.rows(), 0u);
}

TEST(Markdown, RowOneCellLongFails) {
    MarkdownTable table({"A", "B", "C"});
    table.add_row({"1", "2", "3"});
    const std::string message = error_of([&] { table.add_row({"1", "2", "3", "4"}); });
    EXPECT_TRUE(holds(message, "row 2 has 4 cells, but the header has 3")) << message;
    EXPECT_EQ(table.rows(), 1u);
}

TEST(Markdown, NoColumnFails) {
    const std::string message = error_of([] { MarkdownTable table({}); });
    EXPECT_TRUE(holds(message, "no column")) << message;
}

}  // namespace
