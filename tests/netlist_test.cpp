// ---------------------------------------------------------------------------
// netlist_test.cpp  Netlist writer and netlist check
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "base/errors.h"
#include "base/files.h"
#include "check/netlist_check.h"
#include "kit/cell.h"
#include "kit/kit_paths.h"
#include "kit/spice_reader.h"
#include "netlist/netlist_writer.h"
#include "test_support.h"

namespace {

using namespace keld;

const char* const clkinv = "sky130_fd_sc_hd__clkinv_8";

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

Subckt kit_clkinv() { return read_subckt(kit_paths().spice, clkinv); }

// Unequal shifts per PMOS, so a source moved to another instance shows.
std::map<std::string, InstanceAgeing> made_up_ageing(const Subckt& cell) {
    std::map<std::string, InstanceAgeing> ageing;
    double shift = 0.0312;
    for (const auto& device : cell.devices) {
        if (!device.is_pfet()) continue;
        ageing[device.name] = {0.5, shift};
        shift += 0.00137;
    }
    return ageing;
}

std::map<std::string, double> shifts(const std::map<std::string, InstanceAgeing>& ageing) {
    std::map<std::string, double> result;
    for (const auto& [name, entry] : ageing) result[name] = entry.dvth_v;
    return result;
}

std::string scratch(const std::string& name) {
    return keld::scratch_folder("netlist/" + name);
}

std::string case_file(const std::string& name) {
    return std::string(KELD_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

void write_text(const std::string& path, const std::string& text) {
    std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    std::ofstream(path) << text;
}

void replace_once(std::string& text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
}

std::string format_value(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

struct AgedCase {
    Subckt kit;
    std::map<std::string, InstanceAgeing> ageing;
    std::string path;
    std::string text;
};

AgedCase aged_clkinv(const std::string& name) {
    AgedCase aged{kit_clkinv(), {}, scratch(name), {}};
    aged.ageing = made_up_ageing(aged.kit);
    write_aged_netlist(aged.path, aged.kit, aged.ageing,
                       {"scenario tt_125C_1v80_10y_dp50",
                        "parameters params/nbti_assumed.toml sha256 0123abcd"});
    aged.text = read_file_bytes(aged.path);
    return aged;
}

int check(const AgedCase& aged, const std::string& path, std::string& report) {
    std::ostringstream out;
    const int status = run_check_netlist({{path, aged.kit, shifts(aged.ageing)}}, out);
    report = out.str();
    return status;
}

int check_edited(const AgedCase& aged, const std::string& text, const std::string& name,
                 std::string& report) {
    const std::string path = scratch(name);
    write_text(path, text);
    return check(aged, path, report);
}

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

TEST(Netlist, FreshKeepsKitSubcircuit) {
    const Subckt kit = kit_clkinv();
    const std::string path = scratch("fresh/clkinv_8.sp");
    write_fresh_netlist(path, kit, {"fresh corner tt_025C_1v80"});

    const std::string text = read_file_bytes(path);
    EXPECT_EQ(text.rfind("* fresh corner tt_025C_1v80\n", 0), 0u);
    EXPECT_NE(text.find("\n.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y\n"), std::string::npos);
    EXPECT_NE(text.find("\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"),
              std::string::npos);
    EXPECT_NE(text.find("\nX1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"),
              std::string::npos);
    EXPECT_EQ(text.find("_aged_gate"), std::string::npos);
    EXPECT_FALSE(std::filesystem::exists(path + ".tmp"));
}

TEST(Netlist, AgedRenamesEveryPfetGate) {
    const AgedCase aged = aged_clkinv("aged/clkinv_8.sp");
    const auto& ageing = aged.ageing;

    EXPECT_EQ(aged.text.rfind("* scenario tt_125C_1v80_10y_dp50\n* parameters ", 0), 0u);
    EXPECT_NE(aged.text.find("\n* X0  0.5  0.0312\n"), std::string::npos);
    EXPECT_NE(aged.text.find("\nX0 Y X0_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"),
              std::string::npos);
    EXPECT_NE(aged.text.find("\nX1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"),
              std::string::npos);
    EXPECT_NE(aged.text.find("\nVX0_age X0_aged_gate A 0.0312\n"), std::string::npos);
    EXPECT_NE(aged.text.find("\nVX19_age X19_aged_gate A " + format_value(ageing.at("X19").dvth_v) + "\n"),
              std::string::npos);
    EXPECT_EQ(aged.text.find("X1_aged_gate"), std::string::npos);
    EXPECT_EQ(ageing.size(), 12u);
}

TEST(Netlist, AgedWriterRejectsBadEntries) {
    const Subckt kit = kit_clkinv();
    const std::string path = scratch("rejected/clkinv_8.sp");

    auto missing = made_up_ageing(kit);
    missing.erase("X3");
    EXPECT_THROW(write_aged_netlist(path, kit, missing, {}), InputError);

    auto on_nfet = made_up_ageing(kit);
    on_nfet["X1"] = {0.5, 0.03};
    EXPECT_THROW(write_aged_netlist(path, kit, on_nfet, {}), InputError);

    auto negative = made_up_ageing(kit);
    negative["X0"].dvth_v = -0.03;
    EXPECT_THROW(write_aged_netlist(path, kit, negative, {}), InputError);

    EXPECT_THROW(write_aged_netlist(path, kit, made_up_ageing(kit), {"scenario\n.include x"}), InputError);

    EXPECT_FALSE(std::filesystem::exists(path));
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

TEST(Netlist, WrittenAgedNetlistPasses) {
    const AgedCase aged = aged_clkinv("pass/clkinv_8.sp");
    std::string report;
    EXPECT_EQ(check(aged, aged.path, report), 0) << report;
    EXPECT_NE(report.find("sky130_fd_sc_hd__clkinv_8 X0 pfet  offset +0.0312 V  expected +0.0312 V  limit "),
              std::string::npos) << report;
    EXPECT_NE(report.find("sky130_fd_sc_hd__clkinv_8 X1 nfet  sources 0  limit 0  pass"), std::string::npos);
    EXPECT_NE(report.find("0 failures  pass"), std::string::npos);
}

TEST(Netlist, SourceOnNfetGateFails) {
    const AgedCase aged = aged_clkinv("nfet/clkinv_8.sp");
    std::string text = aged.text;
    replace_once(text, "\nX1 VGND A Y VNB", "\nX1 VGND X1_aged_gate Y VNB");
    replace_once(text, "\n.ends", "\nVX1_age X1_aged_gate A 0.0312\n.ends");

    std::string report;
    EXPECT_NE(check_edited(aged, text, "nfet/edited.sp", report), 0);
    EXPECT_NE(report.find("X1 nfet  sources 1  limit 0  fail"), std::string::npos) << report;
    EXPECT_NE(report.find("sits on an nfet gate"), std::string::npos);
}

TEST(Netlist, SwappedNodesFail) {
    const AgedCase aged = aged_clkinv("swapped/clkinv_8.sp");
    std::string text = aged.text;
    replace_once(text, "VX0_age X0_aged_gate A 0.0312", "VX0_age A X0_aged_gate 0.0312");

    std::string report;
    EXPECT_NE(check_edited(aged, text, "swapped/edited.sp", report), 0);
    EXPECT_NE(report.find("X0 pfet  offset -0.0312 V  expected +0.0312 V"), std::string::npos) << report;
}

TEST(Netlist, NegativeValueFails) {
    const AgedCase aged = aged_clkinv("negative/clkinv_8.sp");
    std::string text = aged.text;
    replace_once(text, "VX0_age X0_aged_gate A 0.0312", "VX0_age X0_aged_gate A -0.0312");

    std::string report;
    EXPECT_NE(check_edited(aged, text, "negative/edited.sp", report), 0);
    EXPECT_NE(report.find("offset differs from +dvth"), std::string::npos) << report;
}

TEST(Netlist, SwappedNodesWithNegativeValuePass) {
    const AgedCase aged = aged_clkinv("double/clkinv_8.sp");
    std::string text = aged.text;
    replace_once(text, "VX0_age X0_aged_gate A 0.0312", "VX0_age A X0_aged_gate -31.2m");

    std::string report;
    EXPECT_EQ(check_edited(aged, text, "double/edited.sp", report), 0) << report;
}

TEST(Netlist, OffsetJustPastToleranceFails) {
    const AgedCase aged = aged_clkinv("tolerance/clkinv_8.sp");

    const std::string source = "VX0_age X0_aged_gate A ";

    std::string inside = aged.text;
    replace_once(inside, source + "0.0312", source + format_value(0.0312 * (1 + 9e-7)));
    std::string report;
    EXPECT_EQ(check_edited(aged, inside, "tolerance/inside.sp", report), 0) << report;

    std::string outside = aged.text;
    replace_once(outside, source + "0.0312", source + format_value(0.0312 * (1 + 1.1e-6)));
    EXPECT_NE(check_edited(aged, outside, "tolerance/outside.sp", report), 0);
    EXPECT_NE(report.find("offset differs from +dvth"), std::string::npos) << report;
}

TEST(Netlist, PfetMissingSourceFails) {
    const AgedCase aged = aged_clkinv("missing/clkinv_8.sp");
    std::string text = aged.text;
    const std::string line = "VX3_age X3_aged_gate A " + format_value(aged.ageing.at("X3").dvth_v) + "\n";
    replace_once(text, line, "");

    std::string report;
    EXPECT_NE(check_edited(aged, text, "missing/edited.sp", report), 0);
    EXPECT_NE(report.find("X3 pfet  offset none"), std::string::npos) << report;
    EXPECT_NE(report.find("0 offset sources, expected 1"), std::string::npos);
}

TEST(Netlist, PfetGateNotRenamedFails) {
    const AgedCase aged = aged_clkinv("plain/clkinv_8.sp");
    std::string text = aged.text;
    replace_once(text, "\nX0 Y X0_aged_gate VPWR", "\nX0 Y A VPWR");

    std::string report;
    EXPECT_NE(check_edited(aged, text, "plain/edited.sp", report), 0);
    EXPECT_NE(report.find("gate A is not X0_aged_gate"), std::string::npos) << report;
}

TEST(Netlist, ChangedKitLineFails) {
    const AgedCase aged = aged_clkinv("changed/clkinv_8.sp");
    std::string text = aged.text;
    replace_once(text, "\nX1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u",
                 "\nX1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u");

    std::string report;
    EXPECT_NE(check_edited(aged, text, "changed/edited.sp", report), 0);
    EXPECT_NE(report.find("differs from the kit"), std::string::npos) << report;
}

TEST(Netlist, GarbledNetlistFails) {
    const Subckt kit = kit_clkinv();
    const auto expected = shifts(made_up_ageing(kit));

    for (const auto& [name, fault] : {std::make_pair("garbled_value.sp", "garbled_value.sp:37"),
                                      std::make_pair("no_ends.sp", "has no .ends"),
                                      std::make_pair("stray_card.sp", "stray_card.sp:16")}) {
        std::ostringstream out;
        EXPECT_NE(run_check_netlist({{case_file(name), kit, expected}}, out), 0) << name;
        EXPECT_NE(out.str().find("unreadable"), std::string::npos) << out.str();
        EXPECT_NE(out.str().find(fault), std::string::npos) << out.str();
    }
}

TEST(Netlist, MissingFileFails) {
    const Subckt kit = kit_clkinv();
    std::ostringstream out;
    const auto expected = shifts(made_up_ageing(kit));
    EXPECT_NE(run_check_netlist({{case_file("no_such_netlist.sp"), kit, expected}}, out), 0);
    EXPECT_NE(out.str().find("cannot be read"), std::string::npos) << out.str();
}

TEST(Netlist, EmptyListFails) {
    std::ostringstream out;
    EXPECT_NE(run_check_netlist({}, out), 0);
}

}  // namespace
