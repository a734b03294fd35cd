// ---------------------------------------------------------------------------
// liberty_writer_test.cpp  Written Liberty read back by KELD and OpenSTA
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "base/errors.h"
#include "base/files.h"
#include "kit/cell.h"
#include "kit/liberty_reader.h"
#include "liberty/writer.h"
#include "timing/interp.h"

namespace fs = std::filesystem;

namespace {

const std::string kCornerName = "tt_125C_1v80_10y_dp50";
const std::string kCellName   = "sky130_fd_sc_hd__ebufn_2";
const std::string kFileName   = "keld__" + kCornerName + ".lib";

// ---------------------------------------------------------------------------
// Sample library
// ---------------------------------------------------------------------------

keld::LibertyCorner sample_corner() {
    keld::LibertyCorner corner;
    corner.name          = kCornerName;
    corner.temperature_c = 125.0;
    corner.voltage       = 1.8;
    corner.process       = 1.0;
    corner.comment_lines = {"generator: keld unit test",
                            "scenario: 10 years, data probability 0.5 on every input",
                            "Kv, xi1, xi2, C and te are assumed, not taken from the paper"};
    return corner;
}

keld::LibHeader sample_header() {
    keld::LibHeader header;
    header.library_name            = "sky130_fd_sc_hd__tt_025C_1v80";
    header.delay_model             = "table_lookup";
    header.time_unit               = "1ns";
    header.voltage_unit            = "1V";
    header.current_unit            = "1mA";
    header.leakage_power_unit      = "1nW";
    header.pulling_resistance_unit = "1kohm";
    header.capacitive_load_value   = 1.0;
    header.capacitive_load_unit    = "pf";
    header.nom_temperature         = 25.0;
    header.voltage_map             = {{"VGND", 0.0}, {"VNB", 0.0}, {"VPB", 1.8}, {"VPWR", 1.8}};
    header.source_file             = "sample header";
    return header;
}

keld::Table grid_table(const std::string& name, std::vector<double> index_1, std::vector<double> index_2,
                       double base) {
    keld::Table table;
    table.name    = name;
    table.index_1 = std::move(index_1);
    table.index_2 = std::move(index_2);
    for (std::size_t i = 0; i < table.index_1.size(); ++i) {
        std::vector<double> row;
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            row.push_back(base + 0.1234567891 * table.index_1[i] + 7.654321 * table.index_2[j] +
                          0.01 * static_cast<double>(i * j));
        table.values.push_back(row);
    }
    return table;
}

keld::Table scalar_table(const std::string& name) {
    keld::Table table;
    table.name   = name;
    table.values = {{0.0}};
    return table;
}

void add_table(keld::TimingGroup& group, const keld::Table& table) { group.tables[table.name] = table; }

// A three-state buffer with the kit's pins and synthetic tables, each with its
// own indexes as after refinement
keld::LibCell sample_cell() {
    const std::vector<double> slews = {0.01, 0.1, 1.5};
    const std::vector<double> loads = {0.0005, 0.01, 0.1254372};

    keld::LibCell cell;
    cell.name           = kCellName;
    cell.area           = 11.2608;
    cell.cell_footprint = "sky130_fd_sc_hd__ebufn";
    cell.pg_pins        = {{"VGND", "primary_ground", "VGND", "VNB", ""},
                           {"VNB",  "pwell",          "VNB",  "",    "device_layer"},
                           {"VPB",  "nwell",          "VPB",  "",    "device_layer"},
                           {"VPWR", "primary_power",  "VPWR", "VPB", ""}};

    keld::Pin a;
    a.name               = "A";
    a.direction          = "input";
    a.related_power_pin  = "VPWR";
    a.related_ground_pin = "VGND";
    a.capacitance        = 0.001818;
    a.rise_capacitance   = 0.001893;
    a.fall_capacitance   = 0.001744;
    a.max_transition     = 1.5;

    keld::Pin te_b = a;
    te_b.name             = "TE_B";
    te_b.capacitance      = 0.004083;
    te_b.rise_capacitance = 0.00441;
    te_b.fall_capacitance = 0.003755;

    keld::Pin z;
    z.name               = "Z";
    z.direction          = "output";
    z.function           = "(A)";
    z.three_state        = "(TE_B)";
    z.related_power_pin  = "VPWR";
    z.related_ground_pin = "VGND";
    z.capacitance        = 0.002754;
    z.max_capacitance    = 0.125437;
    z.max_transition     = 1.515489;

    keld::TimingGroup data;
    data.related_pin  = "A";
    data.timing_sense = keld::TimingSense::positive_unate;
    data.timing_type  = keld::TimingType::combinational;
    add_table(data, grid_table("cell_rise", slews, loads, 0.05));
    add_table(data, grid_table("cell_fall", {0.01, 0.055, 0.1, 1.5}, loads, -0.0229377));
    add_table(data, grid_table("rise_transition", slews, {0.0005, 0.00525, 0.01, 0.1254372}, 0.02));
    add_table(data, grid_table("fall_transition", slews, loads, 0.015));

    keld::TimingGroup enable;
    enable.related_pin  = "TE_B";
    enable.timing_sense = keld::TimingSense::negative_unate;
    enable.timing_type  = keld::TimingType::three_state_enable;
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        add_table(enable, grid_table(name, slews, loads, 0.08));

    keld::TimingGroup disable;
    disable.related_pin  = "TE_B";
    disable.timing_sense = keld::TimingSense::positive_unate;
    disable.timing_type  = keld::TimingType::three_state_disable;
    add_table(disable, grid_table("cell_rise", slews, {0.0032537, 0.0226425, 0.128191}, 0.06));
    add_table(disable, grid_table("cell_fall", slews, {0.0032537, 0.0226425, 0.128191}, 0.07));
    add_table(disable, scalar_table("rise_transition"));
    add_table(disable, scalar_table("fall_transition"));

    z.timing = {data, enable, disable};
    cell.pins = {a, te_b, z};
    return cell;
}

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

// Fresh empty folder per test, removed when the test ends
class Folder {
public:
    Folder() {
        const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
        path_ = fs::temp_directory_path() /
                ("keld_liberty_writer_" + std::to_string(::getpid()) + "_" + test->name());
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~Folder() { fs::remove_all(path_); }

    const fs::path& path() const { return path_; }
    std::vector<std::string> entries() const {
        std::vector<std::string> names;
        for (const auto& entry : fs::directory_iterator(path_))
            names.push_back(entry.path().filename().string());
        return names;
    }

private:
    fs::path path_;
};

struct CommandResult {
    int status = -1;
    std::string output;
};

CommandResult run_command(const std::string& command) {
    CommandResult result;
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe) return result;
    std::array<char, 4096> buffer;
    std::size_t count;
    while ((count = std::fread(buffer.data(), 1, buffer.size(), pipe)) > 0)
        result.output.append(buffer.data(), count);
    result.status = ::pclose(pipe);
    return result;
}

bool sta_on_path() { return std::system("command -v sta > /dev/null 2>&1") == 0; }

std::string case_file(const std::string& name) {
    return std::string(KELD_SOURCE_DIR) + "/tests/cases/liberty_writer/" + name;
}

void expect_close(double actual, double expected, const std::string& what) {
    EXPECT_NEAR(actual, expected, 1e-9 * std::max(1.0, std::fabs(expected))) << what;
}

void expect_same_list(const std::vector<double>& actual, const std::vector<double>& expected,
                      const std::string& what) {
    ASSERT_EQ(actual.size(), expected.size()) << what;
    for (std::size_t k = 0; k < expected.size(); ++k)
        expect_close(actual[k], expected[k], what + " entry " + std::to_string(k));
}

void expect_write_fails(const fs::path& path, const std::vector<keld::LibCell>& cells,
                        const std::vector<std::string>& names_in_message) {
    try {
        keld::write_liberty(path.string(), sample_corner(), sample_header(), cells);
        FAIL() << "write of " << path << " did not fail";
    } catch (const keld::InputError& error) {
        const std::string message = error.what();
        for (const std::string& name : names_in_message)
            EXPECT_NE(message.find(name), std::string::npos)
                << "'" << name << "' missing from: " << message;
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Round trip
// ---------------------------------------------------------------------------

TEST(LibertyWriter, ReadsBackThroughKitReader) {
    Folder folder;
    const fs::path path = folder.path() / kFileName;
    const keld::LibCell cell = sample_cell();
    keld::write_liberty(path.string(), sample_corner(), sample_header(), {cell});

    const keld::KitLibrary library = keld::read_liberty(path.string(), {kCellName});

    // Header
    const keld::LibHeader& header = library.header;
    EXPECT_EQ(header.library_name, "keld__" + kCornerName);
    EXPECT_EQ(header.delay_model, "table_lookup");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.capacitive_load_unit, "pf");
    EXPECT_EQ(header.capacitive_load_value, 1.0);
    EXPECT_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_EQ(header.nom_temperature, 125.0);
    EXPECT_EQ(header.nom_voltage, 1.8);
    EXPECT_EQ(header.default_max_transition, 1.5);
    ASSERT_EQ(header.voltage_map.size(), 4u);
    EXPECT_EQ(header.voltage_map[2].first, "VPB");
    EXPECT_EQ(header.voltage_map[2].second, 1.8);

    // Cell and supply pins
    ASSERT_EQ(library.cells.count(kCellName), 1u);
    const keld::LibCell& read = library.cells.at(kCellName);
    EXPECT_EQ(read.area, cell.area);
    EXPECT_EQ(read.cell_footprint, cell.cell_footprint);
    ASSERT_EQ(read.pg_pins.size(), 4u);
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_EQ(read.pg_pins[k].name, cell.pg_pins[k].name);
        EXPECT_EQ(read.pg_pins[k].pg_type, cell.pg_pins[k].pg_type);
        EXPECT_EQ(read.pg_pins[k].voltage_name, cell.pg_pins[k].voltage_name);
        EXPECT_EQ(read.pg_pins[k].related_bias_pin, cell.pg_pins[k].related_bias_pin);
        EXPECT_EQ(read.pg_pins[k].physical_connection, cell.pg_pins[k].physical_connection);
    }

    // Signal pins and arcs
    ASSERT_EQ(read.pins.size(), cell.pins.size());
    for (std::size_t p = 0; p < cell.pins.size(); ++p) {
        const keld::Pin& expected = cell.pins[p];
        const keld::Pin& actual = read.pins[p];
        const std::string where = "pin " + expected.name;
        EXPECT_EQ(actual.name, expected.name);
        EXPECT_EQ(actual.direction, expected.direction) << where;
        EXPECT_EQ(actual.function, expected.function) << where;
        EXPECT_EQ(actual.three_state, expected.three_state) << where;
        EXPECT_EQ(actual.related_power_pin, expected.related_power_pin) << where;
        EXPECT_EQ(actual.related_ground_pin, expected.related_ground_pin) << where;
        expect_close(actual.capacitance, expected.capacitance, where + " capacitance");
        expect_close(actual.rise_capacitance, expected.rise_capacitance, where + " rise_capacitance");
        expect_close(actual.fall_capacitance, expected.fall_capacitance, where + " fall_capacitance");
        expect_close(actual.max_transition, expected.max_transition, where + " max_transition");
        expect_close(actual.max_capacitance, expected.max_capacitance, where + " max_capacitance");

        ASSERT_EQ(actual.timing.size(), expected.timing.size()) << where;
        for (std::size_t g = 0; g < expected.timing.size(); ++g) {
            const keld::TimingGroup& want = expected.timing[g];
            const keld::TimingGroup& got = actual.timing[g];
            const std::string group = where + " group " + std::to_string(g);
            EXPECT_EQ(got.related_pin, want.related_pin) << group;
            EXPECT_EQ(got.timing_sense, want.timing_sense) << group;
            EXPECT_EQ(got.timing_type, want.timing_type) << group;
            ASSERT_EQ(got.tables.size(), want.tables.size()) << group;
            for (const auto& [name, table] : want.tables) {
                ASSERT_EQ(got.tables.count(name), 1u) << group << " " << name;
                const keld::Table& back = got.tables.at(name);
                const std::string at = group + " " + name;
                expect_same_list(back.index_1, table.index_1, at + " index_1");
                expect_same_list(back.index_2, table.index_2, at + " index_2");
                ASSERT_EQ(back.values.size(), table.values.size()) << at;
                for (std::size_t i = 0; i < table.values.size(); ++i)
                    expect_same_list(back.values[i], table.values[i], at + " row " + std::to_string(i));
            }
        }
    }
}

TEST(LibertyWriter, OperatingConditionsCarryCornerTemperature) {
    Folder folder;
    const fs::path path = folder.path() / kFileName;
    keld::write_liberty(path.string(), sample_corner(), sample_header(), {sample_cell()});
    const std::string text = keld::read_file_bytes(path.string());

    const std::regex conditions("operating_conditions \\(\"" + kCornerName +
                                "\"\\) \\{[^}]*temperature : 125;[^}]*\\}");
    EXPECT_TRUE(std::regex_search(text, conditions)) << text.substr(0, 2000);
    EXPECT_NE(text.find("default_operating_conditions : \"" + kCornerName + "\";"), std::string::npos);
    EXPECT_NE(text.find("nom_temperature : 125;"), std::string::npos);
    EXPECT_NE(text.find(" * Kv, xi1, xi2, C and te are assumed, not taken from the paper\n"),
              std::string::npos);
    EXPECT_NE(text.find("lu_table_template (\"del_1_4_3\")"), std::string::npos);
    EXPECT_NE(text.find("lu_table_template (\"del_1_3_4\")"), std::string::npos);
    EXPECT_NE(text.find("rise_transition (\"scalar\") {\n                    values (\"0\");"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// Failed writes
// ---------------------------------------------------------------------------

TEST(LibertyWriter, NanValueWritesNothing) {
    Folder folder;
    keld::LibCell cell = sample_cell();
    cell.pins[2].timing[0].tables["rise_transition"].values[1][2] = std::nan("");

    expect_write_fails(folder.path() / kFileName, {cell},
                       {kCellName, "pin Z", "related_pin A", "combinational", "rise_transition",
                        "[1][2]"});
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, InfiniteCapacitanceWritesNothing) {
    Folder folder;
    keld::LibCell cell = sample_cell();
    cell.pins[1].rise_capacitance = INFINITY;

    expect_write_fails(folder.path() / kFileName, {cell}, {kCellName, "pin TE_B", "rise_capacitance"});
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, EmptyTableWritesNothing) {
    Folder folder;
    keld::LibCell cell = sample_cell();
    cell.pins[2].timing[1].tables["cell_fall"].values.clear();

    expect_write_fails(folder.path() / kFileName, {cell},
                       {kCellName, "pin Z", "three_state_enable", "cell_fall", "no values"});
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, FailedWriteLeavesExistingFile) {
    Folder folder;
    const fs::path path = folder.path() / kFileName;
    { std::ofstream(path) << "earlier library\n"; }

    keld::LibCell cell = sample_cell();
    cell.pins[2].timing[2].tables["cell_rise"].values[0][0] = -INFINITY;
    expect_write_fails(path, {cell}, {kCellName, "three_state_disable", "cell_rise"});

    EXPECT_EQ(keld::read_file_bytes(path.string()), "earlier library\n");
    EXPECT_EQ(folder.entries(), std::vector<std::string>{kFileName});
}

TEST(LibertyWriter, FailedRenameRemovesTemporaryFile) {
    // A folder in the target's place makes the final rename fail.
    Folder folder;
    const fs::path path = folder.path() / kFileName;
    fs::create_directory(path);

    expect_write_fails(path, {sample_cell()}, {kFileName, "rename"});
    EXPECT_EQ(folder.entries(), std::vector<std::string>{kFileName});
    EXPECT_TRUE(fs::is_directory(path));
}

TEST(LibertyWriter, FileNameOtherThanLibraryNameFails) {
    Folder folder;
    expect_write_fails(folder.path() / "keld__tt_025C_1v80.lib", {sample_cell()}, {kFileName});
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, UnmeasuredInputCapacitanceFails) {
    Folder folder;
    keld::LibCell cell = sample_cell();
    cell.pins[0].capacitance = 0.0;
    expect_write_fails(folder.path() / kFileName, {cell}, {kCellName, "pin A", "capacitance"});
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, NegativeLimitFails) {
    Folder folder;
    keld::LibCell cell = sample_cell();
    cell.pins[2].max_capacitance = -0.125437;
    expect_write_fails(folder.path() / kFileName, {cell}, {kCellName, "pin Z", "max_capacitance"});
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, RelatedPinOutsideCellFails) {
    Folder folder;
    keld::LibCell cell = sample_cell();
    cell.pins[2].timing[1].related_pin = "TE";
    expect_write_fails(folder.path() / kFileName, {cell}, {kCellName, "pin Z", "no pin TE"});
    EXPECT_TRUE(folder.entries().empty());
}

TEST(LibertyWriter, SupplyMissingFromVoltageMapFails) {
    Folder folder;
    keld::LibCell cell = sample_cell();
    cell.pg_pins[3].voltage_name = "VPWRIN";
    expect_write_fails(folder.path() / kFileName, {cell}, {kCellName, "pg_pin VPWR", "VPWRIN"});
    EXPECT_TRUE(folder.entries().empty());
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

TEST(LibertyWriter, OpenStaReadsSampleWithoutWarnings) {
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH, so the written Liberty cannot be read by OpenSTA";
    Folder folder;
    const fs::path path = folder.path() / kFileName;
    keld::write_liberty(path.string(), sample_corner(), sample_header(), {sample_cell()});

    const CommandResult result =
        run_command("KELD_LIBERTY='" + path.string() + "' sta -no_init -no_splash -exit '" +
                    case_file("read_liberty.tcl") + "'");
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("Error"), std::string::npos) << result.output;
    EXPECT_NE(result.output.find("KELD library keld__" + kCornerName + "\n"), std::string::npos)
        << result.output;
    EXPECT_NE(result.output.find("KELD cells 1\n"), std::string::npos) << result.output;
}

TEST(LibertyWriter, OpenStaLookupsMatchInterpolation) {
    // OpenSTA reads each table through its own indexes, and its table value
    // must equal interpolate() inside, in the last interval and beyond the grid.
    ASSERT_TRUE(sta_on_path()) << "sta is not on PATH, so the written Liberty cannot be read by OpenSTA";
    Folder folder;
    const fs::path path = folder.path() / kFileName;
    const keld::LibCell cell = sample_cell();
    keld::write_liberty(path.string(), sample_corner(), sample_header(), {cell});

    const std::string points = "0.03 0.004 0.8 0.09 2.5 0.3 0.005 0.0002";
    const CommandResult result =
        run_command("KELD_LIBERTY='" + path.string() + "' KELD_LOOKUP_POINTS='" + points +
                    "' sta -no_init -no_splash -exit '" + case_file("lookup.tcl") + "'");
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
    EXPECT_EQ(result.output.find("Error"), std::string::npos) << result.output;

    // Each arc block names its edges, then the delay and slew lookups
    const std::regex arc("A ([v^]) -> Z ([v^])");
    const std::regex slew_line("input_net_transition = ([-0-9.e]+)");
    const std::regex load_line("total_output_net_capacitance = ([-0-9.e]+)");
    const std::regex value_line("Table value = ([-0-9.e]+)");

    const keld::TimingGroup& data = cell.pins[2].timing[0];
    std::istringstream lines(result.output);
    std::string line;
    std::string edge;
    double slew = NAN, load = NAN;
    int lookups_in_arc = 0;
    int checked = 0;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_search(line, match, arc)) {
            edge = match[2] == "^" ? "rise" : "fall";
            lookups_in_arc = 0;
        } else if (std::regex_search(line, match, slew_line)) {
            slew = std::stod(match[1]);
        } else if (std::regex_search(line, match, load_line)) {
            load = std::stod(match[1]);
        } else if (std::regex_search(line, match, value_line)) {
            ASSERT_FALSE(edge.empty()) << line;
            const std::string table = lookups_in_arc == 0 ? "cell_" + edge : edge + "_transition";
            const double expected = keld::interpolate(data.tables.at(table), slew, load);
            // OpenSTA holds tables in single precision
            EXPECT_NEAR(std::stod(match[1]), expected, 1e-6 * std::max(1.0, std::fabs(expected)))
                << table << " at slew " << slew << " load " << load;
            ++lookups_in_arc;
            ++checked;
        }
    }
    // Four points, two output edges, one delay and one slew each
    EXPECT_EQ(checked, 16) << result.output;
}
