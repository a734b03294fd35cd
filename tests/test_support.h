// ---------------------------------------------------------------------------
// test_support.h  Shared helpers of the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include <unistd.h>

#include <gtest/gtest.h>

#include "base/errors.h"

namespace keld {

// A scratch folder of this test process, so that test runs of two checkouts
// at once never share one
inline std::string scratch_folder(const std::string& name) {
    return testing::TempDir() + "keld_test_" + std::to_string(getpid()) + "/" + name;
}

// Message of the InputError that a call throws; a call that throws none
// fails the test
template <typename Error, typename Call>
std::string message_of(Call call, const char* error_name) {
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no " << error_name << " was thrown";
    return "";
}

template <typename Call>
std::string error_of(Call call) {
    return message_of<InputError>(call, "InputError");
}

// The same for a RunError
template <typename Call>
std::string run_error_of(Call call) {
    return message_of<RunError>(call, "RunError");
}

}  // namespace keld
