// ---------------------------------------------------------------------------
// deck_builder_test.cpp  Template filling, SPICE numbers and deck placeholders
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <map>
#include <regex>
#include <set>
#include <string>

#include "base/errors.h"
#include "base/files.h"
#include "sim/deck_builder.h"
#include "test_support.h"

namespace {

using namespace keld;

std::set<std::string> placeholders(const std::string& text) {
    std::set<std::string> keys;
    const std::regex pattern(R"(\{\{([A-Za-z0-9_]+)\}\})");
    for (std::sregex_iterator match(text.begin(), text.end(), pattern), end; match != end; ++match)
        keys.insert((*match)[1]);
    return keys;
}

std::map<std::string, std::string> dummy_values(const std::set<std::string>& keys) {
    std::map<std::string, std::string> values;
    for (const auto& key : keys) values[key] = "<" + key + ">";
    return values;
}

// ---------------------------------------------------------------------------
// Keys that characterise.cpp fills
// ---------------------------------------------------------------------------

// Taken from the value maps of arc_deck and cap_deck. A key added on either
// side without the other fails the placeholder tests below.
const std::set<std::string> arc_keys = {
    "DECK",            "MODEL_LIB",       "NETLIST",         "VDD",
    "TEMP",            "SIDE_SOURCES",    "STATE_VECTORS",   "SIDE_ALTER",
    "SIDE_READ",       "PIN",             "OUT",             "ARC",
    "PORTS",           "CELL",            "SLEW_SPAN",       "SLEWS",
    "LOADS",           "STATES",          "PILOTS",          "N_POINTS",
    "DIVISOR",         "TRANS_PER_LOAD",  "MEASURES_RISE",   "MEASURES_FALL",
    "EDGE_AFTER_RISE", "EDGE_AFTER_FALL", "RAIL_AFTER_RISE", "RAIL_AFTER_FALL",
    "SETTLE_TARGET",   "MAX_RUNS",        "MAX_TIME_POINTS", "OPTIONS",
    "RAMP_SEGMENTS",   "WINDOW_BASE",     "WINDOW_EDGES",    "STEP_FROM_RAMP",
    "PREROLL",         "START_AT",        "BEFORE",          "BEFORE_SETTLE",
    "OFFSET_VECTORS",  "OFFSET_ALTER",    "OFFSET_READ",     "OWN_LOAD",
    "OWN_LOAD_EDGE",   "OWN_READ_EDGE",   "OWN_READ",
};

const std::set<std::string> cap_keys = {
    "DECK",           "MODEL_LIB",      "NETLIST",        "VDD",
    "SLEW",           "GAP",            "TEMP",           "SIDE_SOURCES",
    "STATE_VECTORS",  "SIDE_ALTER",     "SIDE_READ",      "PIN",
    "PORTS",          "CELL",           "SLEW_SPAN",      "LOADS",
    "STATES",         "N_STATES",       "STEP",           "STOP",
    "MID",
};

// ---------------------------------------------------------------------------
// fill_template
// ---------------------------------------------------------------------------

TEST(DeckBuilder, FillReplacesEveryKey) {
    const std::string text = "V1 {{IN}} 0 {{VDD}}\nC1 {{OUT}} 0 {{LOAD}}\n.temp {{VDD}}{{OUT}}\n";
    std::map<std::string, std::string> values = {
        {"IN",   "A"},
        {"OUT",  "Y"},
        {"VDD",  "1.8"},
        {"LOAD", "1e-15"},
    };
    EXPECT_EQ(fill_template(text, values, "mini.sp"), "V1 A 0 1.8\nC1 Y 0 1e-15\n.temp 1.8Y\n");
}

TEST(DeckBuilder, MissingValueThrows) {
    std::string message = error_of([] { fill_template("V1 {{IN}} 0 {{VDD}}", {{"IN", "A"}}, "mini.sp"); });
    EXPECT_NE(message.find("mini.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("VDD"), std::string::npos) << message;
}

TEST(DeckBuilder, UnusedValueThrows) {
    std::string message = error_of([] {
        fill_template("V1 {{IN}} 0 1.8", {{"IN", "A"}, {"SLEW", "1e-11"}}, "mini.sp");
    });
    EXPECT_NE(message.find("mini.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("SLEW"), std::string::npos) << message;
}

// The message names the template and the broken placeholder.
TEST(DeckBuilder, UnterminatedPlaceholderThrows) {
    std::string message = error_of([] {
        fill_template("V1 {{IN}} 0 {{VDD 0", {{"IN", "A"}, {"VDD", "1.8"}}, "mini.sp");
    });
    EXPECT_NE(message.find("mini.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("VDD"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// spice_number and spice_list
// ---------------------------------------------------------------------------

TEST(DeckBuilder, NumberKeepsTenSignificantDigits) {
    EXPECT_EQ(spice_number(1.23456789012345), "1.23456789");
    EXPECT_EQ(spice_number(1.0 / 3.0), "0.3333333333");
    EXPECT_EQ(spice_number(-2.718281828459045e-12), "-2.718281828e-12");
    EXPECT_EQ(spice_number(1e-15), "1e-15");
    EXPECT_EQ(spice_number(1.8), "1.8");
    EXPECT_EQ(spice_number(0.0), "0");
}

TEST(DeckBuilder, NumberThrowsOnNonFinite) {
    EXPECT_THROW(spice_number(std::numeric_limits<double>::quiet_NaN()), InputError);
    EXPECT_THROW(spice_number(std::numeric_limits<double>::infinity()), InputError);
    EXPECT_THROW(spice_number(-std::numeric_limits<double>::infinity()), InputError);
}

TEST(DeckBuilder, ListJoinsWithSpaces) {
    EXPECT_EQ(spice_list({1e-11, 2.5e-10, 1.5e-9}), "1e-11 2.5e-10 1.5e-09");
    EXPECT_EQ(spice_list({}), "");
    EXPECT_THROW(spice_list({1.0, std::nan("")}), InputError);
}

// ---------------------------------------------------------------------------
// Real templates
// ---------------------------------------------------------------------------

// Points change with alter alone: a reset between points costs a rebuild of
// the circuit, and alterparam takes effect only through one
TEST(DeckBuilder, TemplatesChangePointsWithAlter) {
    for (const char* name : {"/decks/comb_arc.sp", "/decks/pin_cap.sp"}) {
        const std::string text = read_file_bytes(std::string(KELD_SOURCE_DIR) + name);
        const std::regex command(R"((^|\n)\s*(reset|alterparam)\b)");
        EXPECT_FALSE(std::regex_search(text, command)) << name;
        EXPECT_NE(text.find("{{SIDE_ALTER}}"), std::string::npos) << name;
    }
    EXPECT_NE(read_file_bytes(std::string(KELD_SOURCE_DIR) + "/decks/comb_arc.sp").find("alter @vin[pwl] = pw"),
              std::string::npos);
}

TEST(DeckBuilder, ArcTemplateHoldsFilledKeys) {
    const std::string text = read_file_bytes(std::string(KELD_SOURCE_DIR) + "/decks/comb_arc.sp");
    EXPECT_EQ(placeholders(text), arc_keys);
    std::string deck = fill_template(text, dummy_values(arc_keys), "decks/comb_arc.sp");
    EXPECT_EQ(deck.find("{{"), std::string::npos);
}

TEST(DeckBuilder, CapTemplateHoldsFilledKeys) {
    const std::string text = read_file_bytes(std::string(KELD_SOURCE_DIR) + "/decks/pin_cap.sp");
    EXPECT_EQ(placeholders(text), cap_keys);
    std::string deck = fill_template(text, dummy_values(cap_keys), "decks/pin_cap.sp");
    EXPECT_EQ(deck.find("{{"), std::string::npos);
}

}  // namespace
