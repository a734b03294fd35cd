// ---------------------------------------------------------------------------
// main.cpp  keld command line
// ---------------------------------------------------------------------------
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>

#include <CLI/CLI.hpp>

#include "ageing/check_model.h"
#include "ageing/nbti.h"
#include "char/characterise.h"
#include "char/library_config.h"
#include "check/netlist_check.h"
#include "check/sense_check.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"
#include "sim/measure.h"
#include "stress/stress_check.h"

namespace fs = std::filesystem;
using namespace keld;

namespace {

// ---------------------------------------------------------------------------
// Shared options
// ---------------------------------------------------------------------------

struct Selection {
    std::string config_path = "library.toml";
    bool sample = false;
    std::vector<std::string> cells;
    std::vector<std::string> corners;
};

void add_selection(CLI::App* command, Selection& selection) {
    command->add_option("--config", selection.config_path, "library configuration")->capture_default_str();
    command->add_flag("--sample", selection.sample, "the CI sample of the configuration");
    command->add_option("--cells", selection.cells, "cells by short or full name");
    command->add_option("--corners", selection.corners, "corners by name");
}

std::string full_name(const std::string& cell) {
    return cell.rfind("sky130_fd_sc_hd__", 0) == 0 ? cell : "sky130_fd_sc_hd__" + cell;
}

// Cells and corners picked on the command line, the sample, or everything
std::pair<std::vector<std::string>, std::vector<std::string>> resolve(const LibraryConfig& config,
                                                                      const Selection& selection) {
    std::vector<std::string> cells = selection.sample ? config.sample_cells : config.cells;
    std::vector<std::string> corners;
    if (selection.sample) corners = config.sample_corners;
    else
        for (const auto& corner : config.corners) corners.push_back(corner.name);
    if (!selection.cells.empty()) {
        cells.clear();
        for (const auto& cell : selection.cells) cells.push_back(full_name(cell));
    }
    if (!selection.corners.empty()) corners = selection.corners;
    for (const auto& cell : cells) config.require_cell(cell);
    for (const auto& corner : corners) config.corner(corner);
    return {cells, corners};
}

// Start-up check of the assumed parameter set, and of the model's long-time
// slope at every scenario's stress temperature
LibraryConfig load_config(const std::string& path) {
    LibraryConfig config = read_library_config(path);
    kit_name(config.kit);
    NbtiParams params = read_nbti_params(config.parameters);
    check_calibration(params);
    for (const auto& corner : config.corners)
        if (corner.aged())
            check_scenario_slope(params, corner.scenario->name, corner.scenario->stress_temperature_c);
    return config;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"KELD, Kit for End-of-Life Derates"};
    app.require_subcommand(1);

    // characterise
    Selection char_selection;
    unsigned jobs = 0;
    auto* characterise_command = app.add_subcommand("characterise", "characterise cells and write Liberty");
    add_selection(characterise_command, char_selection);
    characterise_command->add_option("-j,--jobs", jobs, "workers (default: every core)");
    int passes = 2;
    characterise_command->add_option("--passes", passes, "grid refinement passes, at most 2")
        ->check(CLI::Range(0, 2))
        ->capture_default_str();

    // netlists
    Selection netlist_selection;
    auto* netlists_command = app.add_subcommand("netlists", "write fresh and aged netlists only");
    add_selection(netlists_command, netlist_selection);

    // study
    auto* study_command = app.add_subcommand("study", "convergence studies");
    study_command->require_subcommand(1);
    std::string study_cell = "clkinv_8", study_report = "reports/step_study.md";
    std::string study_config = "library.toml";
    auto* step_command = study_command->add_subcommand("step", "step divisor study at the four table corners");
    step_command->add_option("--cell", study_cell)->capture_default_str();
    std::vector<std::string> study_corners = {"tt_025C_1v80", "tt_125C_1v80_10y_dp50"};
    step_command->add_option("--corners", study_corners)->capture_default_str();
    step_command->add_option("--report", study_report)->capture_default_str();
    step_command->add_option("--config", study_config)->capture_default_str();
    step_command->add_option("-j,--jobs", jobs, "workers (default: every core)");

