// ---------------------------------------------------------------------------
// model_report_test.cpp  Markdown report of keld check model
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "ageing/check_model.h"
#include "ageing/nbti.h"
#include "base/errors.h"
#include "base/files.h"
#include "base/hash.h"
#include "base/process.h"
#include "base/text.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

const std::string committed_file = "params/nbti_assumed.toml";
const std::string slope_miss     = "tests/cases/params/slope_miss.toml";
const std::string generator      = "keld check model --report";

const char* const exponents[] = {"0.16", "1/4", "1/6"};
const char* const shape_figures[] = {"slope of log ΔVth on log t, 5 to 10 y", "ΔVth at α = 0, 10 y, 125 C",
                                     "ΔVth over α = 0.1 to 1.0, 10 y, 125 C"};
const char* const calibration_figure = "ΔVth at α = 0.5, 10 y, 125 C";
const char* const order_figure       = "ΔVth over n = 1/6 at α = 0.5, 10 y, 125 C";

class Scratch {
public:
    Scratch() {
        const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
        path_ = keld::scratch_folder(std::string("model_report_") + test->name());
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~Scratch() { fs::remove_all(path_); }

    std::string file(const std::string& name) const { return path_ + "/" + name; }

private:
    std::string path_;
};

// Table rows of the report, split into cells
std::vector<std::vector<std::string>> table_rows(const std::string& report) {
    std::vector<std::vector<std::string>> rows;
    for (const std::string& line : keld::split_lines(report)) {
        if (line.size() < 2 || line.front() != '|' || line.back() != '|' || keld::starts_with(line, "|---"))
            continue;
        std::vector<std::string> cells;
        for (const std::string& cell : keld::split_on(line.substr(1, line.size() - 2), '|'))
            cells.push_back(keld::trim(cell));
        rows.push_back(cells);
    }
    return rows;
}

// The item rows of one exponent and figure
std::vector<std::vector<std::string>> item_rows(const std::string& report, const std::string& exponent,
                                                const std::string& figure) {
    std::vector<std::vector<std::string>> found;
    for (const auto& row : table_rows(report))
        if (row.size() == 5 && row[0] == "n = " + exponent && row[1] == figure) found.push_back(row);
    return found;
}

int run(const std::string& params, const std::string& report, std::string* printed = nullptr) {
    std::ostringstream out;
    const int status = keld::run_check_model(params, out, report, generator);
    if (printed) *printed = out.str();
    return status;
}

}  // namespace

// ---------------------------------------------------------------------------
// Committed parameter file
// ---------------------------------------------------------------------------

TEST(ModelReport, HoldsEveryItemOnceWithItsVerdict) {
    Scratch scratch;
    const std::string path = scratch.file("model.md");
    ASSERT_EQ(run(committed_file, path), 0);
    const std::string report = keld::read_file_bytes(path);

    for (const char* exponent : exponents) {
        for (const char* figure : shape_figures) {
            const auto rows = item_rows(report, exponent, figure);
            ASSERT_EQ(rows.size(), 1u) << exponent << " " << figure << "\n" << report;
            EXPECT_EQ(rows[0][4], "pass") << report;
        }
        const auto rows = item_rows(report, exponent, calibration_figure);
        ASSERT_EQ(rows.size(), 1u) << exponent << "\n" << report;
        EXPECT_EQ(rows[0][3], "20 to 60 mV") << report;
        EXPECT_EQ(rows[0][4], "pass") << report;
    }
    ASSERT_EQ(item_rows(report, "1/4", order_figure).size(), 1u) << report;

    // Shape table (header and 9 rows), file table (2) and calibration table (5)
    EXPECT_EQ(table_rows(report).size(), 17u) << report;
    EXPECT_TRUE(keld::starts_with(report, "# ")) << report;
    EXPECT_NE(report.find("Every one of the 13 items passes."), std::string::npos) << report;
}

TEST(ModelReport, NamesParameterFileHashAndAssumedValues) {
    Scratch scratch;
    const std::string path = scratch.file("model.md");
    ASSERT_EQ(run(committed_file, path), 0);
    const std::string report = keld::read_file_bytes(path);

    const std::string file_row = "| " + committed_file + " | " + keld::sha256_file(committed_file) + " |\n";
    EXPECT_NE(report.find(file_row), std::string::npos) << report;
    EXPECT_NE(report.find("\nKv, ξ1, ξ2, C and te are assumed, not taken from the paper.\n"), std::string::npos)
        << report;

    // Sections in order, each table led by a sentence, the generator last
    const auto results     = report.find("\n## 1. Results\n");
    const auto parameters  = report.find("\n## 2. Parameters\n");
    const auto calibration = report.find("\n## 3. Calibration range\n");
    ASSERT_NE(results, std::string::npos) << report;
    EXPECT_LT(results, parameters) << report;
    EXPECT_LT(parameters, calibration) << report;
    const std::vector<std::string> lines = keld::split_lines(report);
    int tables = 0;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        if (!keld::starts_with(lines[k], "|") || (k > 0 && keld::starts_with(lines[k - 1], "|"))) continue;
        ++tables;
        ASSERT_GE(k, 2u) << report;
        EXPECT_EQ(lines[k - 1], "") << lines[k];
        EXPECT_FALSE(lines[k - 2].empty() || lines[k - 2][0] == '#' || lines[k - 2].back() != '.') << lines[k];
    }
    EXPECT_EQ(tables, 3) << report;
    ASSERT_FALSE(lines.empty());
    EXPECT_EQ(lines.back(), "This report was written by `" + generator + "`, which writes the whole report.");
}

