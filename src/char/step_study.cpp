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
#include "base/markdown.h"
#include "base/names.h"
#include "base/text.h"
#include "char/arc_work.h"
#include "char/run_plans.h"
#include "sim/comb_deck.h"
#include "sim/deck_builder.h"
#include "sim/deck_kinds.h"
#include "sim/measure.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Candidates and points
// ---------------------------------------------------------------------------

// The reference also holds its step under the ramp and tightens reltol
struct Candidate {
    int divisor;
    bool reference;
};

const std::vector<Candidate> candidates = {{160, true}, {10, false}, {20, false}, {40, false}};
constexpr double reference_reltol = 1e-4;

// The four corners of the arc's table, the middle point, and the middle load
// at the smallest and the largest slew
std::vector<GridPoint> study_points(const ArcPlan& arc) {
    const double middle_slew = arc.index_1[arc.index_1.size() / 2];
    const double middle_load = arc.index_2[arc.index_2.size() / 2];
    return {{arc.index_1.front(), arc.index_2.front()}, {arc.index_1.front(), arc.index_2.back()},
            {arc.index_1.back(), arc.index_2.front()},  {arc.index_1.back(), arc.index_2.back()},
            {middle_slew, middle_load},                 {arc.index_1.front(), middle_load},
            {arc.index_1.back(), middle_load}};
}

std::string label_of(const Candidate& candidate) {
    return candidate.reference ? "reference" : "divisor " + std::to_string(candidate.divisor);
}

// Time points of every run of every point of a deck, from the first line of each point
double time_points_of(const DeckResult& result) {
    double total = 0;
    const auto lines = parse_measure_lines(result.lines, result.name);
    for (std::size_t i = 0; i < lines.size(); i += 2) total += lines[i].number("time_points");
    return total;
}

// A number as a stream writes it by default, six significant digits
std::string stream_text(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

struct Outcome {
    double largest = 0.0;           // largest relative difference from the reference
    std::string where;
    double time_points = 0.0;
};

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

std::string report_text(const std::string& cell, const std::vector<std::string>& corners,
                        const std::vector<Outcome>& outcomes, int chosen, int configured, const MarkdownTable& values) {
    const std::string limit = percent_text(step_settled_share);
    std::ostringstream report;
    report << "# Step study of " << short_name(cell) << "\n\n";

    // Method
    report << "## 1. Method\n\n";
    report << "Each point is two transients, a rising and a falling input edge, each from its own DC operating "
              "point. Each input is written as a PWL source whose ramp is split into "
           << ramp_segments
           << " segments, so that the breakpoints resolve the ramp whatever the step. The window after the edge is "
           << spice_number(window_base_s * 1e9) << " ns, the ramp, two delays and " << window_edges
           << " longer output edges of the point simulated before it at the same load, and the maximum step is that "
              "point's shorter output edge over the step divisor. The pilot at the smallest slew guesses its edge "
              "from the load and runs again with a finer step when its own edge is shorter. The output must end "
              "within "
           << percent_text(settle_share)
           << " of VDD of its rail, or the window doubles. Points are changed with alter and no reset.\n\n";
    report << "The reference uses the same deck at divisor " << candidates.front().divisor
           << ", with the step also held under the ramp over the divisor and `.option reltol="
           << spice_number(reference_reltol)
           << "`. The points of " << short_name(cell)
           << " studied are the four corners of every table, the middle point, and the middle load at the smallest "
              "and the largest slew, at the corners";
    for (const auto& corner : corners) report << " " << corner;
    report << ". The divisor chosen is the one of fewest time points whose every delay and transition lies within "
           << limit << " of the reference.\n\n";

    // Candidates
    report << "## 2. Candidates\n\n";
    report << "The table below gives each divisor's largest difference from the reference and the time points "
              "that ngspice computed over every run of every point studied.\n\n";
    MarkdownTable candidate_table({"Deck", "Largest difference", "At", "Time points", "Share of the reference's"});
    for (std::size_t c = 0; c < candidates.size(); ++c) {
        char difference[32], share[32];
        std::snprintf(difference, sizeof difference, "%.3f%%", 100 * outcomes[c].largest);
        std::snprintf(share, sizeof share, "%.1f%%", 100 * outcomes[c].time_points / outcomes.front().time_points);
        candidate_table.add_row({label_of(candidates[c]), candidates[c].reference ? "" : difference,
                                 outcomes[c].where, std::to_string(static_cast<long long>(outcomes[c].time_points)),
                                 share});
    }
    report << candidate_table.text();
    report << "\n";
    if (chosen == configured)
        report << "The divisor chosen is " << chosen << ". library.toml holds it as step_divisor.\n\n";
    else if (chosen)
        report << "The divisor chosen is " << chosen << ". library.toml holds " << configured
               << " as step_divisor, so the characterisation runs at a divisor that this study does not choose.\n\n";
    else
        report << "No divisor lies within " << limit << " of the reference.\n\n";

    // Values
    report << "## 3. Values\n\n";
    report << "The values below are in ps, made by `keld study step`.\n\n";
    report << values.text();
    return report.str();
}

}  // namespace