    // checks
    auto* check_command = app.add_subcommand("check", "KELD's own checks");
    check_command->require_subcommand(1);
    std::string params_path = "params/nbti_assumed.toml";
    auto* model_command = check_command->add_subcommand("model", "NBTI model slope, zero and rise in alpha");
    model_command->add_option("--params", params_path)->capture_default_str();

    std::vector<std::string> case_files;
    auto* stress_command = check_command->add_subcommand("stress", "alpha against the cases in tests/cases/stress, labelled by reading each netlist");
    stress_command->add_option("cases", case_files, "case files (default: tests/cases/stress/*.toml)");

    Selection check_selection;
    auto* netlist_command = check_command->add_subcommand("netlist", "offset sources of every aged netlist");
    add_selection(netlist_command, check_selection);

    std::string sense_dir = "build/liberty", sense_temperature = "125C";
    std::string sense_config = "library.toml";
    auto* sense_command = check_command->add_subcommand("sense", "clkinv_8 A-Y aged over fresh at 125 C");
    sense_command->add_option("--liberty", sense_dir)->capture_default_str();
    sense_command->add_option("--config", sense_config)->capture_default_str();

    CLI11_PARSE(app, argc, argv);

    try {
        if (*characterise_command) {
            LibraryConfig config = load_config(char_selection.config_path);
            auto [cells, corners] = resolve(config, char_selection);
            CharacteriseOptions options;
            options.jobs = jobs;
            options.max_passes = passes;
            std::vector<std::string> report = characterise(config, cells, corners, options);
            fs::create_directories("build/reports");
            std::ofstream out("build/reports/refinement.txt");
            for (const auto& line : report) {
                out << line << "\n";
                std::cout << line << "\n";
            }
            for (const auto& corner : corners) std::cout << "wrote build/liberty/keld__" << corner << ".lib\n";
            return 0;
        }
        if (*netlists_command) {
            LibraryConfig config = load_config(netlist_selection.config_path);
            auto [cells, corners] = resolve(config, netlist_selection);
            KitPaths kit = kit_paths();
            KitLibrary library = read_liberty(kit.liberty_tt, cells);
            for (const auto& cell : cells) {
                const Subckt subckt = read_subckt(kit.spice, cell);
                for (const auto& corner : corners)
                    std::cout << "wrote "
                              << write_corner_netlist(config, config.corner(corner), subckt, library.cells.at(cell),
                                                      "build")
                              << "\n";
            }
            return 0;
        }
        if (*step_command) {
            LibraryConfig config = load_config(study_config);
            return run_step_study(config, full_name(study_cell), study_corners, study_report, jobs, std::cout);
        }
        if (*model_command) return run_check_model(params_path, std::cout);
        if (*stress_command) {
            if (case_files.empty()) {
                for (const auto& entry : fs::directory_iterator("tests/cases/stress"))
                    if (entry.path().extension() == ".toml") case_files.push_back(entry.path().string());
                std::sort(case_files.begin(), case_files.end());
            }
            return run_check_stress(case_files, std::cout);
        }
        if (*netlist_command) {
            LibraryConfig config = load_config(check_selection.config_path);
            auto [cells, corners] = resolve(config, check_selection);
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
                    item.path   = "build/netlists/" + corner.name + "/" + cell + ".sp";
                    item.dvth_v = expected_dvth(config, corner, item.kit, library.cells.at(cell));
                    items.push_back(item);
                }
            }
            return run_check_netlist(items, std::cout);
        }
        if (*sense_command) {
            LibraryConfig config = load_config(sense_config);
            std::string cell = "sky130_fd_sc_hd__clkinv_8";
            KitPaths kit = kit_paths();
            KitLibrary library = read_liberty(kit.liberty_tt, {cell});
            const auto& index_2 = library.cells.at(cell).find_pin("Y")->timing.front().tables.at("cell_rise").index_2;
            double middle_load = index_2[index_2.size() / 2];
            return run_check_sense(sense_dir + "/keld__tt_125C_1v80.lib", sense_dir + "/keld__tt_125C_1v80_10y_dp50.lib",
                                   cell, "A", "Y", middle_load, std::cout);
        }
    } catch (const std::exception& error) {
        std::cerr << "keld: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
