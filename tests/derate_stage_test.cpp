// ---------------------------------------------------------------------------
// derate_stage_test.cpp  Offset sets, scenarios and tables of the derate stage
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "ageing/nbti.h"
#include "derate/derate_stage.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "test_support.h"

namespace {

using namespace keld;

const std::string clkinv = "sky130_fd_sc_hd__clkinv_8";

struct Inverter {
    KitPaths kit          = kit_paths();
    KitLibrary library    = read_liberty(kit.liberty_tt, {clkinv});
    Subckt netlist        = read_subckt(kit.spice, clkinv);
    NbtiParams params     = read_nbti_params(std::string(KELD_SOURCE_DIR) + "/params/nbti_assumed.toml");
};

// A run of one combinational arc (two edges) and one disable arc (one
// edge), with the delay of each series given per set
DerateCellRun made_run(const std::vector<double>& comb_rise, const std::vector<double>& comb_fall,
                       const std::vector<double>& disable_fall) {
    DerateCellRun run;
    run.cell          = "cell";
    run.fresh_corner  = "tt_125C_1v80";
    run.temperature_c = 125;
    run.schedule.sets.push_back({0.0});
    for (double years : derate_years())
        for (double probability : derate_data_probabilities()) {
            run.schedule.scenarios.push_back({years, probability});
            run.schedule.sets.push_back({0.04});
        }
    auto series = [&](TimingType type, const std::string& arc, const std::string& edge, const std::vector<double>& at) {
        ReferenceSeries item;
        item.arc         = arc;
        item.state       = "-";
        item.timing_type = type;
        item.edge        = edge;
        item.delay_ns.assign(run.schedule.sets.size(), at.back());
        for (std::size_t i = 0; i + 1 < at.size(); ++i) item.delay_ns[i] = at[i];
        return item;
    };
    run.series.push_back(series(TimingType::combinational, "A-Z", "rise", comb_rise));
    run.series.push_back(series(TimingType::combinational, "A-Z", "fall", comb_fall));
    run.series.push_back(series(TimingType::three_state_disable, "TE_B-Z", "fall", disable_fall));
    return run;
}

}  // namespace

// ---------------------------------------------------------------------------
// Scenarios and offset sets
// ---------------------------------------------------------------------------

TEST(DerateStage, TableScenariosAddOnlyNewOnes) {
    EXPECT_EQ(table_scenarios({}).size(), 77u);
    const std::vector<DerateScenario> scenarios = table_scenarios({{10, 0.5}, {12, 0.4}});
    ASSERT_EQ(scenarios.size(), 78u);
    EXPECT_EQ(scenarios.back().years, 12);
}

// clkinv_8's twelve PMOS all have their gate on A, so DP 0.1 gives α = 0.9
// on each, and the set holds the model's shift at 10 years and 125 C
TEST(DerateStage, OffsetSetsTakeAlphaFromTheStressAnalysis) {
    const Inverter cell;
    const OffsetSchedule schedule = offset_schedule(cell.netlist, cell.library.cells.at(clkinv), cell.params, 125,
                                                    {{10, 0.1}, {10, 1.0}});
    ASSERT_EQ(schedule.instances.size(), 12u);
    ASSERT_EQ(schedule.sets.size(), 3u);
    const double expected = delta_vth(cell.params, Stress{0.9, 10, 125});
    for (std::size_t i = 0; i < schedule.instances.size(); ++i) {
        EXPECT_EQ(schedule.sets[0][i], 0.0);
        EXPECT_DOUBLE_EQ(schedule.alphas[1][i], 0.9);
        EXPECT_DOUBLE_EQ(schedule.sets[1][i], expected);
        EXPECT_EQ(schedule.sets[2][i], 0.0);
    }
    EXPECT_GT(expected, delta_vth(cell.params, Stress{0.1, 10, 125}));
    EXPECT_EQ(set_of(schedule, {10, 1.0}), 2u);
    EXPECT_NE(error_of([&] { set_of(schedule, {10, 0.2}); }).find("10 years at DP 0.2"), std::string::npos);
}

