// ---------------------------------------------------------------------------
// build_paths.h  Where each stage writes under build/
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "base/names.h"

namespace keld {

// A corner's Liberty file in a folder
inline std::string liberty_file(const std::string& folder, const std::string& corner) {
    return folder + "/" + library_prefix + corner + ".lib";
}

// Every file that KELD writes lies under one build folder, so that no run
// writes into a tracked path. Paths are relative when the root is.
struct BuildPaths {
    std::string root = "build";

    std::string netlist(const std::string& corner, const std::string& cell) const {
        return netlists() + "/" + corner + "/" + cell + ".sp";
    }
    std::string netlists() const { return root + "/netlists"; }
    std::string stress_table(const std::string& scenario, const std::string& cell) const {
        return root + "/stress/" + scenario + "/" + cell + ".csv";
    }
    std::string cache() const { return root + "/cache"; }
    std::string run() const { return root + "/run"; }
    std::string liberty_folder() const { return root + "/liberty"; }
    // A set of cells other than library.cells has its own folder
    std::string liberty(const std::string& corner, const std::string& library_set = "") const {
        return liberty_file(library_set.empty() ? liberty_folder() : liberty_folder() + "/" + library_set, corner);
    }
    std::string report(const std::string& file_name) const { return root + "/reports/" + file_name; }
};

}  // namespace keld
