// ---------------------------------------------------------------------------
// arc_kind.h  Timing types and senses of an arc
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace keld {

// ---------------------------------------------------------------------------
// Kinds
// ---------------------------------------------------------------------------

// Liberty's timing_type values that KELD characterises; every other value
// (setup_rising, min_pulse_width, ...) is read as other, with its name kept
// beside it, and planning refuses it naming the cell and arc
enum class TimingType { combinational, three_state_enable, three_state_disable, other };

// Liberty's timing_sense values
enum class TimingSense { positive_unate, negative_unate, non_unate };

// ---------------------------------------------------------------------------
// Liberty names
// ---------------------------------------------------------------------------

const char* liberty_name(TimingType type);
const char* liberty_name(TimingSense sense);

// A timing_type name that KELD does not characterise gives other. Throws
// InputError naming `where` for an empty name.
TimingType timing_type_named(const std::string& name, const std::string& where);

// Throws InputError naming `where` and the value for a name that is not one
// of Liberty's three senses
TimingSense timing_sense_named(const std::string& name, const std::string& where);

// The output edge that an input edge gives under a unate sense; non_unate
// throws InputError, because it gives both
bool output_rises(TimingSense sense, bool input_rise);

// "A-Y", the name of an arc in reports, deck names and messages
inline std::string arc_name(const std::string& related_pin, const std::string& output) {
    return related_pin + "-" + output;
}

}  // namespace keld
