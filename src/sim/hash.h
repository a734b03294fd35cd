// ---------------------------------------------------------------------------
// hash.h  SHA-256 of strings and files
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace keld {

// Lower-case hex SHA-256 of a byte string.
std::string sha256_hex(const std::string& bytes);

// Whole file's bytes; throws InputError naming the file when it cannot be read.
std::string read_file_bytes(const std::string& path);

// Lower-case hex SHA-256 of a file's bytes; throws InputError naming the file.
std::string sha256_file(const std::string& path);

}  // namespace keld
