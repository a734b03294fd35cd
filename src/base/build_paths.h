// ---------------------------------------------------------------------------
// build_paths.h  Where each stage writes under build/
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>

#include "base/names.h"

namespace keld {

// A corner's Liberty file in a folder
inline std::string liberty_file(const std::string& folder, const std::string& corner) {
    return folder + "/" + library_prefix + corner + ".lib";
}

// Every file that KELD writes lies under one build folder, so that no run
// writes into a tracked path. Paths are relative when the root is.
//
// A run on library.cells owns build/liberty/keld__CORNER.lib, build/netlists
// and build/stress. Any other set of cells (the sample, a --cells choice, a
// study) owns build/liberty/SET/, which holds its Liberty files beside its
// netlists/ and stress/, so that no run replaces another set's files.
struct BuildPaths {
    std::string root = "build";
    std::string set;                    // empty: library.cells

    BuildPaths() = default;
    explicit BuildPaths(std::string build_root, std::string set_name = "")
        : root(std::move(build_root)), set(std::move(set_name)) {}

    // Netlists and stress tables of the set
    std::string owner() const { return set.empty() ? root : liberty_folder() + "/" + set; }
    std::string netlists() const { return owner() + "/netlists"; }
    std::string netlist(const std::string& corner, const std::string& cell) const {
        return netlists() + "/" + corner + "/" + cell + ".sp";
    }
    std::string stress_table(const std::string& scenario, const std::string& cell) const {
        return owner() + "/stress/" + scenario + "/" + cell + ".csv";
    }

    // Liberty files of the set
    std::string liberty_folder() const { return root + "/liberty"; }
    std::string liberty(const std::string& corner) const {
        return liberty_file(set.empty() ? liberty_folder() : liberty_folder() + "/" + set, corner);
    }

    // Reports: one of the whole build, or one of the set in its own folder
    std::string report(const std::string& file_name) const { return root + "/reports/" + file_name; }
    std::string set_report(const std::string& file_name) const {
        return report(set.empty() ? file_name : set + "/" + file_name);
    }

    // Shared by every set
    std::string cache() const { return root + "/cache"; }
    std::string run() const { return root + "/run"; }
};

}  // namespace keld
