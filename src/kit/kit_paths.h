// ---------------------------------------------------------------------------
// kit_paths.h  Kit file locations under PDK_ROOT
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "base/errors.h"

namespace keld {

struct KitPaths {
    std::string pdk_root;
    std::string spice;         // sky130_fd_sc_hd.spice
    std::string liberty_tt;    // sky130_fd_sc_hd__tt_025C_1v80.lib
    std::string model_lib;     // libs.tech/combined/sky130.lib.spice
    std::string version_file;  // sky130A/.config/nodeinfo.json, empty where the kit has none
};

// Paths of the kit files; throws InputError when PDK_ROOT is unset or a file is missing.
KitPaths kit_paths();

// The one kit KELD reads.
std::string kit_name();

// Returns the kit name when requested matches it; throws InputError otherwise.
std::string kit_name(const std::string& requested);

}  // namespace keld
