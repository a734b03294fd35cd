// ---------------------------------------------------------------------------
// run_plans.cpp  Plan, run and store: the one flow of every stage
// ---------------------------------------------------------------------------
#include "char/run_plans.h"

#include "base/errors.h"
#include "sim/deck_kinds.h"

namespace keld {

std::vector<DeckResult> run_plans(const std::vector<PlannedDeck>& decks, const RunnerOptions& runner,
                                  CostTable* costs) {
    // plan
    std::vector<DeckJob> jobs;
    for (const auto& deck : decks) {
        if (!deck.settings || !deck.store) throw InputError("deck " + deck.name + " has no settings or no store");
        jobs.push_back(deck_job(*deck.settings, deck.plan, deck.name));
    }

    // run
    std::vector<DeckResult> results = run_decks(jobs, runner);

    // store, once every deck has passed its checks
    std::vector<std::vector<DeckMeasure>> measures;
    for (std::size_t i = 0; i < decks.size(); ++i) measures.push_back(read_deck(*decks[i].settings, decks[i].plan, results[i]));
    for (std::size_t i = 0; i < decks.size(); ++i) {
        decks[i].store(decks[i].plan, measures[i]);
        if (!costs) continue;
        Cost& cost = (*costs)[{decks[i].corner, decks[i].plan.cell.cell}];
        cost.decks += 1;
        cost.cache_hits += results[i].cache_hit ? 1 : 0;
        cost.points += decks[i].plan.points.size();
        cost.cpu_seconds += results[i].cpu_seconds;
    }
    return results;
}

}  // namespace keld
