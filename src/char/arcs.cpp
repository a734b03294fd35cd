// ---------------------------------------------------------------------------
// arcs.cpp  Timing arcs of a kit cell and their side states
// ---------------------------------------------------------------------------
#include "char/arcs.h"

#include "base/errors.h"
#include "base/names.h"

namespace keld {

std::vector<ArcPlan> plan_arcs(const LibCell& kit_cell) {
    std::vector<ArcPlan> arcs;
    std::vector<std::string> inputs = kit_cell.input_pins();
    for (const auto& pin : kit_cell.pins) {
        if (pin.direction != "output") continue;
        for (const auto& group : pin.timing) {
            std::string where = kit_cell.name + " " + group.related_pin + "-" + pin.name;
            if (group.timing_type != "combinational")
                throw InputError(where + ": timing_type " + group.timing_type + " is not built yet");
            if (group.timing_sense != "positive_unate" && group.timing_sense != "negative_unate")
                throw InputError(where + ": timing_sense " + group.timing_sense + " is not built yet");
            std::string sense = sense_from_function(pin.function, group.related_pin, inputs, pin.three_state);
            if (sense != group.timing_sense && sense != "non_unate")
                throw InputError(where + ": the kit says " + group.timing_sense + " but the function " +
                                 pin.function + " gives " + sense);

            ArcPlan arc;
            arc.output       = pin.name;
            arc.related_pin  = group.related_pin;
            arc.timing_sense = group.timing_sense;
            arc.timing_type  = group.timing_type;
            arc.side_states  = side_states(pin.function, group.related_pin, inputs, group.timing_sense,
                                           pin.three_state);
            if (arc.side_states.empty())
                throw InputError(where + ": no side state makes the output follow " + group.related_pin + " as " +
                                 group.timing_sense);

            // A non-unate pin is written as two groups, one of each sense
            if (sense == "non_unate") {
                const std::string other =
                    group.timing_sense == "positive_unate" ? "negative_unate" : "positive_unate";
                bool paired = false;
                for (const auto& twin : pin.timing)
                    paired = paired || (twin.related_pin == group.related_pin && twin.timing_sense == other);
                if (!paired)
                    throw InputError(where + ": the function " + pin.function + " is non_unate in " +
                                     group.related_pin + ", but the kit gives no " + other + " group beside its " +
                                     group.timing_sense + " one");
            }

            // One index for all four tables
            auto table = group.tables.find("cell_rise");
            if (table == group.tables.end() || table->second.index_1.size() < 2 ||
                table->second.index_2.size() < 2)
                throw InputError(where + ": the kit gives no two-dimensional cell_rise index");
            for (const char* name : table_names) {
                auto other = group.tables.find(name);
                if (other == group.tables.end() || other->second.index_1 != table->second.index_1 ||
                    other->second.index_2 != table->second.index_2)
                    throw InputError(where + ": the kit's " + name + " index differs from cell_rise's");
            }
            arc.index_1 = table->second.index_1;
            arc.index_2 = table->second.index_2;
            arcs.push_back(arc);
        }
    }
    if (arcs.empty()) throw InputError(kit_cell.name + ": the kit gives no timing arc");
    return arcs;
}

}  // namespace keld
