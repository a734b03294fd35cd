// ---------------------------------------------------------------------------
// switch_level.h  Switch-level evaluation and function agreement
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/cell.h"
#include "stress/logic_function.h"

namespace keld {

enum class Logic { zero, one, floating };

using NetValues = std::map<std::string, Logic>;

std::string logic_name(Logic value);

// ---------------------------------------------------------------------------
// Evaluation
// ---------------------------------------------------------------------------

// Netlist prepared for repeated evaluation
class SwitchNetwork {
public:
    explicit SwitchNetwork(const Subckt& netlist);

    // Input pins drive their nets as the rails do. The pass limit counts passes
    // that change a net and defaults to the number of devices.
    NetValues evaluate(const PinState& inputs) const;
    NetValues evaluate(const PinState& inputs, std::size_t pass_limit) const;

private:
    struct Switch {
        bool        conducts_on_one = false;
        std::size_t gate            = 0;
        std::size_t drain           = 0;
        std::size_t source          = 0;
    };

    std::size_t net_index(const std::string& net);
    std::string where() const;

    std::string                        cell_;
    std::string                        source_file_;
    int                                first_line_ = 0;
    std::vector<std::string>           ports_;
    std::vector<std::string>           nets_;
    std::map<std::string, std::size_t> index_;
    std::vector<Switch>                switches_;
};

// One-off evaluation
NetValues evaluate_switch_level(const Subckt& netlist, const PinState& inputs);

// ---------------------------------------------------------------------------
// Agreement with the Liberty cell
// ---------------------------------------------------------------------------

// Parsed functions of one Liberty cell
class CellAgreement {
public:
    CellAgreement(const LibCell& cell, const Subckt& netlist);

    // Liberty file order
    const std::vector<std::string>& inputs() const { return inputs_; }

    // Throws at the first mismatch
    void check(const PinState& state, const NetValues& values) const;

private:
    struct Output {
        std::string                  name;
        LogicFunction                function;
        std::optional<LogicFunction> three_state;
    };

    std::string              cell_;
    std::vector<std::string> inputs_;
    std::vector<Output>      outputs_;
};

// Every input state, every output
void check_agreement(const Subckt& netlist, const LibCell& cell);

}  // namespace keld
