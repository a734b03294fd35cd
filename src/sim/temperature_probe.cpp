// ---------------------------------------------------------------------------
// temperature_probe.cpp  Corner temperatures that the device models accept
// ---------------------------------------------------------------------------
#include "sim/temperature_probe.h"

#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>

#include "base/errors.h"
#include "base/files.h"
#include "base/process.h"
#include "base/stop.h"
#include "base/text.h"
#include "sim/deck_builder.h"
#include "sim/measure.h"

namespace fs = std::filesystem;

namespace keld {

namespace {

const char* const probe_marker = "KELD probe corner=";
const char* const probe_end    = "KELD probe end";

// A scratch folder removed with its contents when the probe ends
class ScratchFolder {
public:
    ScratchFolder() {
        const char* base = std::getenv("TMPDIR");
        std::string pattern = std::string(base && *base ? base : "/tmp") + "/keld_probe.XXXXXX";
        if (!::mkdtemp(pattern.data())) throw RunError("temperature probe: cannot make a folder from " + pattern);
        path_ = pattern;
    }
    ~ScratchFolder() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

}  // namespace

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

std::string temperature_probe_deck(const std::string& model_lib, const std::map<std::string, Subckt>& subckts,
                                   const std::vector<Corner>& corners) {
    std::ostringstream deck;
    deck << "* KELD temperature probe\n";
    deck << ".lib \"" << model_lib << "\" tt\n";
    deck << "VDD vdd 0 1.8\n";
    deck << "VMID mid 0 0.9\n";

    // One device of each model and size that the cells use: BSIM4 checks its
    // parameters per size bin, so one size of a model can pass a temperature
    // that another size of it refuses. A PMOS from the supply, an NMOS from
    // ground, each into a resistor
    std::set<std::pair<std::string, std::string>> sizes;
    int number = 0;
    for (const auto& [cell, subckt] : subckts)
        for (const auto& device : subckt.devices) {
            if (!sizes.insert({device.model, device.params}).second) continue;
            const std::string drain = "d" + std::to_string(++number);
            const std::string rail  = device.is_pfet() ? "vdd" : "0";
            deck << "XPROBE" << number << " " << drain << " mid " << rail << " " << rail << " " << device.model
                 << " " << device.params << "\n";
            deck << "RPROBE" << number << " " << drain << " " << (device.is_pfet() ? "0" : "vdd") << " 1k\n";
        }

    deck << ".control\nset num_threads=1\n";
    for (const auto& corner : corners) {
        deck << "echo \"" << probe_marker << corner.name << " temp=" << spice_number(corner.temperature_c) << "\"\n";
        deck << "option temp=" << spice_number(corner.temperature_c) << "\n";
        deck << "op\n";
        deck << "destroy all\n";
    }
    deck << "echo \"" << probe_end << "\"\nquit\n.endc\n.end\n";
    return deck.str();
}

// ---------------------------------------------------------------------------
// Log
// ---------------------------------------------------------------------------

void read_temperature_probe_log(const std::string& log, const std::vector<Corner>& corners) {
    std::size_t next = 0;
    const Corner* current = nullptr;
    bool ended = false;
    const std::vector<std::string> lines = split_lines(log);
    for (std::size_t number = 0; number < lines.size(); ++number) {
        const std::string text = trim(lines[number]);
        if (starts_with(text, probe_marker)) {
            if (next >= corners.size() || text.find(std::string("=") + corners[next].name + " ") == std::string::npos)
                throw RunError("temperature probe: log line '" + text + "' is not the corner planned next");
            current = &corners[next++];
            continue;
        }
        if (text == probe_end) {
            ended = true;
            continue;
        }
        if (!is_error_line(text)) continue;
        if (!current) throw RunError("temperature probe: ngspice failed before any corner: " + text);

        // ngspice continues a model check's message on an indented line
        std::string said = text;
        if (number + 1 < lines.size() && !lines[number + 1].empty() && is_blank(lines[number + 1].front()))
            said += " " + trim(lines[number + 1]);
        throw InputError("corner " + current->name + ": the kit's device models refuse its temperature of " +
                         spice_number(current->temperature_c) + " C (ngspice: " + said + ")");
    }
    if (next != corners.size() || !ended)
        throw RunError("temperature probe: the log holds " + std::to_string(next) + " of " +
                       std::to_string(corners.size()) + " corners" + (ended ? "" : " and no end line"));
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

void check_corner_temperatures(const KitPaths& kit, const std::map<std::string, Subckt>& subckts,
                               const std::vector<Corner>& corners, const std::string& ngspice) {
    if (corners.empty()) return;
    const ScratchFolder folder;
    replace_file(folder.path() + "/probe.sp", temperature_probe_deck(kit.model_lib, subckts, corners));
    replace_file(folder.path() + "/.spiceinit", "* KELD temperature probe: no start-up settings\n");
    ProgramOptions options;
    options.folder = folder.path();
    const ProgramResult result = run_program(ngspice, {"-b", "-o", "probe.log", "probe.sp"}, options);
    take_child_signal(result.signal);
    throw_if_stopped();
    std::error_code missing;
    const std::string log_path = folder.path() + "/probe.log";
    const std::string log      = fs::exists(log_path, missing) ? read_file_bytes(log_path) : std::string();
    read_temperature_probe_log(log, corners);
    for (const auto& line : split_lines(result.output))
        if (is_error_line(line)) throw RunError("temperature probe: ngspice printed '" + trim(line) + "'");
    if (!result.succeeded())
        throw RunError("temperature probe: ngspice exited with status " + std::to_string(result.exit_status) +
                       (result.signal ? ", signal " + std::to_string(result.signal) : std::string()));
}

}  // namespace keld
