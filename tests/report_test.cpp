// ---------------------------------------------------------------------------
// report_test.cpp  Library and kit comparison reports
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "base/files.h"
#include "report/arc_errors.h"
#include "report/kit_comparison.h"
#include "report/library_reports.h"
#include "report/signoff_run.h"
#include "test_support.h"

namespace {

using namespace keld;
namespace fs = std::filesystem;

const char* const nand2 = "sky130_fd_sc_hd__nand2_1";
const char* const nor2  = "sky130_fd_sc_hd__nor2_1";
const char* const aged  = "tt_125C_1v80_10y_dp50";

const ReportRecord record = {"abc1234", "2000-01-01 00:00:00 UTC", "keld report library"};

std::string case_file(const std::string& name) {
    return std::string(KELD_SOURCE_DIR) + "/tests/cases/report/" + name;
}

std::string fixture_file(const std::string& name) {
    return std::string(KELD_SOURCE_DIR) + "/tests/fixtures/report/" + name;
}

ArcItem timed_item(const std::string& arc, double table_ps, double least_ps, double greatest_ps) {
    ArcItem item;
    item.name       = std::string(nand2) + "/tt_025C_1v80/delay/" + arc;
    item.status     = "pass";
    item.cell       = nand2;
    item.corner     = "tt_025C_1v80";
    item.kind       = "delay";
    item.arc        = arc;
    item.table_ps   = table_ps;
    item.ngspice_ps = std::make_pair(least_ps, greatest_ps);
    return item;
}

std::string worst_arc(const std::vector<const ArcItem*>& items) {
    const auto worst = worst_error(items);
    return worst ? worst->item->arc : "";
}

// A sign-off folder in scratch space from case files: report.json from the
// given case, and the reference CSV under the given corner's name
std::string signoff_folder(const std::string& name, const std::string& report_case, const std::string& csv_case,
                           const std::string& csv_corner = "tt_025C_1v80") {
    const std::string folder = scratch_folder("report/" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    if (!report_case.empty()) fs::copy_file(case_file(report_case), folder + "/report.json");
    if (!csv_case.empty()) {
        fs::create_directories(folder + "/models");
        fs::copy_file(case_file(csv_case), folder + "/models/reference." + csv_corner + ".csv");
    }
    return folder;
}

// Runs the reports on the folder and returns the error; nothing may be written
std::string failure_of(const std::string& folder) {
    const std::string out = folder + "/out";
    const LibraryReportInputs inputs{case_file("signoff.toml"), folder};
    const std::string message = error_of([&] { write_library_reports(inputs, out, record); });
    EXPECT_FALSE(fs::exists(out + "/library.md"));
    EXPECT_FALSE(fs::exists(out + "/kit_comparison.md"));
    return message;
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Place of the last heading "## N." of a numbered section
std::size_t last_numbered_section(const std::string& text) {
    std::size_t last = std::string::npos;
    for (std::size_t at = text.find("\n## "); at != std::string::npos; at = text.find("\n## ", at + 1))
        if (at + 4 < text.size() && std::isdigit(static_cast<unsigned char>(text[at + 4]))) last = at + 1;
    return last;
}

// Sections in the order given, each found after the one before
void expect_in_order(const std::string& text, const std::vector<std::string>& parts) {
    std::size_t from = 0;
    for (const auto& part : parts) {
        const std::size_t at = text.find(part, from);
        ASSERT_NE(at, std::string::npos) << "'" << part << "' is missing or out of order";
        from = at + part.size();
    }
}

// ---------------------------------------------------------------------------
// Bound and worst item
// ---------------------------------------------------------------------------

TEST(Report, BoundSwapsAtFortyPicoseconds) {
    EXPECT_DOUBLE_EQ(arc_bound_ps(39.9), 2.0);
    EXPECT_DOUBLE_EQ(arc_bound_ps(40.0), 2.0);
    EXPECT_NEAR(arc_bound_ps(40.1), 2.005, 1e-12);
    EXPECT_NEAR(arc_bound_ps(-40.1), 2.005, 1e-12);
    EXPECT_DOUBLE_EQ(arc_bound_ps(0.0), 2.0);
}

TEST(Report, ErrorIsAgainstTheSlowestSideState) {
    const ArcError error = arc_error(timed_item("A-Y/fall", 120.0, 100.0, 114.0));
    ASSERT_TRUE(error.measured);
    EXPECT_NEAR(error.error_ps, 6.0, 1e-12);
    EXPECT_NEAR(error.error_pct, 100.0 * 6.0 / 114.0, 1e-12);
    EXPECT_NEAR(error.bound_share, 6.0 / 5.7, 1e-12);
}

TEST(Report, WorstOfUnequalItemsInBothOrders) {
    const ArcItem small = timed_item("A-Y/fall", 101.0, 99.0, 100.0);    // 1 ps of 5 ps
    const ArcItem large = timed_item("B-Y/fall", 93.0, 99.0, 100.0);     // -7 ps of 5 ps
    EXPECT_EQ(worst_arc({&small, &large}), "B-Y/fall");
    EXPECT_EQ(worst_arc({&large, &small}), "B-Y/fall");

    // Of equal items the first is taken
    const ArcItem twin = timed_item("C-Y/fall", 93.0, 99.0, 100.0);
    EXPECT_EQ(worst_arc({&large, &twin}), "B-Y/fall");
    EXPECT_EQ(worst_arc({&twin, &large}), "C-Y/fall");
    EXPECT_FALSE(worst_error({}).has_value());
}

// Just past the changeover each side takes its own bound. Below 40 ps the
// 2 ps floor holds, so 1.985 ps at 39.9 ps is 0.9925 of it; above, 5% holds,
// so 2.0 ps at 40.4 ps is 0.9901 of 2.02 ps. The floor alone would give the
// second 1.0 and pick it.
TEST(Report, WorstJustPastTheChangeoverBelow) {
    const ArcItem below = timed_item("A-Y/rise", 39.9 + 1.985, 39.0, 39.9);
    const ArcItem above = timed_item("B-Y/rise", 40.4 + 2.0, 40.0, 40.4);
    EXPECT_EQ(worst_arc({&below, &above}), "A-Y/rise");
    EXPECT_EQ(worst_arc({&above, &below}), "A-Y/rise");
}

// Here 1.96 ps at 39 ps is 0.98 of the floor, and 2.03 ps at 41 ps is 0.990
// of 2.05 ps. The 5% share alone would give the first 1.005 and pick it.
TEST(Report, WorstJustPastTheChangeoverAbove) {
    const ArcItem below = timed_item("A-Y/rise", 39.0 - 1.96, 38.0, 39.0);
    const ArcItem above = timed_item("B-Y/rise", 41.0 - 2.03, 40.0, 41.0);
    EXPECT_EQ(worst_arc({&below, &above}), "B-Y/rise");
    EXPECT_EQ(worst_arc({&above, &below}), "B-Y/rise");
}

TEST(Report, ItemWithoutNgspiceValueIsWorst) {
    ArcItem missing = timed_item("A-Y/rise", 40.0, 0.0, 0.0);
    missing.ngspice_ps.reset();
    const ArcItem large = timed_item("B-Y/rise", 93.0, 99.0, 100.0);
    using Items = std::vector<const ArcItem*>;
    for (const auto& items : {Items{&missing, &large}, Items{&large, &missing}}) {
        const auto worst = worst_error(items);
        ASSERT_TRUE(worst.has_value());
        EXPECT_FALSE(worst->measured);
        EXPECT_EQ(worst->item->arc, "A-Y/rise");
    }
}

// ---------------------------------------------------------------------------
// report.json
// ---------------------------------------------------------------------------

TEST(Report, ItemsGroupedByCellAndCorner) {
    const SignoffRun run = read_signoff_report(case_file("report.json"));
    const SignoffConfig config = read_signoff_config(case_file("signoff.toml"));
    const std::vector<CellCornerArcs> table = arcs_by_cell_and_corner(config, run);
    ASSERT_EQ(table.size(), 6u);

    const CellCornerArcs& nand2_typical = table[0];
    EXPECT_EQ(nand2_typical.cell, nand2);
    EXPECT_EQ(nand2_typical.items, 7u);
    EXPECT_EQ(nand2_typical.capacitance, 2u);
    EXPECT_EQ(nand2_typical.timed[delay_on_grid].size(), 2u);
    EXPECT_EQ(nand2_typical.timed[delay_between].size(), 1u);
    EXPECT_EQ(nand2_typical.statuses.at("pass"), 6u);
    EXPECT_EQ(nand2_typical.statuses.at("fail"), 1u);
    EXPECT_EQ(worst_arc(nand2_typical.timed[delay_on_grid]), "B-Y/fall");

    EXPECT_EQ(table[1].corner, aged);
    EXPECT_FALSE(worst_error(table[1].timed[slew_between])->measured);
    EXPECT_EQ(table[2].other_kinds.at("energy"), 1u);
    EXPECT_EQ(table[3].cell, nor2);
    EXPECT_EQ(table[3].items, 0u);
    EXPECT_EQ(table[4].items + table[5].items, 0u);
}

// The worst items below follow from the fixture's values:
// A-Y/rise is 203.727 ps against 224.601 ps, 1.86 of its 11.23 ps bound
TEST(Report, TrialRunItemsOfOneCell) {
    const SignoffRun run = read_signoff_report(fixture_file("four_nor4_4.json"));
    EXPECT_EQ(run.version, "1.6c");
    EXPECT_EQ(run.verdict, "PASS");
    const SignoffConfig config = {"four.toml", "four", {"sky130_fd_sc_hd__nor4_4"}, {"tt_025C_1v80"}};
    const std::vector<CellCornerArcs> table = arcs_by_cell_and_corner(config, run);
    ASSERT_EQ(table.size(), 1u);
    EXPECT_EQ(table[0].items, 36u);
    EXPECT_EQ(table[0].capacitance, 4u);
    for (std::size_t group = 0; group < arc_group_count; ++group) EXPECT_EQ(table[0].timed[group].size(), 8u);

    const auto worst = worst_error(table[0].timed[delay_on_grid]);
    EXPECT_EQ(worst->item->arc, "A-Y/rise");
    EXPECT_NEAR(worst->error_ps, 203.727 - 224.60131235472448, 1e-9);
    EXPECT_EQ(worst_arc(table[0].timed[delay_between]), "B-Y/rise");
    EXPECT_EQ(worst_arc(table[0].timed[slew_on_grid]), "A-Y/rise");
    EXPECT_EQ(worst_arc(table[0].timed[slew_between]), "B-Y/fall");
}

// ---------------------------------------------------------------------------
// Kit medians
// ---------------------------------------------------------------------------

TEST(Report, MedianOfOddAndEvenCounts) {
    EXPECT_DOUBLE_EQ(median_of({3.0, 1.0, 2.0}), 2.0);
    EXPECT_DOUBLE_EQ(median_of({4.0, 1.0, 3.0, 2.0}), 2.5);
    EXPECT_TRUE(std::isnan(median_of({})));
}

// Errors worked out from the case's values as |own - kit| / |kit|. nand2_1
// gives 10, 5 and 20% (median 10%), nor2_1 gives 2, 20, 6 and 10% (median of
// 6 and 10, 8%), the last from -11 ps against -10 ps, and the library gives
// 2, 5, 6, 10, 10, 20 and 20% (median 10%). The constraint entry of 400% is
// in no median.
TEST(Report, CellMediansAgainstWorkedValues) {
    const ReferenceTable reference = read_reference_csv(case_file("reference.csv"));
    ASSERT_EQ(reference.entries.size(), 8u);
    const KitComparison comparison = compare_with_kit(reference, {nand2, nor2, "sky130_fd_sc_hd__inv_2"});
    ASSERT_EQ(comparison.cells.size(), 3u);
    EXPECT_EQ(comparison.cells[0].entries, 3u);
    EXPECT_NEAR(comparison.cells[0].median_pct, 10.0, 1e-9);
    EXPECT_EQ(comparison.cells[1].entries, 4u);
    EXPECT_NEAR(comparison.cells[1].median_pct, 8.0, 1e-9);
    EXPECT_EQ(comparison.cells[2].entries, 0u);
    EXPECT_TRUE(std::isnan(comparison.cells[2].median_pct));
    EXPECT_EQ(comparison.library.entries, 7u);
    EXPECT_NEAR(comparison.library.median_pct, 10.0, 1e-9);
    EXPECT_EQ(comparison.constraint_entries, 1u);

    // 110.0 against 100.0, each within 0.05: 9.9 / 100.05 to 10.1 / 99.95
    EXPECT_LT(comparison.library.least_pct, 10.0);
    EXPECT_GT(comparison.library.greatest_pct, 10.0);
    EXPECT_NEAR(reference.entries[0].least_pct, 100.0 * 9.9 / 100.05, 1e-9);
    EXPECT_NEAR(reference.entries[0].greatest_pct, 100.0 * 10.1 / 99.95, 1e-9);
}

TEST(Report, DigitUnitOfPrintedNumbers) {
    EXPECT_NEAR(last_digit_unit("186.414"), 0.001, 1e-15);
    EXPECT_NEAR(last_digit_unit("-32.9505"), 0.0001, 1e-15);
    EXPECT_NEAR(last_digit_unit("240"), 1.0, 1e-15);
    EXPECT_NEAR(last_digit_unit("1.5e-05"), 1e-06, 1e-20);
    EXPECT_FALSE(error_of([] { last_digit_unit("0x10"); }).empty());
}

TEST(Report, CellOutsideTheConfigurationFails) {
    const ReferenceTable reference = read_reference_csv(case_file("reference.csv"));
    EXPECT_TRUE(holds(error_of([&] { compare_with_kit(reference, {nand2}); }), nor2));
}

// ---------------------------------------------------------------------------
// Whole reports
// ---------------------------------------------------------------------------

TEST(Report, BothReportsOfTheTrialCase) {
    const std::string folder = signoff_folder("whole", "report.json", "reference.csv");
    const std::string out = folder + "/out";
    const auto written = write_library_reports({case_file("signoff.toml"), folder}, out, record);
    ASSERT_EQ(written.size(), 2u);

    const std::string library = read_file_bytes(out + "/library.md");
    EXPECT_TRUE(holds(library, "generated by `keld report library`"));
    EXPECT_TRUE(holds(library, "`make library-reports`"));
    EXPECT_TRUE(holds(library, "| Sign-off version | 1.6c |"));
    EXPECT_TRUE(holds(library, "| Sign-off verdict | FAIL |"));
    EXPECT_TRUE(holds(library, "| abc1234 |"));
    EXPECT_TRUE(holds(library, "2222222222222222222222222222222222222222222222222222222222222222"));
    EXPECT_TRUE(holds(library, "| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | +6.00 ps, +5.26% (B-Y/fall) | "
                               "-0.50 ps, -0.62% (A-Y/fall) | +0.50 ps, +1.69% (A-Y/fall) | "
                               "-0.20 ps, -0.64% (A-Y/fall) |"));
    EXPECT_TRUE(holds(library, "| sky130_fd_sc_hd__nand2_1 | tt_125C_1v80_10y_dp50 | +1.00 ps, +1.45% (A-Y/rise) | "
                               "no item | no item | no ngspice value (A-Y/rise) |"));
    EXPECT_TRUE(holds(library, "| sky130_fd_sc_hd__nor2_1 | tt_125C_1v80_10y_dp50 | no items |"));
    EXPECT_TRUE(holds(library, "| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 2 | 1 | 1 | 1 | 2 | none | "
                               "fail 1, pass 6 |"));
    EXPECT_TRUE(holds(library, "| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | 1 | 0 | 1 | 0 | 0 | energy 1 | pass 3 |"));
    EXPECT_TRUE(holds(library, "| configuration | fail |"));
    EXPECT_TRUE(holds(library, "| tool: a reason of the trial case | sky130_fd_sc_hd__nand2_1 | 1 |"));

    const std::string kit = read_file_bytes(out + "/kit_comparison.md");
    EXPECT_TRUE(holds(kit, "generated by `keld report library`"));
    EXPECT_TRUE(holds(kit, "| sky130_fd_sc_hd__nand2_1 | 3 | 10.00% | "
                           "[sky130_fd_sc_hd__nand2_1.png](kit_comparison/sky130_fd_sc_hd__nand2_1.png) |"));
    EXPECT_TRUE(holds(kit, "| sky130_fd_sc_hd__nor2_1 | 4 | 8.00% |"));
    EXPECT_TRUE(holds(kit, "| sky130_fd_sc_hd__inv_2 | 0 | no entry | none |"));
    EXPECT_TRUE(holds(kit, "| Library | 7 | 10.00% | [library.png](kit_comparison/library.png) |"));
    EXPECT_TRUE(holds(kit, "| Sign-off's kit_median_error_tt_025C_1v80_plain_pct | 10.000000% |"));
    EXPECT_TRUE(holds(kit, "inside that range"));
    EXPECT_TRUE(holds(kit, "models/reference.tt_025C_1v80.csv |"));
}

// Each report begins with what it shows, and the run record and both hash
// tables follow the last numbered section
TEST(Report, RunAndHashesFollowTheLastSection) {
    const std::string folder = signoff_folder("order", "report.json", "reference.csv");
    const LibraryReports reports = make_library_reports({case_file("signoff.toml"), folder}, record);

    expect_in_order(reports.library, {"# Library report", "generated by `keld report library`",
                                      "The arcs check's status is", "## 1. Worst errors", "## 2. Items",
                                      "## 3. Definitions", "## Appendix A. Run and inputs", "| Entry | Value |",
                                      "| File | SHA-256 |", "| File | Hash |"});
    expect_in_order(reports.kit_comparison, {"# Kit comparison", "generated by `keld report library`",
                                             "## 1. Medians", "## 2. Sign-off figure", "## 3. Definitions",
                                             "## Appendix A. Run and inputs", "| Entry | Value |",
                                             "| File | SHA-256 |", "| File | Hash |"});
    for (const std::string& text : {reports.library, reports.kit_comparison}) {
        const std::size_t last = last_numbered_section(text);
        ASSERT_NE(last, std::string::npos);
        EXPECT_EQ(text.compare(last, 17, "## 3. Definitions"), 0);
        for (const char* part : {"| Sign-off verdict |", "| Commit (", "| File | SHA-256 |", "| File | Hash |"}) {
            EXPECT_EQ(text.find(part), text.rfind(part)) << part;
            EXPECT_GT(text.find(part), last) << part;
        }
        EXPECT_FALSE(holds(text.substr(0, last), "2222222222222222222222222222222222222222222222222222222222222222"));
    }
}

// The commit is taken from git in this checkout, with no shell
TEST(Report, RecordNamesTheCommit) {
    const ReportRecord current = current_record("keld report library");
    EXPECT_FALSE(current.commit.empty());
    EXPECT_EQ(current.commit.find('\n'), std::string::npos) << current.commit;
    EXPECT_EQ(current.command, "keld report library");
    EXPECT_TRUE(holds(current.utc_date, " UTC")) << current.utc_date;
}

// ---------------------------------------------------------------------------
// Missing and garbled inputs
// ---------------------------------------------------------------------------

TEST(Report, MissingReportFails) {
    const std::string message = failure_of(signoff_folder("no_report", "", "reference.csv"));
    EXPECT_TRUE(holds(message, "report.json: missing")) << message;
}

TEST(Report, GarbledReportFails) {
    const std::string message = failure_of(signoff_folder("garbled", "garbled.json", "reference.csv"));
    EXPECT_TRUE(holds(message, "report.json: garbled JSON")) << message;
}

TEST(Report, MissingArcsCheckFails) {
    const std::string message = failure_of(signoff_folder("no_arcs", "no_arcs.json", "reference.csv"));
    EXPECT_TRUE(holds(message, "report.json: the report has no arcs check")) << message;
}

TEST(Report, ItemWithoutTablePsFails) {
    const std::string message = failure_of(signoff_folder("no_table_ps", "no_table_ps.json", "reference.csv"));
    EXPECT_TRUE(holds(message, "item sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/B-Y/fall has no table_ps")) << message;
}

TEST(Report, PendingReasonNotTextFails) {
    const std::string message =
        failure_of(signoff_folder("pending_not_text", "pending_not_text.json", "reference.csv"));
    EXPECT_TRUE(holds(message, "/slew/A-Y/rise/between: pending is not a text")) << message;
}

TEST(Report, MissingCsvFails) {
    const std::string message = failure_of(signoff_folder("no_csv", "report.json", ""));
    EXPECT_TRUE(holds(message, "reference.tt_025C_1v80.csv: missing")) << message;
    EXPECT_TRUE(holds(message, "holds no reference CSV")) << message;
}

// The third line holds a letter O in place of a zero
TEST(Report, UnparsedCsvLineFails) {
    const std::string message = failure_of(signoff_folder("unparsed", "report.json", "unparsed.csv"));
    EXPECT_TRUE(holds(message, "reference.tt_025C_1v80.csv:3: unparsed line")) << message;
}

TEST(Report, CsvWithoutTypicalCornerFails) {
    const std::string folder = signoff_folder("other_corner", "report.json", "reference.csv", "tt_125C_1v80");
    const std::string message = failure_of(folder);
    EXPECT_TRUE(holds(message, "of tt_125C_1v80 only, without tt_025C_1v80")) << message;
}

TEST(Report, MissingConfigurationFails) {
    const std::string folder = signoff_folder("no_config", "report.json", "reference.csv");
    const std::string message = error_of([&] { make_library_reports({case_file("nothing.toml"), folder}, record); });
    EXPECT_TRUE(holds(message, "nothing.toml: missing")) << message;
}

}  // namespace
