// ---------------------------------------------------------------------------
// hash.h  SHA-256 of strings and files
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "base/errors.h"

namespace keld {

// Lower-case hex SHA-256 of a byte string
std::string sha256_hex(const std::string& bytes);

// Lower-case hex SHA-256 of a file's bytes; throws InputError naming the file
std::string sha256_file(const std::string& path);

}  // namespace keld
