// ---------------------------------------------------------------------------
// files.h  Reading and replacing whole files
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "base/errors.h"

namespace keld {

// Whole file's bytes. Throws InputError naming the file when it cannot be read.
std::string read_file_bytes(const std::string& path);

// Writes the bytes to a temporary file beside path, syncs it, opens its mode
// to 0644 and renames it over path, so a reader sees the old file or the
// whole new one. Missing parent folders are made. Throws InputError naming
// path and the step that failed, and leaves no temporary file behind.
void replace_file(const std::string& path, const std::string& bytes);

}  // namespace keld
