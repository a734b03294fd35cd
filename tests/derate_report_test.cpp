// ---------------------------------------------------------------------------
// derate_report_test.cpp  First-order entries of the derate report
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <vector>

#include "report/derate_report.h"
#include "test_support.h"

namespace {

using namespace keld;

}  // namespace

// clkinv_8 rise at tt_125C_1v80_10y_dp50 in reports/derates.md: α 1.502,
// Vth0 0.667 V, ΔVth 39.98 mV, tpd0 60.658 ps at VGS 1.8 V:
// 1.502 × 0.03998 / (1.8 − 0.667) × 60.658 = 3.2148 ps
TEST(DerateReport, FirstOrderEntryAgainstAHandCalculation) {
    ClassDerate item;
    item.fresh_ns = 0.060658;
    AlphaPowerFit fit;
    fit.alpha  = 1.502;
    fit.vth0_v = 0.667;
    EXPECT_NEAR(class_first_order_ps(item, fit, 0.03998, 1.8), 3.2148, 0.0005);
}

// The widest PMOS, and of equal widths the longest, in both orders
TEST(DerateReport, OutputStageIsTheWidestPmos) {
    const PmosSize narrow{0.42, 0.15}, wide{1.0, 0.15}, wide_long{1.0, 0.18};
    for (const auto& sizes : {std::vector<PmosSize>{narrow, wide, wide_long}, std::vector<PmosSize>{wide_long, wide, narrow}}) {
        const PmosSize chosen = output_stage_size(sizes, "cell");
        EXPECT_EQ(chosen.w_um, 1.0);
        EXPECT_EQ(chosen.l_um, 0.18);
    }
    EXPECT_NE(error_of([] { output_stage_size({}, "nokit_cell"); }).find("nokit_cell: no PMOS size"), std::string::npos);
}
