// ---------------------------------------------------------------------------
// derate_report.h  Report of the scalar derates, tables and their check
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "base/selection.h"
#include "derate/class_derate.h"
#include "derate/first_order.h"

namespace keld {

// The make target that copies the report to the committed folder
inline constexpr const char* derate_reports_target = "derate-reports";

// The pfet size whose fit gives a cell's first-order reference: the widest
// of its PMOS, the longest of equal widths. Throws InputError for a cell
// without a PMOS.
PmosSize output_stage_size(const std::vector<PmosSize>& sizes, const std::string& cell);

// The first-order shift (ps) of a class at its fresh delay, with the
// largest ΔVth of the cell's PMOS at the corner's scenario and VGS = VDD
double class_first_order_ps(const ClassDerate& item, const AlphaPowerFit& fit, double dvth_v, double vdd);

struct DerateReportInputs {
    Selection selection;            // the set whose derates are reported
    std::string check_report;       // Markdown of keld check derates --report
    std::string out;                // the report written
    std::string command;            // the command line, for the record
};

// Reads the set's class derates of every chosen aged corner, its derate
// tables at the aged corners' highest temperature and the check's report,
// fits the alpha-power law of each cell's output-stage PMOS at each aged
// corner's temperature through the runner and its cache, and writes the
// report. Throws InputError for any file it cannot read.
std::string write_derate_report(const DerateReportInputs& inputs);

}  // namespace keld
