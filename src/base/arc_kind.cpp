// ---------------------------------------------------------------------------
// arc_kind.cpp  Timing types and senses of an arc
// ---------------------------------------------------------------------------
#include "base/arc_kind.h"

#include "base/errors.h"

namespace keld {

const char* liberty_name(TimingType type) {
    switch (type) {
        case TimingType::combinational:       return "combinational";
        case TimingType::three_state_enable:  return "three_state_enable";
        case TimingType::three_state_disable: return "three_state_disable";
        case TimingType::other:               return "other";
    }
    throw InputError("timing type out of range");
}

const char* liberty_name(TimingSense sense) {
    switch (sense) {
        case TimingSense::positive_unate: return "positive_unate";
        case TimingSense::negative_unate: return "negative_unate";
        case TimingSense::non_unate:      return "non_unate";
    }
    throw InputError("timing sense out of range");
}

TimingType timing_type_named(const std::string& name, const std::string& where) {
    if (name.empty()) throw InputError(where + ": timing_type is empty");
    for (TimingType type :
         {TimingType::combinational, TimingType::three_state_enable, TimingType::three_state_disable})
        if (name == liberty_name(type)) return type;
    return TimingType::other;
}

TimingSense timing_sense_named(const std::string& name, const std::string& where) {
    for (TimingSense sense : {TimingSense::positive_unate, TimingSense::negative_unate, TimingSense::non_unate})
        if (name == liberty_name(sense)) return sense;
    throw InputError(where + ": timing_sense \"" + name + "\" is not one that KELD reads (positive_unate, "
                     "negative_unate, non_unate)");
}

bool output_rises(TimingSense sense, bool input_rise) {
    if (sense == TimingSense::non_unate)
        throw InputError("a non_unate arc gives both output edges for one input edge");
    return (sense == TimingSense::positive_unate) == input_rise;
}

}  // namespace keld
