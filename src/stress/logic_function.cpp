// ---------------------------------------------------------------------------
// logic_function.cpp  Liberty function strings, arc sense and side states
// ---------------------------------------------------------------------------
#include "stress/logic_function.h"

#include <algorithm>

#include <cctype>
#include <set>

#include "base/errors.h"

namespace keld {

std::string format_state(const PinState& state) {
    std::string text;
    for (const auto& [pin, value] : state) {
        if (!text.empty()) text += ' ';
        text += pin + '=' + std::to_string(value);
    }
    return text.empty() ? "(no inputs)" : text;
}

std::vector<PinState> enumerate_states(const std::vector<std::string>& pins) {
    if (pins.size() > max_enumerated_pins)
        throw InputError(std::to_string(pins.size()) + " pins to enumerate, more than the limit of " +
                         std::to_string(max_enumerated_pins));

    const std::size_t count = std::size_t{1} << pins.size();
    std::vector<PinState> states;
    states.reserve(count);
    for (std::size_t code = 0; code < count; ++code) {
        PinState state;
        for (std::size_t i = 0; i < pins.size(); ++i)
            state[pins[i]] = static_cast<int>((code >> (pins.size() - 1 - i)) & 1u);
        states.push_back(std::move(state));
    }
    return states;
}

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

class FunctionParser {
public:
    FunctionParser(const std::string& text, std::vector<LogicFunction::Node>& nodes)
        : text_(text), nodes_(nodes) {}

    int parse() {
        skip_space();
        if (position_ == text_.size()) fail("it is empty");
        const int root = parse_disjunction();
        skip_space();
        if (position_ != text_.size()) {
            if (is_name_char(text_[position_]) || text_[position_] == '(' || text_[position_] == '!')
                fail("an operator is missing");
            fail(std::string("unexpected '") + text_[position_] + "'");
        }
        return root;
    }

private:
    using Node     = LogicFunction::Node;
    using Operator = LogicFunction::Operator;

