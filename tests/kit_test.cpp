// ---------------------------------------------------------------------------
// kit_test.cpp  Kit paths, SPICE reader and Liberty reader
// ---------------------------------------------------------------------------
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>

#include <gtest/gtest.h>

#include "base/errors.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "test_support.h"

namespace {

const std::string cases = std::string(KELD_SOURCE_DIR) + "/tests/cases/kit/";

using keld::error_of;

std::string write_case(const std::string& name, const std::string& text) {
    const auto folder = std::filesystem::temp_directory_path() / "keld_kit_test";
    std::filesystem::create_directories(folder);
    const auto path = (folder / name).string();
    std::ofstream(path) << text;
    return path;
}

// One inverter whose Y timing group holds a cell_rise table with the given body.
std::string inverter_with_table(const std::string& table_body,
                                const std::string& template_name = "del_1_2_3") {
    return "library (\"mini\") {\n"
           "    cell (\"inv\") {\n"
           "        pin (\"A\") { direction : input; }\n"
           "        pin (\"Y\") {\n"
           "            direction : output;\n"
           "            timing () {\n"
           "                related_pin : \"A\";\n"
           "                cell_rise (\"" + template_name + "\") {\n" +
           table_body +
           "                }\n"
           "            }\n"
           "        }\n"
           "    }\n"
           "}\n";
}

class ScopedRoot {
public:
    explicit ScopedRoot(const char* value) {
        const char* old = std::getenv("PDK_ROOT");
        had_value_ = old != nullptr;
        if (had_value_) saved_ = old;
        if (value) setenv("PDK_ROOT", value, 1);
        else unsetenv("PDK_ROOT");
    }
    ~ScopedRoot() {
        if (had_value_) setenv("PDK_ROOT", saved_.c_str(), 1);
        else unsetenv("PDK_ROOT");
    }

private:
    bool        had_value_ = false;
    std::string saved_;
};

keld::KitPaths kit_or_fail() {
    try {
        return keld::kit_paths();
    } catch (const keld::InputError& error) {
        ADD_FAILURE() << error.what();
        throw;
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// Kit paths and name
// ---------------------------------------------------------------------------

TEST(KitPaths, NameIsSky130hd) {
    EXPECT_EQ(keld::kit_name(), "sky130hd");
    EXPECT_EQ(keld::kit_name("sky130hd"), "sky130hd");
}

TEST(KitPaths, OtherKitNameFails) {
    EXPECT_NE(error_of([] { keld::kit_name("nokit"); }).find("nokit"), std::string::npos);
}

TEST(KitPaths, UnsetRootFails) {
    ScopedRoot root(nullptr);
    EXPECT_NE(error_of([] { keld::kit_paths(); }).find("PDK_ROOT"), std::string::npos);
}

TEST(KitPaths, RootWithoutKitFailsNamingTheFile) {
    ScopedRoot root(cases.c_str());
    const std::string message = error_of([] { keld::kit_paths(); });
    EXPECT_NE(message.find("/spice/sky130_fd_sc_hd.spice"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// SPICE reader
// ---------------------------------------------------------------------------

TEST(KitSpice, ReadsContinuedUpperCaseCard) {
    const auto subckt = keld::read_subckt(cases + "sample.spice", "sky130_fd_sc_hd__NAND2_1");
    EXPECT_EQ(subckt.name, "sky130_fd_sc_hd__nand2_1");
    EXPECT_EQ(subckt.first_line, 9);
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(subckt.devices.size(), 4u);

    const auto& x1 = subckt.devices[1];
    EXPECT_EQ(x1.name, "X1");
    EXPECT_EQ(x1.drain, "VPWR");
    EXPECT_EQ(x1.gate, "B");
    EXPECT_EQ(x1.source, "Y");
    EXPECT_EQ(x1.bulk, "VPB");
    EXPECT_EQ(x1.model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(x1.params, "w=1e+06u l=150000u");
    EXPECT_TRUE(x1.is_pfet());

    const auto& x3 = subckt.devices[3];
    EXPECT_EQ(x3.name, "x3");
    EXPECT_EQ(x3.drain, "a_113_47#");
    EXPECT_EQ(x3.gate, "A");
    EXPECT_EQ(x3.params, "w=650000u l=150000u");
    EXPECT_TRUE(x3.is_nfet());
}

TEST(KitSpice, MissingCellFails) {
    const std::string message =
        error_of([] { keld::read_subckt(cases + "sample.spice", "sky130_fd_sc_hd__nokit_1"); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__nokit_1"), std::string::npos) << message;
    EXPECT_NE(message.find("sample.spice"), std::string::npos) << message;
}

TEST(KitSpice, MissingFileFails) {
    const std::string message =
        error_of([] { keld::read_subckt(cases + "no_such.spice", "sky130_fd_sc_hd__inv_1"); });
    EXPECT_NE(message.find("no_such.spice"), std::string::npos) << message;
}

TEST(KitSpice, SubcktWithoutEndsFails) {
    const std::string before_next =
        error_of([] { keld::read_subckt(cases + "no_ends.spice", "sky130_fd_sc_hd__inv_1"); });
    EXPECT_NE(before_next.find("no_ends.spice:3:"), std::string::npos) << before_next;
    EXPECT_NE(before_next.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << before_next;

    const std::string at_end =
        error_of([] { keld::read_subckt(cases + "no_ends.spice", "sky130_fd_sc_hd__inv_2"); });
    EXPECT_NE(at_end.find("no_ends.spice:7:"), std::string::npos) << at_end;
    EXPECT_NE(at_end.find("sky130_fd_sc_hd__inv_2"), std::string::npos) << at_end;
}

TEST(KitSpice, DeviceWithTooFewFieldsFails) {
    const std::string message =
        error_of([] { keld::read_subckt(cases + "short_device.spice", "sky130_fd_sc_hd__inv_1"); });
    EXPECT_NE(message.find("short_device.spice:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("X1"), std::string::npos) << message;
}

TEST(KitSpice, CellInstanceFails) {
    const std::string message =
        error_of([] { keld::read_subckt(cases + "sample.spice", "keld_buffer_chain"); });
    EXPECT_NE(message.find("sample.spice:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("Xinner"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Liberty reader on the sample
// ---------------------------------------------------------------------------

TEST(KitLiberty, ReadsHeader) {
    const auto kit = keld::read_liberty(cases + "sample.lib", {});
    const auto& header = kit.header;
    EXPECT_EQ(header.library_name, "kit_sample");
    EXPECT_EQ(header.delay_model, "table_lookup");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.capacitive_load_value, 1.0);
    EXPECT_EQ(header.capacitive_load_unit, "pf");

    EXPECT_EQ(header.input_threshold_pct_rise, 52.0);
    EXPECT_EQ(header.input_threshold_pct_fall, 51.0);
    EXPECT_EQ(header.output_threshold_pct_rise, 54.0);
    EXPECT_EQ(header.output_threshold_pct_fall, 53.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 22.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 82.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 21.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 81.0);
    EXPECT_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_EQ(header.nom_process, 1.0);
    EXPECT_EQ(header.nom_temperature, 25.0);
    EXPECT_EQ(header.nom_voltage, 1.8);
    EXPECT_EQ(header.default_max_transition, 1.25);

    const std::vector<std::pair<std::string, double>> map = {
        {"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
    EXPECT_EQ(header.voltage_map, map);
    EXPECT_TRUE(kit.cells.empty());
}

TEST(KitLiberty, ReadsNonUnatePair) {
    const auto kit  = keld::read_liberty(cases + "sample.lib", {"sky130_fd_sc_hd__mux2i_1"});
    const auto& cell = kit.cells.at("sky130_fd_sc_hd__mux2i_1");
    EXPECT_EQ(cell.first_line, 42);
    EXPECT_EQ(cell.area, 10.0096);
    EXPECT_EQ(cell.cell_footprint, "sky130_fd_sc_hd__mux2i");

    ASSERT_EQ(cell.pg_pins.size(), 4u);
    EXPECT_EQ(cell.pg_pins[0].name, "VGND");
    EXPECT_EQ(cell.pg_pins[0].pg_type, "primary_ground");
    EXPECT_EQ(cell.pg_pins[0].related_bias_pin, "VNB");
    EXPECT_EQ(cell.pg_pins[0].physical_connection, "");
    EXPECT_EQ(cell.pg_pins[2].name, "VPB");
    EXPECT_EQ(cell.pg_pins[2].physical_connection, "device_layer");
    EXPECT_EQ(cell.pg_pins[2].voltage_name, "VPB");
    EXPECT_EQ(cell.pg_pins[3].name, "VPWR");

    ASSERT_EQ(cell.pins.size(), 4u);
    const auto& a0 = cell.pins[0];
    EXPECT_EQ(a0.name, "A0");
    EXPECT_EQ(a0.direction, "input");
    EXPECT_EQ(a0.capacitance, 0.0031);
    EXPECT_EQ(a0.rise_capacitance, 0.0032);
    EXPECT_EQ(a0.fall_capacitance, 0.0030);
    EXPECT_EQ(a0.max_transition, 1.5);
    EXPECT_EQ(a0.related_power_pin, "VPWR");
    EXPECT_EQ(a0.related_ground_pin, "VGND");
    EXPECT_EQ(cell.pins[1].rise_capacitance, 0.0);

    const auto* y = cell.find_pin("Y");
    ASSERT_NE(y, nullptr);
    EXPECT_EQ(y->direction, "output");
    EXPECT_EQ(y->function, "(!A0&!S) | (!A1&S)");
    EXPECT_EQ(y->three_state, "");
    EXPECT_EQ(y->max_capacitance, 0.07);
    EXPECT_EQ(y->max_transition, 1.49);

    ASSERT_EQ(y->timing.size(), 3u);
    EXPECT_EQ(y->timing[0].related_pin, "A0");
    EXPECT_EQ(y->timing[0].tables.size(), 2u);
    EXPECT_EQ(y->timing[1].related_pin, "S");
    EXPECT_EQ(y->timing[1].timing_sense, keld::TimingSense::negative_unate);
    EXPECT_EQ(y->timing[2].related_pin, "S");
    EXPECT_EQ(y->timing[2].timing_sense, keld::TimingSense::positive_unate);
    EXPECT_EQ(y->timing[2].timing_type, keld::TimingType::combinational);

    const auto& rise = y->timing[0].tables.at("cell_rise");
    EXPECT_EQ(rise.name, "cell_rise");
    EXPECT_EQ(rise.template_name, "del_1_3_2");
    EXPECT_EQ(rise.index_1, (std::vector<double>{0.01, 0.1, 1.0}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{0.001, 0.01}));
    ASSERT_EQ(rise.values.size(), 3u);
    EXPECT_EQ(rise.values[0], (std::vector<double>{0.031, 0.092}));
    EXPECT_EQ(rise.values[2], (std::vector<double>{0.154, 0.229}));
    EXPECT_EQ(y->timing[2].tables.at("cell_rise").values[0][0], 0.051);
}

TEST(KitLiberty, ReadsThreeStatePin) {
    const auto kit  = keld::read_liberty(cases + "sample.lib", {"sky130_fd_sc_hd__ebufn_2"});
    const auto& cell = kit.cells.at("sky130_fd_sc_hd__ebufn_2");
    const auto* z = cell.find_pin("Z");
    ASSERT_NE(z, nullptr);
    EXPECT_EQ(z->three_state, "(TE_B)");
    EXPECT_EQ(z->function, "(A)");
    EXPECT_EQ(z->capacitance, 0.002754);

    ASSERT_EQ(z->timing.size(), 3u);
    EXPECT_EQ(z->timing[1].timing_type, keld::TimingType::three_state_enable);
    EXPECT_EQ(z->timing[1].timing_sense, keld::TimingSense::negative_unate);
    const auto& disable = z->timing[2];
    EXPECT_EQ(disable.timing_type, keld::TimingType::three_state_disable);
    EXPECT_EQ(disable.tables.size(), 3u);

    const auto& scalar = disable.tables.at("rise_transition");
    EXPECT_EQ(scalar.template_name, "scalar");
    EXPECT_TRUE(scalar.index_1.empty());
    EXPECT_TRUE(scalar.index_2.empty());
    EXPECT_EQ(scalar.values, (std::vector<std::vector<double>>{{0.0}}));
}

TEST(KitLiberty, KeepsOnlyRequestedCells) {
    const auto kit = keld::read_liberty(cases + "sample.lib", {"sky130_fd_sc_hd__ebufn_2"});
    ASSERT_EQ(kit.cells.size(), 1u);
    EXPECT_EQ(kit.cells.begin()->first, "sky130_fd_sc_hd__ebufn_2");

    const auto both = keld::read_liberty(
        cases + "sample.lib", {"sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_2"});
    EXPECT_EQ(both.cells.size(), 2u);
}

TEST(KitLiberty, CellNotInFileFails) {
    const std::string path = cases + "sample.lib";
    EXPECT_EQ(error_of([&] { keld::read_liberty(path, {"sky130_fd_sc_hd__nokit_1"}); }),
              "cell sky130_fd_sc_hd__nokit_1 is not in " + path);
}

TEST(KitLiberty, MissingFileFails) {
    const std::string message = error_of([] { keld::read_liberty(cases + "no_such.lib", {}); });
    EXPECT_NE(message.find("no_such.lib"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Liberty reader on garbled files
// ---------------------------------------------------------------------------

// Each fault lies in mux2i_1, so reading ebufn_2 alone finds it in a skipped cell.
class KitLibertyFault : public ::testing::TestWithParam<std::string> {};

TEST_P(KitLibertyFault, UnclosedGroupFails) {
    const std::string message =
        error_of([this] { keld::read_liberty(cases + "unclosed_group.lib", {GetParam()}); });
    EXPECT_NE(message.find("unclosed_group.lib:106:"), std::string::npos) << message;
    EXPECT_NE(message.find("timing"), std::string::npos) << message;
}

TEST_P(KitLibertyFault, StrayBraceFails) {
    const std::string message =
        error_of([this] { keld::read_liberty(cases + "stray_brace.lib", {GetParam()}); });
    EXPECT_NE(message.find("stray_brace.lib:125:"), std::string::npos) << message;
}

TEST_P(KitLibertyFault, UnterminatedStringFails) {
    const std::string message =
        error_of([this] { keld::read_liberty(cases + "unterminated_string.lib", {GetParam()}); });
    EXPECT_NE(message.find("unterminated_string.lib:92:"), std::string::npos) << message;
    EXPECT_NE(message.find("(!A0&!S)"), std::string::npos) << message;
}

INSTANTIATE_TEST_SUITE_P(KitCells, KitLibertyFault,
                         ::testing::Values("sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_2"),
                         [](const auto& info) { return info.index == 0 ? "read" : "skipped"; });

TEST(KitLiberty, ValuesRowWithoutClosingQuoteFails) {
    const std::string path = write_case("open_row.lib", inverter_with_table(
        "                    index_1 (\"0.01, 0.1\");\n"
        "                    index_2 (\"0.001, 0.01, 0.1\");\n"
        "                    values (\"1, 2, 3, \\\n"
        "                            \"4, 5, 6\");\n"));
    const std::string message = error_of([&] { keld::read_liberty(path, {"inv"}); });
    EXPECT_NE(message.find("open_row.lib:11:"), std::string::npos) << message;
}

TEST(KitLiberty, StringContinuedOverLinesIsRead) {
    const std::string path = write_case("continued.lib",
                                        "library (continued) {\n"
                                        "    cell (and3) {\n"
                                        "        pin (X) {\n"
                                        "            direction : output;\n"
                                        "            function : \"(A&B) | \\\n"
                                        "(C)\";\n"
                                        "        }\n"
                                        "    }\n"
                                        "}\n");
    const auto kit = keld::read_liberty(path, {"and3"});
    EXPECT_EQ(kit.cells.at("and3").pins[0].function, "(A&B) | (C)");
}

TEST(KitLiberty, MalformedNumberFails) {
    const std::string message =
        error_of([] { keld::read_liberty(cases + "bad_number.lib", {"sky130_fd_sc_hd__mux2i_1"}); });
    EXPECT_NE(message.find("bad_number.lib:118:"), std::string::npos) << message;
    EXPECT_NE(message.find("0.1O50000000"), std::string::npos) << message;
}

TEST(KitLiberty, UnclosedGroupWithoutIndentFails) {
    const std::string path = write_case("flat.lib",
                                        "library (flat) {\n"
                                        "cell (a) {\n"
                                        "pin (A) {\n"
                                        "direction : input;\n"
                                        "}\n"
                                        "cell (b) {\n"
                                        "}\n"
                                        "}\n");
    const std::string message = error_of([&] { keld::read_liberty(path, {"a"}); });
    EXPECT_NE(message.find("flat.lib:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("cell (a)"), std::string::npos) << message;
}

TEST(KitLiberty, BraceAfterLibraryFails) {
    const std::string path = write_case("after.lib", "library (after) {\n}\n}\n");
    const std::string message = error_of([&] { keld::read_liberty(path, {}); });
    EXPECT_NE(message.find("after.lib:3:"), std::string::npos) << message;
}

TEST(KitLiberty, UnclosedCommentFails) {
    const std::string path = write_case("comment.lib", "library (comment) {\n  /* open\n}\n");
    const std::string message = error_of([&] { keld::read_liberty(path, {}); });
    EXPECT_NE(message.find("comment.lib:2:"), std::string::npos) << message;
}

TEST(KitLiberty, DuplicateCellFails) {
    const std::string path = write_case("twice.lib",
                                        "library (twice) {\n"
                                        "    cell (a) {\n"
                                        "    }\n"
                                        "    cell (a) {\n"
                                        "    }\n"
                                        "}\n");
    const std::string message = error_of([&] { keld::read_liberty(path, {"a"}); });
    EXPECT_NE(message.find("twice.lib:4:"), std::string::npos) << message;
}

TEST(KitLiberty, TableAtItsShapeIsRead) {
    const std::string path = write_case("fit.lib", inverter_with_table(
        "                    index_1 (\"0.01, 0.1\");\n"
        "                    index_2 (\"0.001, 0.01, 0.1\");\n"
        "                    values (\"1, 2, 3\", \"4, 5, 6\");\n"));
    const auto kit = keld::read_liberty(path, {"inv"});
    const auto& table = kit.cells.at("inv").pins[1].timing[0].tables.at("cell_rise");
    EXPECT_EQ(table.values, (std::vector<std::vector<double>>{{1, 2, 3}, {4, 5, 6}}));
    EXPECT_EQ(kit.cells.at("inv").pins[1].timing[0].timing_type, keld::TimingType::combinational);
}

TEST(KitLiberty, RowBeyondIndex1Fails) {
    const std::string path = write_case("rows.lib", inverter_with_table(
        "                    index_1 (\"0.01, 0.1\");\n"
        "                    index_2 (\"0.001, 0.01, 0.1\");\n"
        "                    values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n"));
    const std::string message = error_of([&] { keld::read_liberty(path, {"inv"}); });
    EXPECT_NE(message.find("rows.lib:8:"), std::string::npos) << message;
    EXPECT_NE(message.find("cell_rise"), std::string::npos) << message;
}

TEST(KitLiberty, ColumnBeyondIndex2Fails) {
    const std::string path = write_case("columns.lib", inverter_with_table(
        "                    index_1 (\"0.01, 0.1\");\n"
        "                    index_2 (\"0.001, 0.01, 0.1\");\n"
        "                    values (\"1, 2, 3, 4\", \"5, 6, 7, 8\");\n"));
    const std::string message = error_of([&] { keld::read_liberty(path, {"inv"}); });
    EXPECT_NE(message.find("columns.lib:8:"), std::string::npos) << message;
}

TEST(KitLiberty, ScalarWithTwoValuesFails) {
    const std::string path = write_case("scalar.lib", inverter_with_table(
        "                    values (\"0, 0\");\n", "scalar"));
    const std::string message = error_of([&] { keld::read_liberty(path, {"inv"}); });
    EXPECT_NE(message.find("scalar.lib:8:"), std::string::npos) << message;
}

TEST(KitLiberty, OneIndexTableFails) {
    const std::string path = write_case("one_index.lib", inverter_with_table(
        "                    index_1 (\"0.01, 0.1\");\n"
        "                    values (\"1, 2\");\n"));
    const std::string message = error_of([&] { keld::read_liberty(path, {"inv"}); });
    EXPECT_NE(message.find("one_index.lib:8:"), std::string::npos) << message;
}

TEST(KitLiberty, EmptyEntryInIndexFails) {
    const std::string path = write_case("empty_entry.lib", inverter_with_table(
        "                    index_1 (\"0.01, , 0.1\");\n"
        "                    index_2 (\"0.001, 0.01\");\n"
        "                    values (\"1, 2\", \"3, 4\", \"5, 6\");\n"));
    const std::string message = error_of([&] { keld::read_liberty(path, {"inv"}); });
    EXPECT_NE(message.find("empty_entry.lib:9:"), std::string::npos) << message;
}

TEST(KitLiberty, TimingWithoutRelatedPinFails) {
    const std::string path = write_case("no_related.lib",
                                        "library (no_related) {\n"
                                        "    cell (inv) {\n"
                                        "        pin (Y) {\n"
                                        "            direction : output;\n"
                                        "            timing () {\n"
                                        "            }\n"
                                        "        }\n"
                                        "    }\n"
                                        "}\n");
    const std::string message = error_of([&] { keld::read_liberty(path, {"inv"}); });
    EXPECT_NE(message.find("no_related.lib:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("pin Y"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Liberty reader on bad table indexes
// ---------------------------------------------------------------------------

struct BadIndex {
    const char* file;
    const char* fault;  // expected message from the line prefix on
};

void PrintTo(const BadIndex& bad, std::ostream* out) { *out << bad.file; }

class KitLibertyIndex : public ::testing::TestWithParam<BadIndex> {};

TEST_P(KitLibertyIndex, BadEntryFails) {
    const std::string message = error_of([] {
        keld::read_liberty(cases + GetParam().file, {"sky130_fd_sc_hd__clkinv_8"});
    });
    EXPECT_NE(message.find(GetParam().file + std::string(GetParam().fault)), std::string::npos)
        << message;
}

INSTANTIATE_TEST_SUITE_P(
    KitCases, KitLibertyIndex,
    ::testing::Values(
        BadIndex{"negative_load.lib", ":25: index_2 value 2 of cell_rise of cell sky130_fd_sc_hd__clkinv_8"
                                      " pin Y related_pin A is -0.0005000000, not positive"},
        BadIndex{"zero_slew.lib", ":17: index_1 value 1 of cell_fall of cell sky130_fd_sc_hd__clkinv_8"
                                  " pin Y related_pin A is 0.0000000000, not positive"},
        BadIndex{"negative_slew.lib", ":38: index_1 value 1 of rise_transition of cell"
                                      " sky130_fd_sc_hd__clkinv_8 pin Y related_pin A is -0.0100000000,"
                                      " not positive"},
        BadIndex{"equal_slews.lib", ":31: index_1 value 3 of fall_transition of cell"
                                    " sky130_fd_sc_hd__clkinv_8 pin Y related_pin A is 0.1000000000,"
                                    " not strictly increasing after value 2, 0.1000000000"},
        BadIndex{"decreasing_load.lib", ":25: index_2 value 2 of cell_rise of cell"
                                        " sky130_fd_sc_hd__clkinv_8 pin Y related_pin A is 0.0050000000,"
                                        " not strictly increasing after value 1, 0.0100000000"},
        BadIndex{"nan_load.lib", ":18: index_2 value 2 of cell_fall of cell sky130_fd_sc_hd__clkinv_8"
                                 " pin Y related_pin A is nan, not finite"},
        BadIndex{"inf_slew.lib", ":38: index_1 value 3 of rise_transition of cell"
                                 " sky130_fd_sc_hd__clkinv_8 pin Y related_pin A is inf, not finite"}),
    [](const auto& info) {
        const std::string file = info.param.file;
        return file.substr(0, file.find('.'));
    });

TEST(KitLiberty, SmallestIncreasingIndexIsRead) {
    const auto kit = keld::read_liberty(cases + "smallest_index.lib", {"sky130_fd_sc_hd__clkinv_8"});
    const auto& rise = kit.cells.at("sky130_fd_sc_hd__clkinv_8").pins[1].timing[0].tables.at("cell_rise");
    EXPECT_EQ(rise.index_1, (std::vector<double>{1e-9, 1.1e-9, 1.0}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{1e-9, 1.1e-9}));
}

TEST(KitLiberty, LimitsUsedByDecksMustBePositive) {
    const std::string clkinv = "sky130_fd_sc_hd__clkinv_8";
    EXPECT_NE(error_of([&] { keld::read_liberty(cases + "zero_max_transition.lib", {clkinv}); })
                  .find("zero_max_transition.lib:8: default_max_transition of library index_cases is "
                        "0.0000000000, not positive"),
              std::string::npos);
    EXPECT_NE(error_of([&] { keld::read_liberty(cases + "negative_max_capacitance.lib", {clkinv}); })
                  .find("negative_max_capacitance.lib:14: max_capacitance of cell " + clkinv +
                        " pin Y is -1.3815400000, not positive"),
              std::string::npos);
    const auto kit = keld::read_liberty(cases + "small_limits.lib", {clkinv});
    EXPECT_EQ(kit.header.default_max_transition, 1.5);
    EXPECT_EQ(kit.cells.at(clkinv).pins[1].max_capacitance, 1e-9);
}

// ---------------------------------------------------------------------------
// Kit files under PDK_ROOT
// ---------------------------------------------------------------------------

TEST(KitFile, ReadsClkinv8AndNor4FromLiberty) {
    const auto paths = kit_or_fail();

    const auto start = std::chrono::steady_clock::now();
    const auto kit   = keld::read_liberty(paths.liberty_tt,
                                          {"sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor4_4"});
    const double seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "kit Liberty read  " << seconds << " s  limit 2 s\n";
    EXPECT_LT(seconds, 2.0);

    const auto& header = kit.header;
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.capacitive_load_unit, "pf");
    EXPECT_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.input_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.output_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_EQ(header.slew_derate_from_library, 1.0);
    EXPECT_EQ(header.nom_temperature, 25.0);

    const auto& inverter = kit.cells.at("sky130_fd_sc_hd__clkinv_8");
    ASSERT_EQ(inverter.pg_pins.size(), 4u);
    EXPECT_EQ(inverter.pg_pins[0].name, "VGND");
    EXPECT_EQ(inverter.pg_pins[1].name, "VNB");
    EXPECT_EQ(inverter.pg_pins[2].name, "VPB");
    EXPECT_EQ(inverter.pg_pins[3].name, "VPWR");

    ASSERT_EQ(inverter.pins.size(), 2u);
    EXPECT_EQ(inverter.pins[0].name, "A");
    EXPECT_EQ(inverter.pins[0].direction, "input");
    const auto& y = inverter.pins[1];
    EXPECT_EQ(y.name, "Y");
    EXPECT_EQ(y.direction, "output");
    EXPECT_EQ(y.function, "(!A)");

    ASSERT_EQ(y.timing.size(), 1u);
    EXPECT_EQ(y.timing[0].related_pin, "A");
    EXPECT_EQ(y.timing[0].timing_sense, keld::TimingSense::negative_unate);
    EXPECT_EQ(y.timing[0].timing_type, keld::TimingType::combinational);
    EXPECT_EQ(y.timing[0].tables.size(), 4u);
    const auto& rise = y.timing[0].tables.at("cell_rise");
    ASSERT_EQ(rise.index_1.size(), 7u);
    EXPECT_EQ(rise.index_1.front(), 0.01);
    EXPECT_EQ(rise.index_1.back(), 1.5);
    EXPECT_EQ(rise.index_2.size(), 7u);
    EXPECT_EQ(rise.values.size(), 7u);

    const auto* nor_y = kit.cells.at("sky130_fd_sc_hd__nor4_4").find_pin("Y");
    ASSERT_NE(nor_y, nullptr);
    EXPECT_EQ(nor_y->function, "(!A&!B&!C&!D)");
    ASSERT_EQ(nor_y->timing.size(), 4u);
    for (std::size_t i = 0; i < 4; ++i) {
        EXPECT_EQ(nor_y->timing[i].related_pin, std::string(1, static_cast<char>('A' + i)));
        EXPECT_EQ(nor_y->timing[i].timing_sense, keld::TimingSense::negative_unate);
    }
}

// Every cell, so that no table index of the kit is refused
TEST(KitFile, ReadsEveryCellOfLiberty) {
    const auto paths = kit_or_fail();
    std::vector<std::string> names;
    std::ifstream            file(paths.liberty_tt);
    const std::regex         cell_line(R"re(^\s*cell\s*\(\s*"([^"]+)"\s*\)\s*\{)re");
    std::smatch              match;
    for (std::string line; std::getline(file, line);)
        if (line.find("cell") != std::string::npos && std::regex_search(line, match, cell_line))
            names.push_back(match[1]);
    ASSERT_GT(names.size(), 400u);

    const auto kit = keld::read_liberty(paths.liberty_tt, names);
    EXPECT_EQ(kit.cells.size(), names.size());
}

TEST(KitFile, ReadsClkinv8FromSpice) {
    const auto paths  = kit_or_fail();
    const auto subckt = keld::read_subckt(paths.spice, "sky130_fd_sc_hd__clkinv_8");
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(subckt.devices.size(), 20u);

    int pfets = 0;
    int nfets = 0;
    for (const auto& device : subckt.devices) {
        if (device.model == "sky130_fd_pr__pfet_01v8_hvt") ++pfets;
        if (device.model == "sky130_fd_pr__nfet_01v8") ++nfets;
        EXPECT_EQ(device.gate, "A");
    }
    EXPECT_EQ(pfets, 12);
    EXPECT_EQ(nfets, 8);
}

TEST(KitFile, MissingSubcktFails) {
    const auto        paths   = kit_or_fail();
    const std::string message =
        error_of([&] { keld::read_subckt(paths.spice, "sky130_fd_sc_hd__nokit_1"); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__nokit_1"), std::string::npos) << message;
}
