// ---------------------------------------------------------------------------
// test_support.h  Shared helpers of the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include <gtest/gtest.h>

#include "base/errors.h"

namespace keld {

// Message of the InputError that a call throws; a call that throws none
// fails the test
template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no InputError was thrown";
    return "";
}

}  // namespace keld
