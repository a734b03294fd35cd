// ---------------------------------------------------------------------------
// commands.cpp  Stress check command
// ---------------------------------------------------------------------------
#include "stress/commands.h"

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include "stress/stress_check.h"

namespace keld {

Command add_check_stress_command(CLI::App& check) {
    auto case_files = std::make_shared<std::vector<std::string>>();
    CLI::App* command = check.add_subcommand(
        "stress", "alpha against the cases in tests/cases/stress, labelled by reading each netlist");
    command->add_option("cases", *case_files, "case files (default: tests/cases/stress/*.toml)");

    return {command, [case_files] {
                std::vector<std::string> files = *case_files;
                if (files.empty()) {
                    for (const auto& entry : std::filesystem::directory_iterator("tests/cases/stress"))
                        if (entry.path().extension() == ".toml") files.push_back(entry.path().string());
                    std::sort(files.begin(), files.end());
                }
                return run_check_stress(files, std::cout);
            }};
}

}  // namespace keld
