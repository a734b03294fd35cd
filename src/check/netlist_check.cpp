// ---------------------------------------------------------------------------
// netlist_check.cpp  Gate offset sources of aged netlists
// ---------------------------------------------------------------------------
#include "check/netlist_check.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "base/errors.h"
#include "base/text.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "netlist/corner_netlist.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Written netlist
// ---------------------------------------------------------------------------

struct Card {
    int line = 0;
    std::vector<std::string> fields;
};

struct OffsetSource {
    int line = 0;
    std::string name;
    std::string positive;
    std::string negative;
    double value = 0.0;
};

struct WrittenNetlist {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Card> devices;
    std::vector<OffsetSource> sources;
};

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> fields;
    for (std::string field; stream >> field;) fields.push_back(field);
    return fields;
}

std::string where(const std::string& path, int line) {
    return path + ":" + std::to_string(line);
}

// A plain number with at most one SPICE scale suffix (40m, 4e-2)
double parse_value(const std::string& text, const std::string& path, int line) {
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};

    const char* begin = text.c_str();
    char* end = nullptr;
    const double number = std::strtod(begin, &end);
    const std::string rest = lower(end);
    if (end != begin && rest.empty() && std::isfinite(number)) return number;
    if (end != begin && std::isfinite(number))
        for (const auto& [suffix, scale] : scales)
            if (rest == suffix) return number * scale;
    throw InputError(where(path, line) + ": source value '" + text + "' is not a number");
}

// Joins '+' continuations and skips '*' comments. Only a .subckt card,
// X and V cards and .ends are accepted, so any other card fails the file.
WrittenNetlist parse_netlist(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw InputError(path + ": cannot be read");

    // logical cards
    std::vector<Card> cards;
    std::string text;
    for (int number = 1; std::getline(file, text); ++number) {
        if (!text.empty() && text.back() == '\r') text.pop_back();
        const auto fields = split(text);
        if (fields.empty() || fields.front()[0] == '*') continue;
        if (fields.front()[0] == '+') {
            if (cards.empty()) throw InputError(where(path, number) + ": continuation without a card");
            auto& last = cards.back().fields;
            if (fields.front().size() > 1) last.push_back(fields.front().substr(1));
            last.insert(last.end(), fields.begin() + 1, fields.end());
            continue;
        }
        cards.push_back({number, fields});
    }

    // subcircuit body
    WrittenNetlist netlist;
    enum class State { before, inside, after } state = State::before;
    for (const auto& card : cards) {
        const auto& fields = card.fields;
        const std::string keyword = lower(fields.front());
        const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(keyword[0])));

        if (state == State::before) {
            if (keyword != ".subckt" || fields.size() < 2)
                throw InputError(where(path, card.line) + ": expected .subckt, found '" +
                                 fields.front() + "'");
            netlist.name = fields[1];
            netlist.ports.assign(fields.begin() + 2, fields.end());
            state = State::inside;
        } else if (state == State::after) {
            throw InputError(where(path, card.line) + ": card '" + fields.front() + "' after .ends");
        } else if (keyword == ".ends") {
            if (fields.size() > 2 || (fields.size() == 2 && fields[1] != netlist.name))
                throw InputError(where(path, card.line) + ": .ends does not close " + netlist.name);
            state = State::after;
        } else if (kind == 'X') {
            if (fields.size() < 6)
                throw InputError(where(path, card.line) + ": device " + fields.front() +
                                 " has too few fields");
            netlist.devices.push_back(card);
        } else if (kind == 'V') {
            const bool has_dc = fields.size() == 5 && lower(fields[3]) == "dc";
            if (fields.size() != 4 && !has_dc)
                throw InputError(where(path, card.line) + ": source " + fields.front() +
                                 " is not 'V name n+ n- value'");
            netlist.sources.push_back({card.line, fields[0], fields[1], fields[2],
                                       parse_value(fields.back(), path, card.line)});
        } else {
            throw InputError(where(path, card.line) + ": unexpected card '" + fields.front() + "'");
        }
    }
    if (state == State::before) throw InputError(path + ": no .subckt card");
    if (state == State::inside) throw InputError(path + ": .subckt " + netlist.name + " has no .ends");
    return netlist;
}

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