int run_step_study(const LibraryConfig& config, const KitInputs& kit, const std::string& cell,
                   const std::vector<std::string>& corners, const CornerNetlists& netlists,
                   const std::string& report_path, unsigned jobs, std::ostream& out) {
    // kit
    config.require_cell(cell);
    const LibCell& kit_cell = kit.library.cells.at(cell);
    const LibHeader& header = kit.library.header;

    CharacteriseOptions options;
    options.jobs = jobs;
    RunnerOptions runner = runner_options(kit.paths, options);
    runner.label = "step study";
    std::vector<DeckSettings> settings;
    for (const auto& candidate : candidates) {
        settings.push_back(deck_settings(config.vdd, candidate.divisor, header, kit.paths, options.root,
                                         options.build));
        settings.back().step_from_ramp = candidate.reference;
        settings.back().reltol         = candidate.reference ? reference_reltol : 0.0;
    }

    // one work item per corner, arc and candidate
    std::vector<std::unique_ptr<ArcWork>> works;
    std::vector<PlannedDeck> decks;
    std::vector<std::size_t> candidate_of;
    for (const auto& corner_name : corners) {
        const Corner& corner = config.corner(corner_name);
        const auto netlist = netlists.find({corner.name, cell});
        if (netlist == netlists.end())
            throw InputError("step study: no netlist of " + cell + " at " + corner.name + " was written");
        DeckCell deck_cell{cell, corner.temperature_c, netlist->second, &kit.subckts.at(cell), &kit_cell};
        for (const auto& arc : plan_arcs(kit_cell)) {
            const std::vector<GridPoint> points = study_points(arc);
            for (std::size_t c = 0; c < candidates.size(); ++c) {
                works.push_back(std::make_unique<ArcWork>(arc_work(deck_cell, corner, arc)));
                const std::string run = std::string("step_") + (candidates[c].reference ? "reference" : "divisor") +
                                        std::to_string(candidates[c].divisor);
                for (auto& deck : arc_decks(*works.back(), points, config.points_per_deck, settings[c], run)) {
                    decks.push_back(std::move(deck));
                    candidate_of.push_back(c);
                }
            }
        }
    }
    std::vector<DeckResult> results = run_plans(decks, runner);
    std::vector<Outcome> outcomes(candidates.size());
    for (std::size_t i = 0; i < decks.size(); ++i) outcomes[candidate_of[i]].time_points += time_points_of(results[i]);

    // difference from the reference, over every corner, arc, point and table
    std::vector<std::string> columns = {"Corner", "Arc", "Slew (ns)", "Load (pF)", "Table"};
    for (const auto& candidate : candidates) columns.push_back(label_of(candidate));
    MarkdownTable values(columns);
    for (std::size_t base = 0; base < works.size(); base += candidates.size()) {
        const ArcWork& reference = *works[base];
        const ArcPlan& arc = reference.arc;
        for (const auto& [slew, load] : study_points(arc))
            for (const char* table : table_names) {
                std::ostringstream where;
                where << reference.corner->name << " " << arc.name() << " " << table << " at " << slew << " ns, "
                      << load << " pF";
                std::vector<std::string> row = {reference.corner->name, arc.name(), stream_text(slew),
                                                stream_text(load), table};
                const double exact = table_entry(reference.results, arc.side_states.size(), table, slew, load);
                for (std::size_t c = 0; c < candidates.size(); ++c) {
                    const double value =
                        table_entry(works[base + c]->results, arc.side_states.size(), table, slew, load);
                    row.push_back(spice_number(value * 1000).substr(0, 8));
                    const double difference = std::fabs(value / exact - 1);
                    if (difference > outcomes[c].largest) {
                        outcomes[c].largest = difference;
                        outcomes[c].where   = where.str();
                    }
                }
                values.add_row(row);
            }
    }

    // cheapest divisor within the limit
    int chosen = 0;
    double cheapest = 0;
    for (std::size_t c = 0; c < candidates.size(); ++c) {
        if (candidates[c].reference || !(outcomes[c].largest < step_settled_share)) continue;
        if (!chosen || outcomes[c].time_points < cheapest) {
            chosen   = candidates[c].divisor;
            cheapest = outcomes[c].time_points;
        }
    }

    // report and verdict
    replace_file(report_path, report_text(cell, corners, outcomes, chosen, config.step_divisor, values));
    const std::string limit = percent_text(step_settled_share);
    for (std::size_t c = 0; c < candidates.size(); ++c)
        out << label_of(candidates[c]) << ": largest difference " << 100 * outcomes[c].largest << "%  limit "
            << limit << ", " << static_cast<long long>(outcomes[c].time_points) << " time points\n";
    if (!chosen) {
        out << "step study: no divisor lies within " << limit << " of the reference\n";
        return 1;
    }
    out << "step study: divisor " << chosen << " chosen (library.toml has " << config.step_divisor << ")\n";
    return chosen == config.step_divisor ? 0 : 1;
}

}  // namespace keld
