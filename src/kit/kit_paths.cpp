// ---------------------------------------------------------------------------
// kit_paths.cpp  Kit file locations under PDK_ROOT
// ---------------------------------------------------------------------------
#include "kit/kit_paths.h"

#include <cstdlib>
#include <filesystem>

#include "base/errors.h"

namespace keld {

namespace {

const char* const kit_variable = "PDK_ROOT";
const char* const library_folder = "/sky130A/libs.ref/sky130_fd_sc_hd";

void require_file(const std::string& path) {
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        throw InputError(path + ": kit file not found (path taken from " + kit_variable + ")");
}

}  // namespace

KitPaths kit_paths() {
    const char* value = std::getenv(kit_variable);
    if (value == nullptr || *value == '\0')
        throw InputError(std::string(kit_variable) +
                         " is not set; it must name the folder that holds sky130A");

    KitPaths paths;
    paths.pdk_root = value;
    while (paths.pdk_root.size() > 1 && paths.pdk_root.back() == '/') paths.pdk_root.pop_back();

    paths.spice      = paths.pdk_root + library_folder + "/spice/sky130_fd_sc_hd.spice";
    paths.liberty_tt = paths.pdk_root + library_folder + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    paths.model_lib  = paths.pdk_root + "/sky130A/libs.tech/combined/sky130.lib.spice";

    require_file(paths.spice);
    require_file(paths.liberty_tt);
    require_file(paths.model_lib);

    // The kit's release file keys the cache where the kit has one
    const std::string version_file = paths.pdk_root + "/sky130A/.config/nodeinfo.json";
    std::error_code error;
    if (std::filesystem::is_regular_file(version_file, error)) paths.version_file = version_file;
    return paths;
}

std::string kit_name() { return "sky130hd"; }

std::string kit_name(const std::string& requested) {
    if (requested != kit_name())
        throw InputError("kit " + requested + " is not supported; the only kit is " + kit_name());
    return requested;
}

}  // namespace keld
