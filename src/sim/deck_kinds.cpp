// ---------------------------------------------------------------------------
// deck_kinds.cpp  Table of deck kinds and their one dispatch
// ---------------------------------------------------------------------------
#include "sim/deck_kinds.h"

#include "base/errors.h"
#include "base/files.h"
#include "sim/cap_deck.h"
#include "sim/comb_deck.h"
#include "sim/three_state_decks.h"

namespace keld {

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

const std::vector<DeckKindEntry>& deck_kinds() {
    const std::vector<std::string> both_edges = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    static const std::vector<DeckKindEntry> table = {
        {DeckKind::combinational,       "combinational",       "decks/comb_arc.sp",    2, comb_deck_job,
         read_comb_lines,               both_edges},
        {DeckKind::three_state_enable,  "three_state_enable",  "decks/enable_arc.sp",  1, enable_deck_job,
         read_enable_lines,             both_edges},
        {DeckKind::three_state_disable, "three_state_disable", "decks/disable_arc.sp", 1, disable_deck_job,
         read_disable_lines,            {"cell_rise", "cell_fall"}},
        {DeckKind::pin_capacitance,     "pin_capacitance",     "decks/pin_cap.sp",     2, cap_deck_job,
         read_cap_lines,                {}},
    };
    return table;
}

const char* deck_kind_name(DeckKind kind) {
    switch (kind) {
        case DeckKind::combinational:       return "combinational";
        case DeckKind::three_state_enable:  return "three_state_enable";
        case DeckKind::three_state_disable: return "three_state_disable";
        case DeckKind::pin_capacitance:     return "pin_capacitance";
    }
    throw InputError("deck kind out of range");
}

const DeckKindEntry& deck_kind(DeckKind kind) {
    for (const auto& entry : deck_kinds())
        if (entry.kind == kind) return entry;
    throw InputError(std::string("deck kind ") + deck_kind_name(kind) + " is not built yet: it has no template");
}

const DeckKindEntry& deck_kind_named(const std::string& name) {
    for (const auto& entry : deck_kinds())
        if (name == entry.name) return entry;
    std::string known;
    for (const auto& entry : deck_kinds()) known += (known.empty() ? "" : ", ") + std::string(entry.name);
    throw InputError("unknown deck kind \"" + name + "\" (the kinds built are " + known + ")");
}

// ---------------------------------------------------------------------------
// Dispatch
// ---------------------------------------------------------------------------

DeckJob deck_job(const DeckSettings& settings, const DeckPlan& plan, const std::string& name) {
    return deck_kind(plan.kind).job(settings, plan, name);
}

std::vector<DeckMeasure> read_deck(const DeckSettings& settings, const DeckPlan& plan, const DeckResult& result) {
    return deck_kind(plan.kind).read(settings, plan, result.lines, result.name);
}

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

DeckSettings deck_settings(double vdd, const StepRule& rule, const LibHeader& header, const KitPaths& kit,
                           const std::string& root, const BuildPaths& build) {
    const int step_divisor = rule.divisor;
    if (header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall ||
        header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall)
        throw InputError(kit.liberty_tt + ": rise and fall slew thresholds differ");
    if (!(header.default_max_transition > 0))
        throw InputError(kit.liberty_tt + ": default_max_transition is missing or not positive; the arc decks set "
                                          "their first window from it");
    if (!(vdd > 0)) throw InputError("deck settings: vdd " + std::to_string(vdd) + " V is not positive");
    if (step_divisor < 1)
        throw InputError("deck settings: step divisor " + std::to_string(step_divisor) + " is not a positive count");
    if (!(rule.reltol >= 0 && rule.reltol < 1))
        throw InputError("deck settings: reltol " + std::to_string(rule.reltol) + " lies outside [0, 1)");
    DeckSettings settings;
    settings.vdd          = vdd;
    settings.step_divisor = step_divisor;
    settings.reltol       = rule.reltol;
    settings.header       = &header;
    settings.model_lib    = kit.model_lib;
    for (const auto& entry : deck_kinds())
        settings.templates[entry.kind] = read_file_bytes(root + "/" + entry.template_file);
    settings.slew_span    = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    settings.run_dir      = build.run();
    settings.kit_version_file = kit.version_file;
    return settings;
}

std::map<std::string, DeckSettings> cell_settings(const LibraryConfig& config, const std::vector<std::string>& cells,
                                                  const LibHeader& header, const KitPaths& kit,
                                                  const std::string& root, const BuildPaths& build) {
    std::map<std::string, DeckSettings> settings;
    for (const auto& cell : cells)
        settings.emplace(cell, deck_settings(config.vdd, config.step_rule(cell), header, kit, root, build));
    return settings;
}

}  // namespace keld
