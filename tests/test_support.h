// ---------------------------------------------------------------------------
// test_support.h  Shared helpers of the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include <unistd.h>

#include <gtest/gtest.h>

#include "base/errors.h"
#include "kit/cell.h"

namespace keld {

// The kit's thresholds and largest transition, set out in full so that a
// deck test does not lean on LibHeader's defaults
inline LibHeader deck_test_header() {
    LibHeader header;
    header.input_threshold_pct_rise      = 50;
    header.input_threshold_pct_fall      = 50;
    header.output_threshold_pct_rise     = 50;
    header.output_threshold_pct_fall     = 50;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_fall = 80;
    header.default_max_transition        = 1.5;
    return header;
}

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