    static bool is_name_char(char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    [[noreturn]] void fail(const std::string& reason) const {
        throw InputError("function \"" + text_ + "\" is garbled at column " + std::to_string(position_ + 1) +
                         ": " + reason);
    }

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool accept(const std::string& symbols) {
        skip_space();
        if (position_ < text_.size() && symbols.find(text_[position_]) != std::string::npos) {
            ++position_;
            return true;
        }
        return false;
    }

    int add(Node node) {
        nodes_.push_back(std::move(node));
        return static_cast<int>(nodes_.size()) - 1;
    }

    int binary(Operator op, int left, int right) {
        Node node;
        node.op    = op;
        node.left  = left;
        node.right = right;
        return add(node);
    }

    int negate(int operand) {
        Node node;
        node.op   = Operator::negate;
        node.left = operand;
        return add(node);
    }

    int parse_disjunction() {
        int left = parse_conjunction();
        while (accept("|+")) left = binary(Operator::disjoin, left, parse_conjunction());
        return left;
    }

    int parse_conjunction() {
        int left = parse_exclusive();
        while (accept("&*")) left = binary(Operator::conjoin, left, parse_exclusive());
        return left;
    }

    int parse_exclusive() {
        int left = parse_unary();
        while (accept("^")) left = binary(Operator::exclusive, left, parse_unary());
        return left;
    }

    int parse_unary() {
        if (accept("!")) return negate(parse_unary());
        int operand = parse_primary();
        while (accept("'")) operand = negate(operand);
        return operand;
    }

    int parse_primary() {
        skip_space();
        if (position_ == text_.size()) fail("it ends where an operand is expected");

        if (accept("(")) {
            const int inner = parse_disjunction();
            if (!accept(")")) {
                if (position_ == text_.size()) fail("a ')' is missing");
                fail(std::string("expected ')' but found '") + text_[position_] + "'");
            }
            return inner;
        }

        const std::size_t start = position_;
        while (position_ < text_.size() && is_name_char(text_[position_])) ++position_;
        const std::string word = text_.substr(start, position_ - start);
        if (word.empty()) {
            position_ = start;
            fail(std::string("expected a pin, 0, 1, ! or ( but found '") + text_[start] + "'");
        }

        Node node;
        if (std::isdigit(static_cast<unsigned char>(word[0]))) {
            if (word != "0" && word != "1") {
                position_ = start;
                fail("\"" + word + "\" is neither a constant nor a pin name");
            }
            node.op       = Operator::constant;
            node.constant = word == "1" ? 1 : 0;
        } else {
            node.op  = Operator::pin;
            node.pin = word;
        }
        return add(node);
    }

    const std::string& text_;
    std::vector<Node>& nodes_;
    std::size_t        position_ = 0;
};

// ---------------------------------------------------------------------------
// Evaluation
// ---------------------------------------------------------------------------

LogicFunction::LogicFunction(const std::string& text) : text_(text) {
    root_ = FunctionParser(text_, nodes_).parse();
}

int LogicFunction::evaluate(const PinState& state) const { return evaluate_node(root_, state); }

int LogicFunction::evaluate_node(int index, const PinState& state) const {
    const Node& node = nodes_[static_cast<std::size_t>(index)];
    switch (node.op) {
    case Operator::pin: {
        const auto found = state.find(node.pin);
        if (found == state.end())
            throw InputError("function \"" + text_ + "\" uses pin " + node.pin + ", which has no value in state " +
                             format_state(state));
        return found->second != 0 ? 1 : 0;
    }
    case Operator::constant:
        return node.constant;
    case Operator::negate:
        return 1 - evaluate_node(node.left, state);
    case Operator::conjoin:
        return evaluate_node(node.left, state) & evaluate_node(node.right, state);
    case Operator::disjoin:
        return evaluate_node(node.left, state) | evaluate_node(node.right, state);
    case Operator::exclusive:
        return evaluate_node(node.left, state) ^ evaluate_node(node.right, state);
    }
    return 0;
}

std::vector<std::string> LogicFunction::pins() const {
    std::set<std::string> names;
    for (const auto& node : nodes_)
        if (node.op == Operator::pin) names.insert(node.pin);
    return {names.begin(), names.end()};
}

// ---------------------------------------------------------------------------
// Sense and side states
// ---------------------------------------------------------------------------

namespace {

struct Toggle {
    PinState others;
    int      before = 0;   // output with the related pin at 0
    int      after  = 0;   // output with the related pin at 1
};

// Output at both levels of related_pin for every driven assignment of the others
std::vector<Toggle> toggles(const std::string& function, const std::string& related_pin,
                            const std::vector<std::string>& inputs, const std::string& three_state) {
    const LogicFunction expression(function);
    const LogicFunction disabled(three_state.empty() ? "0" : three_state);

    std::set<std::string> input_set;
    for (const auto& pin : inputs)
        if (!input_set.insert(pin).second)
            throw InputError("input " + pin + " is listed twice for function \"" + function + "\"");
    if (!input_set.count(related_pin))
        throw InputError("related pin " + related_pin + " is not an input of function \"" + function + "\"");
    for (const auto* used : {&expression, &disabled})
        for (const auto& pin : used->pins())
            if (!input_set.count(pin))
                throw InputError("function \"" + used->text() + "\" uses pin " + pin + ", which is not an input");

    std::vector<std::string> others;
    for (const auto& pin : inputs)
        if (pin != related_pin) others.push_back(pin);

    std::vector<Toggle> result;
    for (auto& state : enumerate_states(others)) {
        Toggle toggle;
        toggle.others = state;

        state[related_pin] = 0;
        toggle.before      = expression.evaluate(state);
        bool floats        = disabled.evaluate(state) == 1;

        state[related_pin] = 1;
        toggle.after       = expression.evaluate(state);
        floats             = floats || disabled.evaluate(state) == 1;

        if (!floats) result.push_back(std::move(toggle));
    }
    return result;
}

}  // namespace

TimingSense sense_from_function(const std::string& function, const std::string& related_pin,
                                const std::vector<std::string>& inputs, const std::string& three_state) {
    bool positive = false;
    bool negative = false;
    for (const auto& toggle : toggles(function, related_pin, inputs, three_state)) {
        if (toggle.before == 0 && toggle.after == 1) positive = true;
        if (toggle.before == 1 && toggle.after == 0) negative = true;
    }

    if (positive && negative) return TimingSense::non_unate;
    if (positive) return TimingSense::positive_unate;
    if (negative) return TimingSense::negative_unate;
    throw InputError("function \"" + function + "\" does not depend on related pin " + related_pin);
}

std::vector<PinState> side_states(const std::string& function, const std::string& related_pin,
                                  const std::vector<std::string>& inputs, TimingSense sense,
                                  const std::string& three_state) {
    if (sense == TimingSense::non_unate)
        throw InputError("side states need positive_unate or negative_unate, not \"non_unate\" (arc " +
                         related_pin + " of function \"" + function + "\")");
    const int wanted_after = sense == TimingSense::positive_unate ? 1 : 0;

    std::vector<PinState> states;
    for (const auto& toggle : toggles(function, related_pin, inputs, three_state))
        if (toggle.before != toggle.after && toggle.after == wanted_after) states.push_back(toggle.others);

    if (states.empty())
        throw InputError("related pin " + related_pin + " never toggles function \"" + function + "\" with sense " +
                         liberty_name(sense));
    return states;
}

ThreeStateArc three_state_arc(const std::string& function, const std::string& three_state,
                              const std::string& related_pin, const std::vector<std::string>& inputs, bool enable) {
    const std::string arc = std::string(enable ? "three_state_enable" : "three_state_disable") + " arc of " +
                            related_pin + " (function \"" + function + "\", three_state \"" + three_state + "\")";
    if (three_state.empty()) throw InputError(arc + ": the output has no three_state expression");
    const LogicFunction output(function);
    const LogicFunction disabled(three_state);

    std::vector<std::string> others;
    for (const auto& pin : inputs)
        if (pin != related_pin) others.push_back(pin);
    if (std::find(inputs.begin(), inputs.end(), related_pin) == inputs.end())
        throw InputError(arc + ": " + related_pin + " is no input of the cell");

    ThreeStateArc result;
    bool rise_seen = false, fall_seen = false;
    for (const auto& state : enumerate_states(others)) {
        PinState low = state, high = state;
        low[related_pin]  = 0;
        high[related_pin] = 1;
        const int off_low = disabled.evaluate(low), off_high = disabled.evaluate(high);
        if (off_low == off_high) continue;

        // Enabling goes from off to on, disabling from on to off
        const bool on_rise   = enable ? off_low == 1 : off_low == 0;
        const PinState& on   = off_low == 0 ? low : high;
        (on_rise ? rise_seen : fall_seen) = true;
        result.sides.push_back({state, output.evaluate(on)});
    }
    if (result.sides.empty()) throw InputError(arc + ": no state of the other inputs lets " + related_pin + " switch it");
    if (rise_seen && fall_seen)
        throw InputError(arc + ": " + related_pin + " switches it on a rise in some states and a fall in others");
    result.sense = rise_seen ? TimingSense::positive_unate : TimingSense::negative_unate;
    return result;
}

}  // namespace keld