// The checker spells the aged node and source names itself, apart from the
// writer, so a naming fault in the writer cannot hide here.
std::string renamed_gate(const std::string& instance) { return instance + "_aged_gate"; }
std::string source_name(const std::string& instance) { return "V" + instance + "_age"; }

struct InstanceFindings {
    const Card* card = nullptr;
    std::vector<double> offsets;
    std::vector<std::string> problems;
};

std::string format(const char* pattern, double value) {
    char text[48];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string verdict(const std::vector<std::string>& problems) {
    if (problems.empty()) return "pass";
    std::string text = "fail";
    for (size_t i = 0; i < problems.size(); ++i) text += (i == 0 ? ": " : "; ") + problems[i];
    return text;
}

// Compares every field but the gate with the kit device.
void compare_fields(const Device& device, const Card& card, std::vector<std::string>& problems) {
    const auto& fields = card.fields;
    const std::vector<std::string> params(fields.begin() + 6, fields.end());
    if (fields[1] != device.drain || fields[3] != device.source || fields[4] != device.bulk ||
        fields[5] != device.model || params != split(device.params))
        problems.push_back("line " + std::to_string(card.line) + " differs from the kit apart from its gate");
}

// Returns the number of failed lines.
int check_one(const NetlistExpectation& item, std::ostream& out) {
    const Subckt& kit = item.kit;
    const std::string label = kit.name;
    out << "netlist " << item.path << '\n';

    WrittenNetlist written;
    try {
        written = parse_netlist(item.path);
    } catch (const InputError& error) {
        out << label << "  unreadable  " << error.what() << "  fail\n";
        return 1;
    }

    int failures = 0;
    std::vector<std::string> general;

    // subcircuit card
    if (written.name != kit.name) general.push_back(".subckt name " + written.name + " is not " + kit.name);
    if (written.ports != kit.ports) general.push_back("ports differ from the kit's");

    // devices
    std::map<std::string, InstanceFindings> findings;
    for (const auto& device : kit.devices) findings[device.name];
    for (const auto& card : written.devices) {
        const std::string& name = card.fields.front();
        auto found = findings.find(name);
        if (found == findings.end())
            general.push_back("device " + name + " at line " + std::to_string(card.line) +
                              " is not in the kit");
        else if (found->second.card)
            general.push_back("device " + name + " appears twice");
        else
            found->second.card = &card;
    }

    // offset sources
    std::map<std::string, std::string> renamed_nodes;
    for (const auto& device : kit.devices) renamed_nodes[renamed_gate(device.name)] = device.name;
    std::map<std::string, const Device*> by_name;
    for (const auto& device : kit.devices) by_name[device.name] = &device;

    for (const auto& source : written.sources) {
        const std::string lead = "source " + source.name + " at line " + std::to_string(source.line);
        const auto positive = renamed_nodes.find(source.positive);
        const auto negative = renamed_nodes.find(source.negative);
        if (positive != renamed_nodes.end() && negative != renamed_nodes.end()) {
            general.push_back(lead + " joins two renamed gates");
            continue;
        }
        if (positive == renamed_nodes.end() && negative == renamed_nodes.end()) {
            general.push_back(lead + " sits on no renamed gate");
            continue;
        }

        const bool aged_first = positive != renamed_nodes.end();
        const std::string& instance = aged_first ? positive->second : negative->second;
        const std::string& other = aged_first ? source.negative : source.positive;
        const Device& device = *by_name.at(instance);
        InstanceFindings& finding = findings.at(instance);

        if (!device.is_pfet()) {
            const std::string kind = device.is_nfet() ? "an nfet" : "a non-pfet";
            finding.problems.push_back(lead + " sits on " + kind + " gate");
        }
        if (other != device.gate)
            finding.problems.push_back(lead + " ties to " + other + ", not gate " + device.gate);
        if (source.name != source_name(instance))
            finding.problems.push_back(lead + " is not named " + source_name(instance));
        finding.offsets.push_back(aged_first ? source.value : -source.value);
    }

    // expected shifts naming no pfet
    for (const auto& [name, shift] : item.dvth_v) {
        const auto device = by_name.find(name);
        if (device == by_name.end() || !device->second->is_pfet())
            general.push_back("expected shift given for " + name + ", which is not a pfet of " + kit.name);
    }

    // one line per instance
    for (const auto& device : kit.devices) {
        InstanceFindings& finding = findings.at(device.name);
        auto& problems = finding.problems;

        if (!finding.card) {
            problems.push_back("device missing from the netlist");
        } else {
            compare_fields(device, *finding.card, problems);
            const std::string& gate = finding.card->fields[2];
            const std::string wanted = device.is_pfet() ? renamed_gate(device.name) : device.gate;
            if (gate != wanted) problems.push_back("gate " + gate + " is not " + wanted);
        }

        if (device.is_pfet()) {
            const auto expected = item.dvth_v.find(device.name);
            const double limit = expected == item.dvth_v.end()
                ? netlist_offset_floor_v
                : std::max(netlist_offset_floor_v, netlist_offset_relative * std::fabs(expected->second));

            if (finding.offsets.size() != 1)
                problems.push_back(std::to_string(finding.offsets.size()) + " offset sources, expected 1");
            if (expected == item.dvth_v.end())
                problems.push_back("no expected shift given");
            else if (finding.offsets.size() == 1 &&
                     !(std::fabs(finding.offsets[0] - expected->second) <= limit))
                problems.push_back("offset differs from +dvth");

            out << label << ' ' << device.name << " pfet  offset "
                << (finding.offsets.size() == 1 ? format("%+.9g", finding.offsets[0]) + " V" : "none")
                << "  expected "
                << (expected != item.dvth_v.end() ? format("%+.9g", expected->second) + " V" : "none")
                << "  limit " << format("%.1e", limit) << " V  " << verdict(problems) << '\n';
        } else {
            out << label << ' ' << device.name << (device.is_nfet() ? " nfet" : " device")
                << "  sources " << finding.offsets.size()
                << "  limit 0  " << verdict(problems) << '\n';
        }
        if (!problems.empty()) ++failures;
    }

    // netlist-wide findings
    for (const auto& problem : general) {
        out << label << "  netlist  " << problem << "  fail\n";
        ++failures;
    }
    return failures;
}

}  // namespace

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

