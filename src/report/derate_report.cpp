// ---------------------------------------------------------------------------
// derate_report.cpp  Report of the scalar derates, tables and their check
// ---------------------------------------------------------------------------
#include "report/derate_report.h"

#include <algorithm>
#include <map>
#include <sstream>

#include "ageing/scenario.h"
#include "base/files.h"
#include "base/markdown.h"
#include "base/names.h"
#include "base/text.h"
#include "char/characterise.h"
#include "derate/derate_stage.h"
#include "derate/derate_table.h"
#include "report/library_reports.h"

namespace keld {

namespace {

// Largest ΔVth of the cell's PMOS at a corner's scenario
double largest_dvth(const KitInputs& kit, const std::string& cell, const Corner& corner) {
    const OffsetSchedule schedule =
        offset_schedule(kit.subckts.at(cell), kit.library.cells.at(cell), kit.params,
                        corner.scenario->stress_temperature_c, {{corner.scenario->years, corner.scenario->data_probability}});
    return *std::max_element(schedule.sets.at(1).begin(), schedule.sets.at(1).end());
}

std::string tables_section(const std::vector<DerateTable>& tables) {
    const DerateTable& rise = tables.at(0);
    const DerateTable& fall = tables.at(1);
    std::vector<std::string> header = {"Years"};
    for (double probability : rise.data_probabilities) header.push_back("DP " + formatted("%g", probability));
    MarkdownTable table(header);
    for (std::size_t y = 0; y < rise.years.size(); ++y) {
        std::vector<std::string> row = {formatted("%g", rise.years[y])};
        for (std::size_t d = 0; d < rise.data_probabilities.size(); ++d)
            row.push_back(formatted("%.4f", rise.at(y, d).ratio) + " / " + formatted("%.4f", fall.at(y, d).ratio));
        table.add_row(row);
    }
    return table.text();
}

}  // namespace

// ---------------------------------------------------------------------------
// First-order reference
// ---------------------------------------------------------------------------

PmosSize output_stage_size(const std::vector<PmosSize>& sizes, const std::string& cell) {
    if (sizes.empty()) throw InputError(cell + ": no PMOS size for the first-order reference");
    PmosSize widest = sizes.front();
    for (const auto& size : sizes)
        if (size.w_um > widest.w_um || (size.w_um == widest.w_um && size.l_um > widest.l_um)) widest = size;
    return widest;
}

double class_first_order_ps(const ClassDerate& item, const AlphaPowerFit& fit, double dvth_v, double vdd) {
    return first_order_shift_ns(fit, dvth_v, vdd, item.fresh_ns) * 1000;
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

std::string write_derate_report(const DerateReportInputs& inputs) {
    const ReportRecord record   = current_record(inputs.command);
    const CheckedSelection run  = read_checked_selection(inputs.selection);
    const LibraryConfig& config = run.config;
    BuildPaths build;
    build.set = run.chosen.library_set;
    const std::string check_text = read_file_bytes(inputs.check_report);
    if (check_text.find("| ") == std::string::npos)
        throw InputError(inputs.check_report + ": holds no table of the derate check");

    // Aged corners, their class files and the cells
    std::vector<const Corner*> aged;
    std::vector<std::string> cells;
    std::map<std::string, std::vector<ClassDerate>> classes;
    std::vector<std::string> read_files;
    for (const auto& name : run.chosen.corners) {
        const Corner& corner = config.corner(name);
        if (!corner.aged()) continue;
        aged.push_back(&corner);
        const std::string path = class_derate_path(build, corner.name);
        classes[corner.name] = read_class_derates(path);
        read_files.push_back(path);
        for (const auto& cell : run.chosen.cells_at(name))
            if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
    }
    if (aged.empty()) throw InputError("derate report: no aged corner is chosen");
    const KitInputs kit = read_kit_inputs(config, cells);

    // Fits of each cell's output stage at each aged corner's temperature
    std::vector<PmosSize> sizes;
    std::map<std::string, PmosSize> size_of;
    for (const auto& cell : cells) {
        size_of[cell] = output_stage_size(pmos_sizes(kit.subckts.at(cell)), cell);
        if (std::find(sizes.begin(), sizes.end(), size_of[cell]) == sizes.end()) sizes.push_back(size_of[cell]);
    }
    std::vector<double> temperatures;
    for (const Corner* corner : aged)
        if (std::find(temperatures.begin(), temperatures.end(), corner->temperature_c) == temperatures.end())
            temperatures.push_back(corner->temperature_c);
    const RunnerOptions runner = build_runner(build, kit.paths.model_lib, "first-order sweeps");
    std::vector<std::string> cache_inputs;
    if (!kit.paths.version_file.empty()) cache_inputs.push_back(kit.paths.version_file);
    const std::vector<SizeFit> fits = fit_pmos_sizes(sizes, temperatures, config.vdd,
                                                     read_file_bytes(pfet_sweep_template), runner, cache_inputs);
    auto fit_of = [&](const std::string& cell, double temperature_c) -> const AlphaPowerFit& {
        for (const auto& fit : fits)
            if (fit.size == size_of.at(cell) && fit.temperature_c == temperature_c) return fit.fit;
        throw InputError("derate report: no fit of " + cell + "'s output stage at " + formatted("%g", temperature_c) + " C");
    };

    std::ostringstream out;
    out << "# KELD derates\n\n";
    out << "The derates below come from KELD's own derate decks, which run each cell's arcs and side states at the "
           "reference point (the middle entry of the arc's kit index in slew and in load) with every PMOS gate "
           "offset set by `alter` to the shift of each scenario. The scenario of an aged corner is every input at "
           "one data probability for its lifetime, stressed at "
        << formatted("%g", aged.front()->scenario->stress_temperature_c)
        << " C. The parameter file is " << kit.params.path << " (SHA-256 " << kit.params.sha256 << "). "
        << assumed_notice << ".\n\n";

    // Scalar derates
    out << "## 1. Scalar derates\n\n";
    out << "Each arc class (cell, timing type and output edge) gets the largest aged-over-fresh delay ratio of its "
           "arcs and side states at the reference point, against the fresh twin at the same temperature. A class "
           "whose fresh delay there is under "
        << formatted("%g", derate_ratio_floor_ns * 1000)
        << " ps, and every three_state_disable class, gets its shift of greatest magnitude instead. The spread is the least and greatest ratio of the written Liberty "
           "tables over the entries whose fresh delay is at least "
        << formatted("%g", derate_ratio_floor_ns * 1000)
        << " ps. The first-order shift is the relation of the Johnson counter paper, section III.B, "
           "Δtpd = α·ΔVth/(VGS − Vth0)·tpd0, with α and Vth0 fitted to an ngspice DC sweep of the cell's widest "
           "pfet_01v8_hvt at the corner's temperature, VGS = "
        << formatted("%g", config.vdd)
        << " V, tpd0 the class's fresh delay and ΔVth the largest shift of the cell's PMOS. It gates nothing and is "
           "printed for reference.\n\n";
    MarkdownTable scalar({"Cell", "Corner", "Class", "Reference point", "Derate", "Arc and state", "Spread",
                          "Measured shift (ps)", "First-order shift (ps)", "ΔVth (mV)", "α, Vth0 (V)"});
    for (const Corner* corner : aged) {
        for (const auto& item : classes.at(corner->name)) {
            const double dvth = largest_dvth(kit, item.cell, *corner);
            const AlphaPowerFit& fit = fit_of(item.cell, corner->temperature_c);
            const double measured_ps = (item.aged_ns - item.fresh_ns) * 1000;
            const std::string first_order =
                item.has_ratio ? formatted("%.2f", class_first_order_ps(item, fit, dvth, config.vdd)) : "not applied (no ratio)";
            scalar.add_row({short_name(item.cell), corner->name,
                            std::string(liberty_name(item.timing_type)) + " " + item.edge,
                            formatted("%g", item.reference_slew_ns) + " ns, " + formatted("%g", item.reference_load_pf) + " pF",
                            item.has_ratio ? formatted("%.4f", item.ratio) : "shift " + formatted("%.2f", item.shift_ps) + " ps",
                            item.arc + " " + item.state,
                            std::to_string(item.spread_entries) + " entries, " + formatted("%.3f", item.spread_low) + " to " +
                                formatted("%.3f", item.spread_high),
                            formatted("%.2f", measured_ps), first_order, formatted("%.2f", dvth * 1000),
                            formatted("%.3f", fit.alpha) + ", " + formatted("%.3f", fit.vth0_v)});
        }
    }
    out << scalar.text() << "\n";

    // Tables at the highest aged temperature
    const Corner* hottest = aged.front();
    for (const Corner* corner : aged)
        if (corner->temperature_c > hottest->temperature_c) hottest = corner;
    const Corner& twin = fresh_twin(config, *hottest);
    out << "## 2. Derate tables at " << formatted("%g", twin.temperature_c) << " C\n\n";
    out << "Each table gives, per lifetime and data probability (every input at that DP), the largest reference-point "
           "ratio of the cell's ratio classes as rise / fall. It is read between entries by `keld derate` with "
           "weights in years^n and in DP^n below DP 0.5, (1 − DP)^n above it (n = "
        << formatted("%g", kit.params.selected_exponent().n) << ").\n\n";
    int number = 1;
    for (const auto& cell : run.chosen.cells_at(hottest->name)) {
        const std::string path = derate_table_path(build, twin.name, cell);
        read_files.push_back(path);
        out << "### 2." << number++ << " " << short_name(cell) << "\n\n";
        out << "The table below is read from " << path << ".\n\n";
        out << tables_section(read_derate_file(path)) << "\n";
    }

    // Check
    out << "## 3. Derate check\n\n";
    out << "The check below (`keld check derates`) runs its own decks on aged netlists whose α is taken from the "
           "cases of tests/cases/derates, labelled by reading each netlist, and compares each item with its direct "
           "ratio within 0.01. It was read from "
        << inputs.check_report << ".\n\n";
    out << check_text << (check_text.empty() || check_text.back() == '\n' ? "" : "\n") << "\n";

    // Record
    out << "## Appendix. Run\n\n";
    out << "This report was written by `" << record.command << "` at KELD commit " << record.commit << " on "
        << record.utc_date << ", from the files of `keld derates` listed below. The derate decks, the check's decks and the "
           "first-order sweeps ran through the runner, whose cache under build/cache serves a deck whose text and "
           "inputs equal those of an earlier run with that run's lines.\n\n";
    for (const auto& path : read_files) out << "- " << path << "\n";
    replace_file(inputs.out, out.str());
    return inputs.out;
}

}  // namespace keld
