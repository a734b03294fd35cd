// ---------------------------------------------------------------------------
// arc_work.cpp  Work items, point planning and refinement passes
// ---------------------------------------------------------------------------
#include "char/arc_work.h"

#include <set>
#include <sstream>

#include "base/errors.h"
#include "base/names.h"
#include "base/text.h"
#include "sim/deck_kinds.h"
#include "timing/interp.h"

namespace keld {

namespace {

bool on_grid(const GridPoint& point, const std::vector<double>& index_1, const std::vector<double>& index_2) {
    PointKey key = point_key(0, point.slew, point.load);
    bool slew = false, load = false;
    for (double value : index_1) slew = slew || point_key(0, value, 0).slew_ticks == key.slew_ticks;
    for (double value : index_2) load = load || point_key(0, 0, value).load_ticks == key.load_ticks;
    return slew && load;
}

// One table's probes against its grid; the new index is stored in the work item
void refine_table(ArcWork& work, const std::string& table, int pass, bool last, std::vector<GridPoint>& needed,
                  std::vector<std::string>& report) {
    const auto& index_1 = work.index_1[table];
    const auto& index_2 = work.index_2[table];
    std::size_t states = work.arc.side_states.size();

    std::vector<std::vector<double>> grid(index_1.size(), std::vector<double>(index_2.size()));
    for (std::size_t i = 0; i < index_1.size(); ++i)
        for (std::size_t j = 0; j < index_2.size(); ++j)
            grid[i][j] = table_entry(work.results, states, table, index_1[i], index_2[j]);
    const double own_pf = table_own_pf(work.own, table);
    extend_under_own(grid, index_2, own_pf);

    // A probe at a net under the output's own capacitance describes no net
    // that the output drives, so it takes the grid's own reading
    const Table written{table, "", index_1, index_2, grid};
    std::vector<Probe> probes = grid_probes(index_1, index_2);
    std::vector<double> probe_values;
    for (const auto& probe : probes)
        probe_values.push_back(probe.point.load > own_pf
                                   ? table_entry(work.results, states, table, probe.point.slew, probe.point.load)
                                   : interpolate(written, probe.point.slew, probe.point.load));
    Refinement refinement = refine_grid(index_1, index_2, grid, probe_values);

    std::ostringstream line;
    line << short_name(work.cell.cell) << " " << work.corner->name << " " << work.arc.name() << " " << table
         << " check " << pass << ": " << refinement.misses.size() << " of " << probes.size() << " probes miss "
         << percent_text(kRefineRelativeLimit) << " or " << picoseconds_text(kRefineAbsoluteLimit)
         << "; index " << index_1.size() << "x" << index_2.size() << " -> " << refinement.index_1.size() << "x"
         << refinement.index_2.size();
    report.push_back(line.str());
    if (refinement.misses.empty()) return;

    PendingPoints pending = points_to_simulate(index_1, index_2, refinement.index_1, refinement.index_2);
    needed.insert(needed.end(), pending.grid_points.begin(), pending.grid_points.end());
    for (const auto& point : pending.probes)
        if (!last || on_grid(point, refinement.index_1, refinement.index_2)) needed.push_back(point);
    work.index_1[table] = refinement.index_1;
    work.index_2[table] = refinement.index_2;
}

}  // namespace

// ---------------------------------------------------------------------------
// Work items
// ---------------------------------------------------------------------------

ArcWork arc_work(const DeckCell& cell, const Corner& corner, const ArcPlan& arc) {
    ArcWork work;
    work.cell   = cell;
    work.corner = &corner;
    work.arc    = arc;
    for (const auto& table : deck_kind(arc.deck_kind).tables) {
        work.index_1[table] = arc.index_1;
        work.index_2[table] = arc.index_2;
    }
    return work;
}

CapWork cap_work(const DeckCell& cell, const Corner& corner, const std::string& pin,
                 const std::vector<ArcPlan>& arcs) {
    CapWork work;
    work.corner           = &corner;
    work.deck.kind        = DeckKind::pin_capacitance;
    work.deck.cell        = cell;
    work.deck.related_pin = pin;
    const double slew_ns  = arcs.front().index_1[arcs.front().index_1.size() / 2];
    const double load_pf  = arcs.front().index_2.front();
    for (const auto& arc : arcs)
        if (arc.related_pin == pin) {
            work.deck.side_states = arc.side_states;
            break;
        }
    if (work.deck.side_states.empty())
        throw InputError(cell.cell + ": input " + pin + " drives no arc, so it has no side state");
    for (std::size_t state = 0; state < work.deck.side_states.size(); ++state)
        work.deck.points.push_back({static_cast<int>(state), slew_ns, load_pf, false});
    return work;
}

CapWork three_state_cap_work(const DeckCell& cell, const Corner& corner, const Pin& output,
                             const std::vector<ArcPlan>& arcs) {
    CapWork work;
    work.corner           = &corner;
    work.deck.kind        = DeckKind::pin_capacitance;
    work.deck.cell        = cell;
    work.deck.related_pin = output.name;
    const double slew_ns  = arcs.front().index_1[arcs.front().index_1.size() / 2];
    const double load_pf  = arcs.front().index_2.front();
    const LogicFunction disabled(output.three_state);
    for (const auto& state : enumerate_states(cell.kit_cell->input_pins()))
        if (disabled.evaluate(state) == 1) work.deck.side_states.push_back(state);
    if (work.deck.side_states.empty())
        throw InputError(cell.cell + ": output " + output.name + " has a three_state expression " +
                         output.three_state + " that no input state makes true");
    for (std::size_t state = 0; state < work.deck.side_states.size(); ++state)
        work.deck.points.push_back({static_cast<int>(state), slew_ns, load_pf, false});
    return work;
}

// ---------------------------------------------------------------------------
// Decks of an arc
// ---------------------------------------------------------------------------

std::vector<DeckPlan> plan_decks(const ArcWork& work, const std::vector<GridPoint>& needed, int points_per_deck) {
    std::map<std::pair<int, long long>, std::set<long long>> groups;
    std::map<long long, double> slew_of, load_of;
    double pilot_slew = work.arc.index_1.front();
    for (std::size_t state = 0; state < work.arc.side_states.size(); ++state) {
        for (const auto& point : needed) {
            PointKey key = point_key(static_cast<int>(state), point.slew, point.load);
            slew_of[key.slew_ticks] = point.slew;
            load_of[key.load_ticks] = point.load;
            groups[{static_cast<int>(state), key.load_ticks}].insert(key.slew_ticks);
        }
    }
    PointKey pilot_key = point_key(0, pilot_slew, 0);
    slew_of[pilot_key.slew_ticks] = pilot_slew;

    DeckPlan empty;
    empty.kind            = work.arc.deck_kind;
    empty.cell            = work.cell;
    empty.related_pin     = work.arc.related_pin;
    empty.output          = work.arc.output;
    empty.timing_sense    = work.arc.timing_sense;
    empty.side_states     = work.arc.side_states;
    empty.driven_levels   = work.arc.driven_levels;
    empty.largest_load_pf = work.arc.index_2.back();
    empty.own_rise_pf     = work.own.rise_pf;
    empty.own_fall_pf     = work.own.fall_pf;

    std::vector<DeckPlan> decks;
    DeckPlan current = empty;
    for (auto& [group, slews] : groups) {
        std::vector<DeckPoint> points;
        points.push_back({group.first, pilot_slew, load_of[group.second], true});
        for (long long slew : slews)
            if (slew != pilot_key.slew_ticks)
                points.push_back({group.first, slew_of[slew], load_of[group.second], false});
        if (!current.points.empty() &&
            current.points.size() + points.size() > static_cast<std::size_t>(points_per_deck)) {
            decks.push_back(current);
            current.points.clear();
        }
        current.points.insert(current.points.end(), points.begin(), points.end());
    }
    if (!current.points.empty()) decks.push_back(current);
    return decks;
}

void store_arc_results(ArcWork& work, const DeckPlan& plan, const std::vector<DeckMeasure>& measures) {
    for (const auto& measure : measures) {
        const DeckPoint& point = plan.points[measure.point];
        PointResult& stored = work.results[point_key(point.state, point.slew_ns, point.load_pf)];
        (measure.rise ? stored.rise : stored.fall) = measure.value;
    }
}

std::vector<PlannedDeck> arc_decks(ArcWork& work, const std::vector<GridPoint>& needed, int points_per_deck,
                                   const DeckSettings& settings, const std::string& run) {
    std::vector<PlannedDeck> decks;
    ArcWork* target = &work;
    int number = 0;
    for (auto& plan : plan_decks(work, needed, points_per_deck))
        decks.push_back({plan, &settings,
                         work.corner->name + "/" + short_name(work.cell.cell) + "/" + work.arc.name() + "/" + run +
                             "/deck" + std::to_string(number++),
                         work.corner->name, [target](const DeckPlan& done, const std::vector<DeckMeasure>& measures) {
                             store_arc_results(*target, done, measures);
                         }});
    return decks;
}

// ---------------------------------------------------------------------------
// Passes
// ---------------------------------------------------------------------------

std::vector<GridPoint> grid_points(const std::vector<double>& index_1, const std::vector<double>& index_2) {
    std::vector<GridPoint> points;
    for (double slew : index_1)
        for (double load : index_2) points.push_back({slew, load});
    return points;
}

std::vector<GridPoint> points_needed(ArcWork& work, int pass, int max_passes, std::vector<std::string>& report) {
    std::vector<GridPoint> needed;
    if (pass == 0) {
        needed = grid_points(work.arc.index_1, work.arc.index_2);
        if (max_passes > 0)
            for (const auto& probe : grid_probes(work.arc.index_1, work.arc.index_2)) needed.push_back(probe.point);
    } else {
        for (const auto& table : deck_kind(work.arc.deck_kind).tables)
            refine_table(work, table, pass, pass == max_passes, needed, report);
    }

    // Drop points already simulated in every state
    std::vector<GridPoint> fresh;
    std::set<std::pair<long long, long long>> seen;
    for (const auto& point : needed) {
        PointKey key = point_key(0, point.slew, point.load);
        if (!seen.insert({key.slew_ticks, key.load_ticks}).second) continue;
        bool done = true;
        for (std::size_t state = 0; state < work.arc.side_states.size(); ++state)
            done = done && work.results.count(point_key(static_cast<int>(state), point.slew, point.load));
        if (!done) fresh.push_back(point);
    }
    return fresh;
}

}  // namespace keld