std::vector<NetlistExpectation> aged_netlist_expectations(const LibraryConfig& config,
                                                          const std::vector<std::string>& cells,
                                                          const std::vector<std::string>& corners,
                                                          const BuildPaths& build) {
    KitPaths kit = kit_paths();
    KitLibrary library = read_liberty(kit.liberty_tt, cells);
    std::map<std::string, Subckt> subckts;
    for (const auto& cell : cells) subckts[cell] = read_subckt(kit.spice, cell);

    std::vector<NetlistExpectation> items;
    for (const auto& corner_name : corners) {
        const Corner& corner = config.corner(corner_name);
        if (!corner.aged()) continue;
        for (const auto& cell : cells) {
            NetlistExpectation item;
            item.kit    = subckts.at(cell);
            item.path   = build.netlist(corner.name, cell);
            item.dvth_v = expected_dvth(config, corner, item.kit, library.cells.at(cell));
            items.push_back(item);
        }
    }
    return items;
}

int run_check_netlist(const std::vector<NetlistExpectation>& items, std::ostream& out) {
    if (items.empty()) {
        out << "netlist check  no aged netlists given  fail\n";
        return 1;
    }

    int failures = 0;
    for (const auto& item : items) failures += check_one(item, out);

    out << "netlist check  " << items.size() << " netlists  " << failures << " failures  "
        << (failures == 0 ? "pass" : "fail") << '\n';
    return failures == 0 ? 0 : 1;
}

}  // namespace keld
