// ---------------------------------------------------------------------------
// hash_test.cpp  SHA-256 helper against known digests
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "base/errors.h"
#include "base/hash.h"

TEST(Hash, KnownDigests) {
    EXPECT_EQ(keld::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(keld::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Hash, MissingFileFails) {
    EXPECT_THROW(keld::sha256_file("tests/cases/no_such_file"), keld::InputError);
}
