// ---------------------------------------------------------------------------
// stress_check.cpp  Stress cases against the computed α
// ---------------------------------------------------------------------------
#include "stress/stress_check.h"

#include <filesystem>
#include <set>
#include <vector>

#include <toml++/toml.hpp>

#include "base/errors.h"
#include "base/toml_input.h"
#include "kit/kit_paths.h"
#include "kit/liberty_reader.h"
#include "kit/spice_reader.h"

namespace keld {

namespace {

std::map<std::string, double> number_table(const std::string& path, const toml::table& parent,
                                           const std::string& key) {
    const toml::node* node = parent.get(key);
    if (!node) throw InputError(toml_place(path, parent) + ": case has no " + key + " table");
    const toml::table* table = node->as_table();
    if (!table) throw InputError(toml_place(path, *node) + ": " + key + " is not a table");
    if (table->empty()) throw InputError(toml_place(path, *node) + ": " + key + " is empty");

    std::map<std::string, double> values;
    for (const auto& [name, value] : *table) {
        if (!value.is_number())
            throw InputError(toml_place(path, value) + ": " + key + "." + std::string(name.str()) + " is not a number");
        values[std::string(name.str())] = *value.value<double>();
    }
    return values;
}

}  // namespace

// ---------------------------------------------------------------------------
// Case file reader
// ---------------------------------------------------------------------------

StressCaseFile read_stress_cases(const std::string& path) {
    if (!std::filesystem::is_regular_file(path)) throw InputError(path + ": cannot be read");

    toml::table root = read_toml_file(path);
    reject_unknown_keys(path, root, {"cell", "case"}, "");

    StressCaseFile file;
    file.path = path;

    const auto cell = root["cell"].value<std::string>();
    if (!cell || cell->empty()) throw InputError(path + ": no cell name");
    file.cell = *cell;

    const toml::array* cases = root["case"].as_array();
    if (!cases || cases->empty()) throw InputError(path + ": no [[case]] entries");

    for (const auto& node : *cases) {
        const toml::table* entry = node.as_table();
        if (!entry) throw InputError(toml_place(path, node) + ": case is not a table");
        reject_unknown_keys(path, *entry, {"name", "data_probability", "alpha"}, "case.");

        StressCase stress_case;
        stress_case.line = static_cast<int>(node.source().begin.line);

        const auto name = (*entry)["name"].value<std::string>();
        if (!name || name->empty()) throw InputError(toml_place(path, node) + ": case has no name");
        stress_case.name = *name;

        stress_case.data_probability = number_table(path, *entry, "data_probability");
        stress_case.alpha            = number_table(path, *entry, "alpha");
        file.cases.push_back(std::move(stress_case));
    }
    return file;
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

int run_check_stress(const std::vector<std::string>& case_files, std::ostream& out) {
    int items    = 0;
    int failures = 0;

    if (case_files.empty()) {
        out << "stress: no case files given  fail\n";
        ++failures;
    }

    for (const auto& path : case_files) {
        try {
            // Case file and kit cell
            const StressCaseFile file = read_stress_cases(path);
            const KitPaths       kit  = kit_paths();

            const Subckt     netlist = read_subckt(kit.spice, file.cell);
            const KitLibrary library = read_liberty(kit.liberty_tt, {file.cell});
            const auto       found   = library.cells.find(file.cell);
            if (found == library.cells.end())
                throw InputError("cell " + file.cell + " is not in " + kit.liberty_tt);

            for (const auto& stress_case : file.cases) {
                const std::string label = file.cell + " " + stress_case.name;
                std::map<std::string, double> computed;
                try {
                    computed = pmos_alpha(netlist, found->second, stress_case.data_probability);
                } catch (const std::exception& error) {
                    out << label << "  " << path << ":" << stress_case.line << ": " << error.what() << "  fail\n";
                    ++items;
                    ++failures;
                    continue;
                }

                // Netlist order, then unknown names
                std::vector<std::string> instances;
                for (const auto& device : netlist.devices)
                    if (device.is_pfet()) instances.push_back(device.name);
                for (const auto& entry : stress_case.alpha)
                    if (!computed.count(entry.first)) instances.push_back(entry.first);

                for (const auto& instance : instances) {
                    const auto expected     = stress_case.alpha.find(instance);
                    const auto calculated   = computed.find(instance);
                    const bool has_expected = expected != stress_case.alpha.end();
                    const bool has_computed = calculated != computed.end();
                    const bool pass = has_expected && has_computed && expected->second == calculated->second;

                    out << label << " " << instance
                        << "  expected " << (has_expected ? exact_decimal(expected->second) : "none")
                        << "  computed " << (has_computed ? exact_decimal(calculated->second) : "none (no such PMOS)")
                        << "  limit exact  " << (pass ? "pass" : "fail") << "\n";
                    ++items;
                    if (!pass) ++failures;
                }
            }
        } catch (const std::exception& error) {
            const std::string message = error.what();
            out << (message.rfind(path, 0) == 0 ? message : path + ": " + message) << "  fail\n";
            ++items;
            ++failures;
        }
    }

    out << "stress: " << items << " items, " << failures << " failed\n";
    return failures == 0 ? 0 : 1;
}

}  // namespace keld
