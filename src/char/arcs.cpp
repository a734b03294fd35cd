// ---------------------------------------------------------------------------
// arcs.cpp  Timing arcs of a kit cell and their side states
// ---------------------------------------------------------------------------
#include "char/arcs.h"

#include "base/errors.h"
#include "base/names.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Combinational arcs
// ---------------------------------------------------------------------------

ArcPlan combinational_arc(const LibCell& kit_cell, const Pin& pin, const TimingGroup& group,
                          const std::string& where) {
    const std::vector<std::string> inputs = kit_cell.input_pins();
    if (!group.timing_sense) throw InputError(where + ": the kit gives no timing_sense");
    const TimingSense kit_sense = *group.timing_sense;
    if (kit_sense == TimingSense::non_unate)
        throw InputError(where + ": timing_sense non_unate is not built yet; the kit writes a non-unate pin as "
                                 "one positive_unate and one negative_unate group");
    const TimingSense sense = sense_from_function(pin.function, group.related_pin, inputs, pin.three_state);
    if (sense != kit_sense && sense != TimingSense::non_unate)
        throw InputError(where + ": the kit says " + liberty_name(kit_sense) + " but the function " + pin.function +
                         " gives " + liberty_name(sense));

    ArcPlan arc;
    arc.output       = pin.name;
    arc.related_pin  = group.related_pin;
    arc.timing_sense = kit_sense;
    arc.timing_type  = group.timing_type;
    arc.deck_kind    = DeckKind::combinational;
    arc.side_states  = side_states(pin.function, group.related_pin, inputs, kit_sense, pin.three_state);
    if (arc.side_states.empty())
        throw InputError(where + ": no side state makes the output follow " + group.related_pin + " as " +
                         liberty_name(kit_sense));

    // A non-unate pin is written as two groups, one of each sense
    if (sense == TimingSense::non_unate) {
        const TimingSense other =
            kit_sense == TimingSense::positive_unate ? TimingSense::negative_unate : TimingSense::positive_unate;
        bool paired = false;
        for (const auto& twin : pin.timing)
            paired = paired || (twin.related_pin == group.related_pin && twin.timing_sense == other);
        if (!paired)
            throw InputError(where + ": the function " + pin.function + " is non_unate in " + group.related_pin +
                             ", but the kit gives no " + liberty_name(other) + " group beside its " +
                             liberty_name(kit_sense) + " one");
    }

    // One index for all four tables
    auto table = group.tables.find("cell_rise");
    if (table == group.tables.end() || table->second.index_1.size() < 2 || table->second.index_2.size() < 2)
        throw InputError(where + ": the kit gives no two-dimensional cell_rise index");
    for (const char* name : table_names) {
        auto other = group.tables.find(name);
        if (other == group.tables.end() || other->second.index_1 != table->second.index_1 ||
            other->second.index_2 != table->second.index_2)
            throw InputError(where + ": the kit's " + name + " index differs from cell_rise's");
    }
    arc.index_1 = table->second.index_1;
    arc.index_2 = table->second.index_2;
    return arc;
}

// ---------------------------------------------------------------------------
// Three-state arcs
// ---------------------------------------------------------------------------

// An enable arc measures both edges on the kit's index; a disable arc its
// delays only, since its transitions are written as scalar zero, as the kit
// writes them
ArcPlan three_state_arc_plan(const LibCell& kit_cell, const Pin& pin, const TimingGroup& group,
                             const std::string& where) {
    const bool enable = group.timing_type == TimingType::three_state_enable;
    if (!group.timing_sense) throw InputError(where + ": the kit gives no timing_sense");
    const ThreeStateArc sides =
        three_state_arc(pin.function, pin.three_state, group.related_pin, kit_cell.input_pins(), enable);
    if (sides.sense != *group.timing_sense)
        throw InputError(where + ": the kit says " + liberty_name(*group.timing_sense) + " but the three_state " +
                         pin.three_state + " gives " + liberty_name(sides.sense));

    ArcPlan arc;
    arc.output       = pin.name;
    arc.related_pin  = group.related_pin;
    arc.timing_sense = sides.sense;
    arc.timing_type  = group.timing_type;
    arc.deck_kind    = enable ? DeckKind::three_state_enable : DeckKind::three_state_disable;
    for (const auto& side : sides.sides) {
        arc.side_states.push_back(side.others);
        arc.driven_levels.push_back(side.driven_level);
    }

    // The delay tables give the index
    auto table = group.tables.find("cell_rise");
    auto other = group.tables.find("cell_fall");
    if (table == group.tables.end() || other == group.tables.end() || table->second.index_1.size() < 2 ||
        table->second.index_2.size() < 2 || other->second.index_1 != table->second.index_1 ||
        other->second.index_2 != table->second.index_2)
        throw InputError(where + ": the kit gives no two-dimensional cell_rise and cell_fall on one index");
    arc.index_1 = table->second.index_1;
    arc.index_2 = table->second.index_2;
    return arc;
}

}  // namespace

// ---------------------------------------------------------------------------
// Planning
// ---------------------------------------------------------------------------

std::vector<ArcPlan> plan_arcs(const LibCell& kit_cell) {
    std::vector<ArcPlan> arcs;
    for (const auto& pin : kit_cell.pins) {
        if (pin.direction != "output") continue;
        for (const auto& group : pin.timing) {
            const std::string where = kit_cell.name + " " + arc_name(group.related_pin, pin.name);

            // The one dispatch on the kit's timing type
            switch (group.timing_type) {
                case TimingType::combinational:
                    arcs.push_back(combinational_arc(kit_cell, pin, group, where));
                    break;
                case TimingType::three_state_enable:
                case TimingType::three_state_disable:
                    arcs.push_back(three_state_arc_plan(kit_cell, pin, group, where));
                    break;
                case TimingType::other:
                    throw InputError(where + ": timing_type " + group.other_type +
                                     " is not one that KELD characterises");
            }
        }
    }
    if (arcs.empty()) throw InputError(kit_cell.name + ": the kit gives no timing arc");
    return arcs;
}

PinCapacitance own_capacitance(const LibCell& written_cell, const std::string& output) {
    const Pin* pin = written_cell.find_pin(output);
    if (!pin) throw InputError(written_cell.source_file + ": " + written_cell.name + " has no output " + output);
    if (pin->three_state.empty()) return {};
    if (!(pin->rise_capacitance > 0) || !(pin->fall_capacitance > 0))
        throw InputError(written_cell.source_file + ": " + written_cell.name + " three-state output " + output +
                         " has no positive rise_capacitance and fall_capacitance");
    return {pin->rise_capacitance, pin->fall_capacitance};
}

}  // namespace keld
