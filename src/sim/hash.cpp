// ---------------------------------------------------------------------------
// hash.cpp  SHA-256 of strings and files
// ---------------------------------------------------------------------------
#include "sim/hash.h"

#include <fstream>
#include <iterator>
#include <sstream>

#include <openssl/evp.h>

#include "kit/cell.h"

namespace keld {

std::string sha256_hex(const std::string& bytes) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_Digest(bytes.data(), bytes.size(), digest, &length, EVP_sha256(), nullptr) != 1)
        throw std::runtime_error("SHA-256 failed");
    static const char* hex = "0123456789abcdef";
    std::string out;
    out.reserve(2 * length);
    for (unsigned int i = 0; i < length; ++i) {
        out.push_back(hex[digest[i] >> 4]);
        out.push_back(hex[digest[i] & 0xf]);
    }
    return out;
}

std::string read_file_bytes(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path + ": cannot be read");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string sha256_file(const std::string& path) { return sha256_hex(read_file_bytes(path)); }

}  // namespace keld