TEST(DerateStage, ScenarioOutsideTheModelStopsNamed) {
    const Inverter cell;
    const LibCell& kit_cell = cell.library.cells.at(clkinv);
    EXPECT_NE(error_of([&] { offset_schedule(cell.netlist, kit_cell, cell.params, 125, {{0, 0.5}}); })
                  .find("0 years at DP 0.5: the lifetime is not positive"),
              std::string::npos);
    EXPECT_NE(error_of([&] { offset_schedule(cell.netlist, kit_cell, cell.params, 125, {{5, 1.5}}); })
                  .find("5 years at DP 1.5: the data probability lies outside [0, 1]"),
              std::string::npos);
    EXPECT_NE(error_of([&] { offset_schedule(cell.netlist, kit_cell, cell.params, 125, {{5, -0.1}}); })
                  .find("outside [0, 1]"),
              std::string::npos);
    EXPECT_NE(error_of([&] { offset_schedule(cell.netlist, kit_cell, cell.params, -300, {{5, 0.5}}); })
                  .find("5 years at DP 0.5, X0"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

// Set 0 is fresh; every aged set reads the last value given. The disable
// series stays out of the table, so the fall table is the combinational
// arc's alone although the disable ratio is larger.
TEST(DerateStage, TablesTakeRatioClassesOnly) {
    const DerateCellRun run = made_run({0.060, 0.066}, {0.065, 0.064}, {0.005, 0.009});
    const Inverter cell;
    const std::vector<DerateTable> tables = derate_tables(run, cell.params, 125);
    ASSERT_EQ(tables.size(), 2u);
    EXPECT_NEAR(tables[0].at(5, 5).ratio, 1.1, 1e-12);
    EXPECT_EQ(tables[1].at(5, 5).arc, "A-Z");
    EXPECT_NEAR(tables[1].at(5, 5).ratio, 0.064 / 0.065, 1e-12);
    EXPECT_EQ(tables[0].exponent_n, cell.params.selected_exponent().n);
}

TEST(DerateStage, UnmeasuredSetFails) {
    DerateCellRun run = made_run({0.060, 0.066}, {0.065, 0.064}, {0.005, 0.009});
    run.series[1].delay_ns[7] = std::numeric_limits<double>::quiet_NaN();
    const Inverter cell;
    EXPECT_NE(error_of([&] { derate_tables(run, cell.params, 125); }).find("offset set 7 was not measured"),
              std::string::npos);
}

TEST(DerateStage, EdgeWithoutARatioClassFails) {
    DerateCellRun run = made_run({0.060, 0.066}, {0.065, 0.064}, {0.005, 0.009});
    run.series.erase(run.series.begin() + 1);
    const Inverter cell;
    EXPECT_NE(error_of([&] { derate_tables(run, cell.params, 125); }).find("no class of output edge fall"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

TEST(DerateStage, AgedCornerNeedsAFreshTwinAndOneStressTemperature) {
    LibraryConfig config;
    config.path = "nokit.toml";
    Corner fresh{"tt_125C_1v80", 125, std::nullopt};
    Corner aged{"tt_125C_1v80_10y_dp50", 125, Scenario{"10y_dp50", 10, 0.5, 125}};
    Corner cold{"tt_025C_1v80_10y_dp50", 25, Scenario{"10y_dp50_hot", 10, 0.5, 150}};
    config.corners = {fresh, aged, cold};
    EXPECT_EQ(fresh_twin(config, aged).name, "tt_125C_1v80");
    EXPECT_NE(error_of([&] { fresh_twin(config, cold); }).find("has no fresh corner at 25 C"), std::string::npos);

    Chosen chosen;
    chosen.corners = {"tt_125C_1v80_10y_dp50", "tt_025C_1v80_10y_dp50"};
    EXPECT_NE(error_of([&] { stress_temperature(config, chosen); }).find("different temperatures"),
              std::string::npos);
    chosen.corners = {"tt_125C_1v80"};
    EXPECT_NE(error_of([&] { stress_temperature(config, chosen); }).find("no aged corner"), std::string::npos);
    chosen.corners = {"tt_125C_1v80_10y_dp50"};
    EXPECT_EQ(stress_temperature(config, chosen), 125);
}

// A cold aged corner takes its scenario's stress temperature, not its own:
// at 10 years and α 0.5 the shift is about 40 mV stressed at 125 C and
// about 8.8 mV at 25 C, so offsets taken at the timing temperature differ
TEST(DerateStage, ColdAgedCornerKeepsTheStressTemperature) {
    LibraryConfig config;
    config.corners = {Corner{"tt_025C_1v80", 25, std::nullopt},
                      Corner{"tt_025C_1v80_10y_dp50", 25, Scenario{"10y_dp50", 10, 0.5, 125}}};
    Chosen chosen;
    chosen.corners = {"tt_025C_1v80", "tt_025C_1v80_10y_dp50"};
    EXPECT_EQ(stress_temperature(config, chosen), 125);

    const Inverter cell;
    const LibCell& kit_cell = cell.library.cells.at(clkinv);
    const double hot  = offset_schedule(cell.netlist, kit_cell, cell.params, 125, {{10, 0.5}}).sets[1][0];
    const double cold = offset_schedule(cell.netlist, kit_cell, cell.params, 25, {{10, 0.5}}).sets[1][0];
    EXPECT_NEAR(hot, 0.040, 0.001);
    EXPECT_NEAR(cold, 0.0088, 0.0005);
}

// ---------------------------------------------------------------------------
// Input edges
// ---------------------------------------------------------------------------

// Readings of 1.07 and 1.02 in both orders. clkinv_8 (negative unate) puts
// the rise reading on its falling input; mux2i_1 (S non-unate) puts the
// larger on both; ebufn_2's A-Z is positive unate and both of its enable
// edges start on TE_B falling, so its rising input takes the rise reading
// alone and its falling input the larger of both
TEST(DerateStage, InputEdgeFactorsFollowTheSense) {
    const KitPaths kit = kit_paths();
    const KitLibrary library = read_liberty(kit.liberty_tt, {clkinv, "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_2"});
    for (const auto& [rise, fall] : {std::pair<double, double>{1.07, 1.02}, std::pair<double, double>{1.02, 1.07}}) {
        const std::map<std::string, double> readings = {{"rise", rise}, {"fall", fall}};
        const auto inverter = input_edge_factors(library.cells.at(clkinv), readings);
        EXPECT_EQ(inverter.at("fall"), rise);
        EXPECT_EQ(inverter.at("rise"), fall);
        const auto mux = input_edge_factors(library.cells.at("sky130_fd_sc_hd__mux2i_1"), readings);
        EXPECT_EQ(mux.at("fall"), 1.07);
        EXPECT_EQ(mux.at("rise"), 1.07);
        const auto buffer = input_edge_factors(library.cells.at("sky130_fd_sc_hd__ebufn_2"), readings);
        EXPECT_EQ(buffer.at("rise"), rise);
        EXPECT_EQ(buffer.at("fall"), 1.07);
    }
}
