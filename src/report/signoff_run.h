// ---------------------------------------------------------------------------
// signoff_run.h  Sign-off configuration and report.json as read
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "base/errors.h"

namespace keld {

// ---------------------------------------------------------------------------
// Sign-off configuration
// ---------------------------------------------------------------------------

// The run's name, cells and corners, from the TOML that the sign-off ran
struct SignoffConfig {
    std::string path;
    std::string name;
    std::vector<std::string> cells;
    std::vector<std::string> corners;
};

// Throws InputError naming the file and the entry that is missing or of the
// wrong type
SignoffConfig read_signoff_config(const std::string& path);

// ---------------------------------------------------------------------------
// report.json
// ---------------------------------------------------------------------------

// One item of the arcs check. Items named CELL/CORNER/KIND/ARC... carry the
// parts of their name; others (as "configuration") keep only the name.
struct ArcItem {
    std::string name;
    std::string status;
    std::string text;
    std::string pending;                               // the reason of the pending row that covers a failed item
    std::string cell;
    std::string corner;
    std::string kind;                                  // delay, slew, capacitance, ...
    std::string arc;                                   // rest of the name, less "/between"
    bool between = false;                              // the name ends in /between
    std::optional<double> table_ps;                    // delay and slew items only
    std::optional<std::pair<double, double>> ngspice_ps;  // least and greatest; none when ngspice gave no value

    bool of_cell() const { return !cell.empty(); }
    bool timed() const { return kind == "delay" || kind == "slew"; }
};

struct SignoffRun {
    std::string path;                                  // the report.json read
    std::string name;
    std::string version;
    std::string verdict;
    std::vector<std::pair<std::string, std::string>> inputs;  // file and hash, in the report's order
    std::map<std::string, double> figures;
    std::vector<std::string> not_run;
    std::string arcs_status;
    std::vector<std::string> arcs_notes;
    std::vector<ArcItem> arc_items;
};

// Reads the sign-off's report.json. A missing file, garbled JSON, a missing
// entry or arcs check, or a delay or slew item without table_ps or
// ngspice_ps throws InputError naming the file and, where there is one, the
// item.
SignoffRun read_signoff_report(const std::string& path);

// Name of the sign-off's library median figure at a corner, for plain netlists
std::string kit_median_figure(const std::string& corner);

}  // namespace keld
