// ---------------------------------------------------------------------------
// cap_measure_test.cpp  Pin capacitance deck against a hand calculation
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>

#include "base/files.h"
#include "sim/cap_deck.h"
#include "sim/deck_builder.h"
#include "sim/measure.h"
#include "sim/runner.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace keld;

namespace {

// Fills decks/pin_cap.sp for the linear test cell and runs it in ngspice.
std::vector<MeasureLine> run_linear_cell(const std::string& folder) {
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::string netlist = fs::absolute("tests/cases/char/linear_cap.sp").string();
    std::string models  = fs::absolute("tests/cases/char/empty_models.lib").string();
    std::map<std::string, std::string> values = {
        {"DECK", "linear_cap"},          {"MODEL_LIB", models},
        {"NETLIST", netlist},            {"VDD", "1.8"},
        {"SLEW", "1e-10"},               {"GAP", "2e-9"},
        {"TEMP", "25"},                  {"SIDE_READ", ""},
        {"SIDE_SOURCES", "* none"},      {"STATE_VECTORS", "* none"},
        {"SIDE_ALTER", "  * none"},      {"PIN", "A"},
        {"PORTS", "A VGND VGND VPWR VPWR Y"},
        {"CELL", "keld_linear_cap"},     {"SLEW_SPAN", "0.6"},
        {"LOADS", "CLOAD_Y Y 0 5e-16"},  {"STATES", "0"},
        {"N_STATES", "1"},               {"STEP", "2e-12"},
        {"STOP", "4.1e-9"},              {"MID", "2.1e-9"},
    };
    DeckJob job;
    job.name = "linear_cap";
    job.text = fill_template(read_file_bytes("decks/pin_cap.sp"), values, "decks/pin_cap.sp");
    job.included_files = {netlist};
    job.planned_lines = 2;
    RunnerOptions options;
    options.cache_dir = folder + "/cache";
    options.run_dir   = folder + "/run";
    options.model_lib = models;
    options.jobs      = 1;
    options.progress  = false;
    return parse_measure_lines(run_decks({job}, options).front().lines, job.name);
}

}  // namespace

// 20 fF to ground and 5 fF to the supply both take the full 1.8 V swing, so
// each edge moves Q = 25 fF x 1.8 V = 45 fC, and Q over the swing is 25 fF.
TEST(CapMeasure, LinearCellMatchesHandCalculation) {
    std::vector<MeasureLine> lines = run_linear_cell(keld::scratch_folder("cap_measure"));
    ASSERT_EQ(lines.size(), 2u);
    for (const auto& line : lines) {
        double cap_pf = capacitance_from_charge(line.number("charge_c"), line.word("edge"), 1.8);
        EXPECT_NEAR(cap_pf, 0.025, 0.025 * 0.005) << line.source;
    }
    EXPECT_EQ(lines[0].word("edge"), "rise");
    EXPECT_EQ(lines[1].word("edge"), "fall");
}
