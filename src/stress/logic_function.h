// ---------------------------------------------------------------------------
// logic_function.h  Liberty function strings, arc sense and side states
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "base/arc_kind.h"

namespace keld {

// Pin name to 0 or 1
using PinState = std::map<std::string, int>;

// "A=1 B=0"
std::string format_state(const PinState& state);

constexpr std::size_t max_enumerated_pins = 16;

// All assignments, first pin most significant
std::vector<PinState> enumerate_states(const std::vector<std::string>& pins);

// ---------------------------------------------------------------------------
// Function expression
// ---------------------------------------------------------------------------

// XOR binds tighter than AND here, as Liberty defines it. Tightest first the
// operators are ! and postfix ', then ^, then & and *, then | and +.
class LogicFunction {
public:
    explicit LogicFunction(const std::string& text);

    int evaluate(const PinState& state) const;

    // Sorted, each once
    std::vector<std::string> pins() const;

    const std::string& text() const { return text_; }

private:
    enum class Operator { pin, constant, negate, conjoin, disjoin, exclusive };

    struct Node {
        Operator    op       = Operator::constant;
        std::string pin;
        int         constant = 0;
        int         left     = -1;
        int         right    = -1;
    };

    int evaluate_node(int index, const PinState& state) const;

    std::string       text_;
    std::vector<Node> nodes_;
    int               root_ = -1;

    friend class FunctionParser;
};

// ---------------------------------------------------------------------------
// Arc sense and side states
// ---------------------------------------------------------------------------

// positive_unate, negative_unate or non_unate. States in which a given
// three_state expression is 1 at either level of related_pin are left out,
// because the output floats there.
TimingSense sense_from_function(const std::string& function, const std::string& related_pin,
                                const std::vector<std::string>& inputs, const std::string& three_state = "");

// A non_unate arc is asked once per timing group, with that group's
// positive_unate or negative_unate sense.
std::vector<PinState> side_states(const std::string& function, const std::string& related_pin,
                                  const std::vector<std::string>& inputs, TimingSense sense,
                                  const std::string& three_state = "");

// ---------------------------------------------------------------------------
// Three-state arcs
// ---------------------------------------------------------------------------

// One side state of a three_state_enable or three_state_disable arc, with
// the level that the function drives while the output is enabled
struct ThreeStateSide {
    PinState others;
    int driven_level = 0;
};

struct ThreeStateArc {
    TimingSense sense = TimingSense::positive_unate;   // positive when the related pin's rise makes the change
    std::vector<ThreeStateSide> sides;
};

// Every assignment of the other inputs under which one edge of the related
// pin turns the three_state expression from 1 to 0 (enable) or from 0 to 1
// (disable). Throws InputError naming the arc when no assignment does, or
// when the edge that does it differs between assignments.
ThreeStateArc three_state_arc(const std::string& function, const std::string& three_state,
                              const std::string& related_pin, const std::vector<std::string>& inputs, bool enable);

}  // namespace keld