TEST(ModelReport, RowsAreThePrintedResults) {
    // Every printed item line holds its row's value, limit and verdict
    Scratch scratch;
    const std::string path = scratch.file("model.md");
    std::string printed;
    ASSERT_EQ(run(slope_miss, path, &printed), 1);
    const std::string report = keld::read_file_bytes(path);

    int matched = 0;
    for (const auto& row : table_rows(report)) {
        if (row.size() != 5 || row[0] == "Exponent") continue;
        bool found = false;
        for (const std::string& line : keld::split_lines(printed))
            found = found || (keld::starts_with(line, row[0] + " ") && line.find(row[1]) != std::string::npos &&
                              line.find(row[2]) != std::string::npos && line.find("limit " + row[3]) != std::string::npos &&
                              line.find(row[4] == "pass" ? "pass" : "FAIL") != std::string::npos);
        EXPECT_TRUE(found) << "no printed line for row " << row[0] << " | " << row[1] << "\n" << printed;
        ++matched;
    }
    EXPECT_EQ(matched, 13) << report;
}

TEST(ModelReport, PrintedLinesAreThoseWithoutReport) {
    Scratch scratch;
    const std::string path = scratch.file("model.md");
    std::string with_report, without_report;
    ASSERT_EQ(run(committed_file, path, &with_report), 0);
    ASSERT_EQ(run(committed_file, "", &without_report), 0);
    EXPECT_EQ(with_report, without_report + "model check: report written to " + path + "\n");
}

// ---------------------------------------------------------------------------
// Failed checks and unusable inputs
// ---------------------------------------------------------------------------

TEST(ModelReport, FailedCheckGivesFailVerdictAndStatus) {
    Scratch scratch;
    const std::string path = scratch.file("model.md");
    ASSERT_EQ(run(slope_miss, path), 1);
    ASSERT_TRUE(fs::exists(path));
    const std::string report = keld::read_file_bytes(path);

    for (const char* exponent : exponents) {
        const auto slope = item_rows(report, exponent, shape_figures[0]);
        ASSERT_EQ(slope.size(), 1u) << report;
        EXPECT_EQ(slope[0][4], "fail") << report;
        const auto zero = item_rows(report, exponent, shape_figures[1]);
        ASSERT_EQ(zero.size(), 1u) << report;
        EXPECT_EQ(zero[0][4], "pass") << report;
    }
    EXPECT_NE(report.find("7 of the 13 items fail."), std::string::npos) << report;
    EXPECT_NE(report.find("| " + slope_miss + " | " + keld::sha256_file(slope_miss) + " |"), std::string::npos)
        << report;
}

TEST(ModelReport, KeldCommandWritesReportAndFails) {
    Scratch scratch;
    const std::string passing = scratch.file("passing.md");
    keld::ProgramResult result =
        keld::run_program(KELD_BINARY, {"check", "model", "--params", committed_file, "--report", passing});
    EXPECT_TRUE(result.succeeded()) << result.output;
    EXPECT_TRUE(fs::exists(passing)) << result.output;

    const std::string failing = scratch.file("failing.md");
    result = keld::run_program(KELD_BINARY, {"check", "model", "--params", slope_miss, "--report", failing});
    EXPECT_EQ(result.exit_status, 1) << result.output;
    ASSERT_TRUE(fs::exists(failing)) << result.output;
    EXPECT_NE(keld::read_file_bytes(failing).find("| fail |"), std::string::npos);
}

TEST(ModelReport, UnreadableParametersWriteNoReport) {
    Scratch scratch;
    for (const char* params : {"tests/cases/params/absent.toml", "tests/cases/params/garbled.toml"}) {
        const std::string path = scratch.file("model.md");
        std::string printed;
        EXPECT_EQ(run(params, path, &printed), 1) << params;
        EXPECT_FALSE(fs::exists(path)) << params;
        EXPECT_NE(printed.find("no report written to " + path), std::string::npos) << printed;
    }
}

TEST(ModelReport, ReportThatCannotBeWrittenFails) {
    // A folder in place of the report file
    Scratch scratch;
    const std::string path = scratch.file("model.md");
    fs::create_directories(path);
    std::ostringstream out;
    EXPECT_THROW(keld::run_check_model(committed_file, out, path, generator), keld::InputError);
}

TEST(ModelReport, MissingSectionFails) {
    keld::ModelCheck check;
    check.params_path   = committed_file;
    check.params_sha256 = keld::sha256_file(committed_file);
    std::string message = keld::error_of([&] { keld::model_report_text(check, generator); });
    EXPECT_NE(message.find("no shape item"), std::string::npos) << message;

    check.items.push_back({"0.16", shape_figures[0], "0.158993 (0.9937 n)", "0.16 ± 1%", true, false});
    message = keld::error_of([&] { keld::model_report_text(check, generator); });
    EXPECT_NE(message.find("no calibration item"), std::string::npos) << message;

    check.items.push_back({"0.16", calibration_figure, "39.981 mV", "20 to 60 mV", true, true});
    EXPECT_NO_THROW(keld::model_report_text(check, generator));
}
