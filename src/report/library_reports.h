// ---------------------------------------------------------------------------
// library_reports.h  Library and kit comparison reports of a sign-off
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

// The make target that copies the reports to the committed folder
inline constexpr const char* library_reports_target = "library-reports";

// What the report says of the run that wrote it
struct ReportRecord {
    std::string commit;             // git describe --always --dirty
    std::string utc_date;
    std::string command;
};

// The record of this process: runs git describe in the current folder and
// throws RunError when it fails
ReportRecord current_record(const std::string& command);

struct LibraryReportInputs {
    std::string config_path;        // the sign-off configuration
    std::string signoff_folder;     // the sign-off's out folder, holding report.json
};

struct LibraryReports {
    std::string library;            // library.md
    std::string kit_comparison;     // kit_comparison.md
};

// Reads every input and makes both texts. A missing, garbled or incomplete
// input throws InputError naming the file and what is wrong.
LibraryReports make_library_reports(const LibraryReportInputs& inputs, const ReportRecord& record);

// Makes both texts and only then writes library.md and kit_comparison.md
// into the out folder, so nothing is written when an input fails. Returns
// the paths written.
std::vector<std::string> write_library_reports(const LibraryReportInputs& inputs, const std::string& out_folder,
                                               const ReportRecord& record);

}  // namespace keld
