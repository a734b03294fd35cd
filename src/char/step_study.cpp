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

// A candidate rule: the step divisor and ngspice's reltol (0: its default).
// The reference also holds its step under the ramp.
struct Candidate {
    int divisor;
    bool reference;
    double reltol;
};

constexpr double reference_reltol = 1e-4;
const std::vector<Candidate> candidates = {
    {160, true, reference_reltol}, {10, false, 0.0},             {20, false, 0.0},             {40, false, 0.0},
    {10, false, reference_reltol}, {20, false, reference_reltol}, {40, false, reference_reltol}};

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
    if (candidate.reference) return "reference";
    return "divisor " + std::to_string(candidate.divisor) +
           (candidate.reltol > 0 ? ", reltol " + spice_number(candidate.reltol) : "");
}

std::string rule_text(const StepRule& rule) {
    return "divisor " + std::to_string(rule.divisor) + (rule.reltol > 0 ? ", reltol " + spice_number(rule.reltol) : "");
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
                        const std::vector<Outcome>& outcomes, int chosen, const StepRule& configured,
                        const MarkdownTable& values) {
    const std::string limit = percent_text(step_settled_share);
    std::ostringstream report;
    report << "## " << short_name(cell) << "\n\n";

    // Method
    report << "### Method\n\n";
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
           << "`. Each candidate rule is a divisor at ngspice's default reltol (1e-3) or at the reference's. A "
              "rule whose step is also bounded by the point's delay is not among them. The points of "
           << short_name(cell)
           << " studied are the four corners of every table, the middle point, and the middle load at the smallest "
              "and the largest slew, at the corners";
    for (const auto& corner : corners) report << " " << corner;
    report << ". The rule chosen is the one of fewest time points whose every delay and transition lies within "
           << limit << " of the reference.\n\n";

    // Candidates
    report << "### Candidates\n\n";
    report << "The table below gives each rule's largest difference from the reference and the time points "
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
    if (chosen < 0) {
        report << "No rule lies within " << limit << " of the reference.\n\n";
    } else {
        const StepRule rule{candidates[static_cast<std::size_t>(chosen)].divisor,
                            candidates[static_cast<std::size_t>(chosen)].reltol};
        report << "The rule chosen is " << rule_text(rule) << ". ";
        if (rule.divisor == configured.divisor && rule.reltol == configured.reltol)
            report << "library.toml holds it as the cell's step rule.\n\n";
        else
            report << "library.toml holds " << rule_text(configured)
                   << " for the cell, so the characterisation runs at a rule that this study does not choose.\n\n";
    }
    // Values
    report << "### Values\n\n";
    report << "The values below are in ps, made by `keld study step`.\n\n";
    report << values.text();
    return report.str();
}

}  // namespace

StepStudyResult run_step_study(const LibraryConfig& config, const KitInputs& kit, const std::string& cell,
                               const std::vector<std::string>& corners, const CornerNetlists& netlists,
                               unsigned jobs, std::ostream& out) {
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
        settings.push_back(deck_settings(config.vdd, StepRule{candidate.divisor, candidate.reltol}, header, kit.paths,
                                         options.root, options.build));
        settings.back().step_from_ramp = candidate.reference;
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
                                        std::to_string(candidates[c].divisor) +
                                        (!candidates[c].reference && candidates[c].reltol > 0
                                             ? "_reltol" + spice_number(candidates[c].reltol)
                                             : "");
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

    // cheapest rule within the limit
    int chosen = -1;
    for (std::size_t c = 0; c < candidates.size(); ++c) {
        if (candidates[c].reference || !(outcomes[c].largest < step_settled_share)) continue;
        if (chosen < 0 || outcomes[c].time_points < outcomes[static_cast<std::size_t>(chosen)].time_points)
            chosen = static_cast<int>(c);
    }

    // report and verdict
    StepStudyResult result;
    const StepRule& configured = config.step_rule(cell);
    result.section = report_text(cell, corners, outcomes, chosen, configured, values);
    const std::string limit = percent_text(step_settled_share);
    for (std::size_t c = 0; c < candidates.size(); ++c)
        out << short_name(cell) << " " << label_of(candidates[c]) << ": largest difference "
            << 100 * outcomes[c].largest << "%  limit " << limit << ", "
            << static_cast<long long>(outcomes[c].time_points) << " time points\n";
    char difference[32];
    if (chosen < 0) {
        out << "step study: " << short_name(cell) << ": no rule lies within " << limit << " of the reference\n";
        result.summary = {short_name(cell), "none", "", "", std::to_string(static_cast<long long>(outcomes[2].time_points)),
                          "", rule_text(configured), "no rule accepted"};
        return result;
    }
    const Candidate& best = candidates[static_cast<std::size_t>(chosen)];
    const Outcome& won    = outcomes[static_cast<std::size_t>(chosen)];
    std::snprintf(difference, sizeof difference, "%.3f%%", 100 * won.largest);
    const bool held = best.divisor == configured.divisor && best.reltol == configured.reltol;
    out << "step study: " << short_name(cell) << ": " << label_of(best) << " chosen (library.toml has "
        << rule_text(configured) << ")\n";
    // the cost against divisor 20 at ngspice's reltol, the rule every cell ran at before
    const double before = outcomes[2].time_points;
    char ratio[32];
    std::snprintf(ratio, sizeof ratio, "%.2f", won.time_points / before);
    result.summary = {short_name(cell), label_of(best), difference,
                      std::to_string(static_cast<long long>(won.time_points)),
                      std::to_string(static_cast<long long>(before)), ratio, rule_text(configured),
                      held ? "held" : "not held"};
    result.status  = held ? 0 : 1;
    return result;
}

std::string step_study_report(const std::vector<StepStudyResult>& results, const std::string& command) {
    std::ostringstream report;
    report << "# Step study\n\n";
    report << "Each cell runs at the step rule that its own study chooses: the rule of fewest time points whose "
              "every studied delay and transition lies within "
           << percent_text(step_settled_share)
           << " of the reference. The table below gives, for each cell studied, the rule chosen, its largest "
              "difference, its time points over every point studied against those of divisor 20 at ngspice's "
              "reltol (the rule of every cell before these studies), and the rule that library.toml holds. The "
              "time points are the cost measure of the study; a library's core-seconds follow them roughly, and "
              "reltol 1e-4 adds work per time point that they do not count.\n\n";
    MarkdownTable summary({"Cell", "Rule chosen", "Largest difference", "Time points", "At divisor 20",
                           "Ratio", "library.toml", "Verdict"});
    for (const auto& result : results) summary.add_row(result.summary);
    report << summary.text() << "\n";
    for (const auto& result : results) report << result.section << "\n";
    report << "This report was written by `" << command << "`.\n";
    return report.str();
}

}  // namespace keld
