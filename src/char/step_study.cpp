// ---------------------------------------------------------------------------
// step_study.cpp  Study of the transient step divisor
// ---------------------------------------------------------------------------
#include "char/step_study.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <sstream>

#include "base/files.h"
#include "base/names.h"
#include "base/text.h"
#include "char/arc_work.h"
#include "char/characterise.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/corner_netlist.h"
#include "sim/deck_builder.h"
#include "stress/switch_level.h"

namespace keld {

namespace {

const std::vector<int> divisors = {5, 10, 20, 40, 80};

// The four corners of the arc's table, and the middle slew at the smallest
// load, where a fast output edge meets a ramp that no longer sets the step
std::vector<GridPoint> study_points(const ArcPlan& arc) {
    return {{arc.index_1.front(), arc.index_2.front()},
            {arc.index_1.front(), arc.index_2.back()},
            {arc.index_1.back(), arc.index_2.front()},
            {arc.index_1.back(), arc.index_2.back()},
            {arc.index_1[arc.index_1.size() / 2], arc.index_2.front()}};
}

std::string report_text(const std::string& cell, const std::vector<std::string>& corners,
                        const std::vector<double>& largest_move, int chosen, const std::string& rows) {
    const std::string settled = percent_text(step_settled_share);
    std::ostringstream report;
    report << "# Step study of " << short_name(cell) << "\n\n";

    // Method
    report << "## 1. Method\n\n";
    report << "Each transient's maximum step is the shorter of the input ramp and the output transition, divided by "
              "the step divisor. The output transition is the shorter output edge of the point that the deck "
              "simulated just before at the same load and the next smaller slew, or of the pilot at the smallest "
              "slew, which runs first and again with a finer step when its own edge is shorter than its ramp. "
              "The four corners of every table of "
           << short_name(cell) << " were simulated with the divisors";
    for (int divisor : divisors) report << " " << divisor;
    report << ", with the middle slew at the smallest load as a fifth point, at the corners";
    for (const auto& corner : corners) report << " " << corner;
    report << ". The divisor chosen is the smallest one whose next halving of the step moves no delay or "
              "transition by "
           << settled << " or more.\n\n";

    // Largest move
    report << "## 2. Largest move\n\n";
    report << "The table below gives, for each divisor, the largest relative move of any delay or transition when "
              "the step is halved.\n\n";
    report << "| Divisor | Halved to | Largest move |\n|---|---|---|\n";
    for (std::size_t d = 0; d + 1 < divisors.size(); ++d) {
        char move[32];
        std::snprintf(move, sizeof move, "%.3f%%", 100 * largest_move[d]);
        report << "| " << divisors[d] << " | " << divisors[d + 1] << " | " << move << " |\n";
    }
    report << "\n";
    if (chosen)
        report << "The divisor chosen is " << chosen << ". library.toml holds it as step_divisor.\n\n";
    else
        report << "No divisor settled within " << settled << ".\n\n";

    // Values
    report << "## 3. Values\n\n";
    report << "The values below are in ps, one column per divisor, made by `keld study step`.\n\n";
    report << "| Corner | Arc | Slew (ns) | Load (pF) | Table";
    for (int divisor : divisors) report << " | " << divisor;
    report << " |\n|---|---|---|---|---";
    for (std::size_t d = 0; d < divisors.size(); ++d) report << "|---";
    report << "|\n" << rows;
    return report.str();
}

}  // namespace

int run_step_study(const LibraryConfig& config, const std::string& cell, const std::vector<std::string>& corners,
                   const std::string& report_path, unsigned jobs, std::ostream& out) {
    // kit
    KitPaths kit = kit_paths();
    KitLibrary library = read_liberty(kit.liberty_tt, {cell});
    config.require_cell(cell);
    Subckt subckt = read_subckt(kit.spice, cell);
    const LibCell& kit_cell = library.cells.at(cell);
    const LibHeader& header = library.header;
    check_agreement(subckt, kit_cell);

    CharacteriseOptions options;
    options.jobs = jobs;
    RunnerOptions runner = runner_options(kit, options);
    runner.label = "step study";
    std::vector<DeckSettings> settings;
    for (int divisor : divisors)
        settings.push_back(deck_settings(config.vdd, divisor, header, kit, options.root, options.build));

    // one work item per corner, arc and divisor
    std::vector<std::unique_ptr<ArcWork>> works;
    std::vector<DeckJob> jobs_list;
    std::vector<DeckPlan> plans;
    std::vector<std::size_t> divisor_of;
    for (const auto& corner_name : corners) {
        const Corner& corner = config.corner(corner_name);
        DeckCell deck_cell{cell, corner.temperature_c,
                           write_corner_netlist(config, corner, subckt, kit_cell, options.build), &subckt, &kit_cell};
        for (const auto& arc : plan_arcs(kit_cell)) {
            const std::vector<GridPoint> points = study_points(arc);
            for (std::size_t d = 0; d < divisors.size(); ++d) {
                works.push_back(std::make_unique<ArcWork>(arc_work(deck_cell, corner, arc)));
                for (auto& deck : plan_decks(*works.back(), points, 1000)) {
                    std::string name = corner.name + "/" + short_name(cell) + "/" + arc.name() + "/step_divisor" +
                                       std::to_string(divisors[d]);
                    jobs_list.push_back(arc_deck_job(settings[d], deck.deck, name));
                    plans.push_back(deck);
                    divisor_of.push_back(d);
                }
            }
        }
    }
    std::vector<DeckResult> results = run_decks(jobs_list, runner);
    for (std::size_t i = 0; i < plans.size(); ++i) store_arc_results(settings[divisor_of[i]], plans[i], results[i]);

    // largest move from each divisor to the next, over every corner, arc, point and table
    std::vector<double> largest_move(divisors.size() - 1, 0.0);
    std::ostringstream rows;
    std::size_t per_arc = divisors.size();
    for (std::size_t base = 0; base < works.size(); base += per_arc) {
        const ArcWork& first = *works[base];
        const ArcPlan& arc = first.arc;
        for (const auto& [slew, load] : study_points(arc))
            for (const char* table : table_names) {
                rows << "| " << first.corner->name << " | " << arc.name() << " | " << slew << " | " << load << " | "
                     << table;
                std::vector<double> values;
                for (std::size_t d = 0; d < per_arc; ++d)
                    values.push_back(table_entry(works[base + d]->results, arc.side_states.size(), table, slew, load));
                for (double value : values) rows << " | " << spice_number(value * 1000).substr(0, 8);
                rows << " |\n";
                for (std::size_t d = 0; d + 1 < values.size(); ++d)
                    largest_move[d] = std::max(largest_move[d], std::fabs(values[d] / values[d + 1] - 1));
            }
    }
    int chosen = 0;
    for (std::size_t d = 0; d + 1 < divisors.size(); ++d)
        if (largest_move[d] < step_settled_share) {
            chosen = divisors[d];
            break;
        }

    // report and verdict
    replace_file(report_path, report_text(cell, corners, largest_move, chosen, rows.str()));
    const std::string settled = percent_text(step_settled_share);
    for (std::size_t d = 0; d + 1 < divisors.size(); ++d)
        out << "step divisor " << divisors[d] << " -> " << divisors[d + 1] << ": largest move "
            << 100 * largest_move[d] << "%  limit " << settled << "\n";
    if (!chosen) {
        out << "step study: no divisor settled within " << settled << "\n";
        return 1;
    }
    out << "step study: divisor " << chosen << " chosen (library.toml has " << config.step_divisor << ")\n";
    return chosen == config.step_divisor ? 0 : 1;
}

}  // namespace keld
