// ---------------------------------------------------------------------------
// ageing_test.cpp  NBTI model, parameter reader and model check
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "ageing/check_model.h"
#include "ageing/nbti.h"
#include "base/errors.h"
#include "base/hash.h"

namespace {

const std::string committed_file = "params/nbti_assumed.toml";
const std::string cases          = "tests/cases/params/";

const keld::Stress calibration_point{0.5, 10.0, 125.0};

keld::NbtiParams committed() { return keld::read_nbti_params(committed_file); }

std::string reader_error(const std::string& path) {
    try {
        keld::read_nbti_params(path);
    } catch (const keld::InputError& error) {
        return error.what();
    }
    return "no error";
}

std::string calibration_error(const keld::NbtiParams& params) {
    try {
        keld::check_calibration(params);
    } catch (const keld::InputError& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// Kv for one exponent rescaled so that its calibration shift becomes target_v
// (ΔVth grows as Kv^(2n)).
void scale_kv_to(keld::NbtiParams& params, const std::string& label, double target_v) {
    for (auto& exponent : params.exponents) {
        if (exponent.label != label) continue;
        const double now = keld::delta_vth(params, exponent, calibration_point);
        exponent.kv *= std::pow(target_v / now, 1.0 / (2.0 * exponent.n));
    }
}

// te that puts 1 − βt at ratio for the calibration point
double te_for_ratio(const keld::NbtiParams& params, double ratio) {
    const double c         = keld::c_at(params, 125.0);
    const double diffused  = 2.0 * params.tox_nm + std::sqrt(c * 10.0 * keld::seconds_per_year);
    const double recovered = std::sqrt(params.xi2 * c * 0.5 * params.tclk_s);
    return (ratio * diffused - recovered) / (2.0 * params.xi1);
}

}  // namespace

// ---------------------------------------------------------------------------
// Judgements
// ---------------------------------------------------------------------------

TEST(AgeingJudgement, SlopeJustInsideOnePercentPasses) {
    for (double n : {0.16, 1.0 / 4.0, 1.0 / 6.0}) {
        EXPECT_TRUE(keld::slope_within(n * 1.0099, n, keld::slope_tolerance));
        EXPECT_TRUE(keld::slope_within(n * 0.9901, n, keld::slope_tolerance));
    }
}

TEST(AgeingJudgement, SlopeJustPastOnePercentFails) {
    for (double n : {0.16, 1.0 / 4.0, 1.0 / 6.0}) {
        EXPECT_FALSE(keld::slope_within(n * 1.0101, n, keld::slope_tolerance));
        EXPECT_FALSE(keld::slope_within(n * 0.9899, n, keld::slope_tolerance));
    }
    EXPECT_FALSE(keld::slope_within(std::numeric_limits<double>::quiet_NaN(), 0.16, keld::slope_tolerance));
}

TEST(AgeingJudgement, LogLogSlopeOfPowerLaw) {
    EXPECT_NEAR(keld::loglog_slope(5.0, std::pow(5.0, 0.25), 10.0, std::pow(10.0, 0.25)), 0.25, 1e-12);
    EXPECT_TRUE(std::isnan(keld::loglog_slope(5.0, 0.0, 10.0, 1.0)));
    EXPECT_TRUE(std::isnan(keld::loglog_slope(5.0, 1.0, 5.0, 1.0)));
}

TEST(AgeingJudgement, StrictlyRisingInBothOrders) {
    EXPECT_TRUE(keld::strictly_rising({0.010, 0.011, 0.012}));
    EXPECT_FALSE(keld::strictly_rising({0.012, 0.011, 0.010}));
    EXPECT_FALSE(keld::strictly_rising({0.010, 0.012, 0.011}));
    EXPECT_FALSE(keld::strictly_rising({0.010, 0.010}));
}

TEST(AgeingJudgement, StrictlyRisingNeedsTwoNumbers) {
    EXPECT_FALSE(keld::strictly_rising({}));
    EXPECT_FALSE(keld::strictly_rising({0.010}));
    EXPECT_FALSE(keld::strictly_rising({0.010, std::numeric_limits<double>::quiet_NaN()}));
}

TEST(AgeingJudgement, RangeEdges) {
    EXPECT_FALSE(keld::within_range(0.01999, 0.020, 0.060));
    EXPECT_TRUE(keld::within_range(0.02001, 0.020, 0.060));
    EXPECT_TRUE(keld::within_range(0.05999, 0.020, 0.060));
    EXPECT_FALSE(keld::within_range(0.06001, 0.020, 0.060));
    EXPECT_FALSE(keld::within_range(std::numeric_limits<double>::quiet_NaN(), 0.020, 0.060));
}

// ---------------------------------------------------------------------------
// Model
// ---------------------------------------------------------------------------

// Committed file, n = 0.16, α = 0.5, t = 10 y, stress at 125 C (the reference
// temperature, so Kv = 3.01e-3 V^3.125·s^-0.5 and C = 1.0e-2 nm²/s as written).
//   t                      = 10 · 365.25 · 86400         = 315576000 s
//   √(C·t)                 = √3155760                    = 1776.44588997245 nm
//   2·tox + √(C·t)         = 8.46 + 1776.44588997245     = 1784.90588997245 nm
//   √(ξ2·C·(1−α)·Tclk)     = √(0.5·0.01·0.5·1e-9)        = 1.58113883008419e-6 nm
//   2·ξ1·te + that         = 0.9 + 1.58113883008419e-6   = 0.90000158113883 nm
//   1 − βt                 = 0.90000158113883 / 1784.90588997245 = 5.04229150788854e-4
//   βt                     = 0.999495770849211
//   βt^(1/2n) = βt^3.125   = 0.998425127923778
//   1 − βt^3.125           = 1.57487207622174e-3
//   √(Tclk·α)              = √5e-10                      = 2.23606797749979e-5 s^0.5
//   Kv·√(Tclk·α)           = 3.01e-3 · 2.23606797749979e-5 = 6.73056461227437e-8
//   quotient               = 6.73056461227437e-8 / 1.57487207622174e-3 = 4.27372147483977e-5
//   ΔVth = quotient^0.32   = 0.0399813992086193 V
TEST(AgeingModel, HandCalculationAtReferenceTemperature) {
    const auto params = committed();
    EXPECT_NEAR(keld::beta_t(params, calibration_point), 0.999495770849211, 1e-14);
    const double expected = 0.0399813992086193;
    EXPECT_NEAR(keld::delta_vth(params, calibration_point), expected, 1e-9 * expected);
}

// Same point with the device aged at 25 C. With k = 8.617333262e-5 eV/K,
// 298.15 K and 398.15 K:
//   C factor  = exp(−0.49/k · (1/298.15 − 1/398.15))   = 8.31189411333586e-3
//   Kv factor = exp(−0.245/k · (1/298.15 − 1/398.15))  = 9.11695898495538e-2
//   C         = 8.31189411333586e-5 nm²/s,  Kv = 2.74420465447157e-4
//   √(C·t)    = 161.957843178714 nm,  2·tox + √(C·t) = 170.417843178714 nm
//   2·ξ1·te + √(ξ2·C·(1−α)·Tclk) = 0.9 + 1.44151778633979e-7 = 0.900000144151779 nm
//   1 − βt    = 5.28113798041657e-3,  βt = 0.994718862019583
//   βt^3.125  = 0.983588865349002,  1 − βt^3.125 = 1.64111346509984e-2
//   Kv·√(Tclk·α) = 6.13622815156975e-9,  quotient = 3.73906392340547e-7
//   ΔVth      = quotient^0.32 = 0.00877574761656929 V
TEST(AgeingModel, HandCalculationAtStressTemperature) {
    const auto params = committed();
    const keld::Stress cool{0.5, 10.0, 25.0};
    EXPECT_NEAR(keld::c_at(params, 25.0), 8.31189411333586e-5, 1e-9 * 8.31189411333586e-5);
    EXPECT_NEAR(keld::kv_at(params, params.selected_exponent(), 25.0), 2.74420465447157e-4,
                1e-9 * 2.74420465447157e-4);
    const double expected = 0.00877574761656929;
    EXPECT_NEAR(keld::delta_vth(params, cool), expected, 1e-9 * expected);
}

TEST(AgeingModel, AlphaZeroIsExactlyZero) {
    const auto params = committed();
    for (const auto& exponent : params.exponents)
        EXPECT_EQ(keld::delta_vth(params, exponent, keld::Stress{0.0, 10.0, 125.0}), 0.0);
}

TEST(AgeingModel, AlphaOutsideUnitRangeFails) {
    const auto params = committed();
    EXPECT_THROW(keld::delta_vth(params, keld::Stress{-0.01, 10.0, 125.0}), keld::ModelError);
    EXPECT_THROW(keld::delta_vth(params, keld::Stress{1.01, 10.0, 125.0}), keld::ModelError);
    EXPECT_THROW(keld::delta_vth(params, keld::Stress{std::nan(""), 10.0, 125.0}), keld::ModelError);
    EXPECT_GT(keld::delta_vth(params, keld::Stress{1.0, 10.0, 125.0}), 0.0);
}

TEST(AgeingModel, ZeroTimeAndImpossibleTemperatureFail) {
    const auto params = committed();
    EXPECT_THROW(keld::delta_vth(params, keld::Stress{0.5, 0.0, 125.0}), keld::ModelError);
    EXPECT_THROW(keld::delta_vth(params, keld::Stress{0.5, 10.0, -274.0}), keld::ModelError);
}

TEST(AgeingModel, BetaJustAboveZeroPasses) {
    auto params   = committed();
    params.te_nm  = te_for_ratio(params, 1.0 - 1e-6);
    EXPECT_NEAR(keld::beta_t(params, calibration_point), 1e-6, 1e-9);
    EXPECT_TRUE(std::isfinite(keld::delta_vth(params, calibration_point)));
}

TEST(AgeingModel, BetaJustBelowZeroFails) {
    auto params   = committed();
    params.te_nm  = te_for_ratio(params, 1.0 + 1e-6);
    try {
        keld::delta_vth(params, calibration_point);
        FAIL() << "βt below 0 was accepted";
    } catch (const keld::ModelError& error) {
        EXPECT_TRUE(contains(error.what(), "outside (0, 1)")) << error.what();
        EXPECT_TRUE(contains(error.what(), "2·tox + √(C·t) = 1784.91 nm")) << error.what();
    }
}

// After 1e-6 y (31.6 s) √(C·t) is 0.56 nm, so a 0.1 nm oxide leaves the
// denominator of equation (2) below 2·ξ1·te = 0.9 nm.
TEST(AgeingModel, OxideThinnerThanRecoveryFails) {
    auto params = committed();
    const keld::Stress early{0.5, 1e-6, 125.0};
    EXPECT_GT(keld::beta_t(params, early), 0.0);
    params.tox_nm = 0.1;
    EXPECT_THROW(keld::beta_t(params, early), keld::ModelError);
}

// At α = 1 the recovery term under the root vanishes, so te alone keeps βt below 1.
TEST(AgeingModel, BetaJustBelowOnePasses) {
    auto params  = committed();
    params.te_nm = 1e-9;
    const keld::Stress full{1.0, 10.0, 125.0};
    EXPECT_LT(keld::beta_t(params, full), 1.0);
    EXPECT_TRUE(std::isfinite(keld::delta_vth(params, full)));
}

TEST(AgeingModel, BetaAtOneFails) {
    auto params  = committed();
    params.te_nm = 0.0;
    EXPECT_THROW(keld::delta_vth(params, keld::Stress{1.0, 10.0, 125.0}), keld::ModelError);
}

TEST(AgeingModel, HotterStressShiftsMore) {
    const auto params = committed();
    EXPECT_GT(keld::delta_vth(params, keld::Stress{0.5, 10.0, 125.0}),
              keld::delta_vth(params, keld::Stress{0.5, 10.0, 85.0}));
}

// ---------------------------------------------------------------------------
// Calibration
// ---------------------------------------------------------------------------

TEST(AgeingCalibration, CommittedFilePasses) {
    const auto result = keld::check_calibration(committed());
    EXPECT_EQ(result.label, "0.16");
    EXPECT_NEAR(result.selected_v, 0.0399813992086193, 1e-12);
    EXPECT_GT(result.quarter_v, result.sixth_v);
}

TEST(AgeingCalibration, JustUnderTwentyMillivoltsFails) {
    auto params = committed();
    scale_kv_to(params, "0.16", 0.01999);
    const std::string message = calibration_error(params);
    EXPECT_TRUE(contains(message, committed_file)) << message;
    EXPECT_TRUE(contains(message, "Kv.\"0.16\"")) << message;
    EXPECT_TRUE(contains(message, "19.990 mV")) << message;
}

TEST(AgeingCalibration, JustOverTwentyMillivoltsPasses) {
    auto params = committed();
    scale_kv_to(params, "0.16", 0.02001);
    EXPECT_NO_THROW(keld::check_calibration(params));
}

TEST(AgeingCalibration, JustOverSixtyMillivoltsFails) {
    auto params = committed();
    scale_kv_to(params, "0.16", 0.06001);
    const std::string message = calibration_error(params);
    EXPECT_TRUE(contains(message, "60.010 mV")) << message;
}

TEST(AgeingCalibration, JustUnderSixtyMillivoltsPasses) {
    auto params = committed();
    scale_kv_to(params, "0.16", 0.05999);
    EXPECT_NO_THROW(keld::check_calibration(params));
}

TEST(AgeingCalibration, QuarterNotAboveSixthFails) {
    auto params       = committed();
    const double sixth = keld::delta_vth(params, params.exponent("1/6"), calibration_point);
    scale_kv_to(params, "1/4", sixth * 0.999);
    const std::string message = calibration_error(params);
    EXPECT_TRUE(contains(message, "Kv.\"1/4\"")) << message;
    EXPECT_TRUE(contains(message, "not above")) << message;
}

TEST(AgeingCalibration, QuarterJustAboveSixthPasses) {
    auto params       = committed();
    const double sixth = keld::delta_vth(params, params.exponent("1/6"), calibration_point);
    scale_kv_to(params, "1/4", sixth * 1.001);
    EXPECT_NO_THROW(keld::check_calibration(params));
}

TEST(AgeingCalibration, SelectedExponentIsTheOneJudged) {
    auto params = committed();
    scale_kv_to(params, "1/6", 0.01999);
    EXPECT_NO_THROW(keld::check_calibration(params));
    keld::select_exponent(params, "1/6");
    EXPECT_TRUE(contains(calibration_error(params), "Kv.\"1/6\""));
}

// ---------------------------------------------------------------------------
// Parameter reader
// ---------------------------------------------------------------------------

TEST(AgeingReader, CommittedFile) {
    const auto params = committed();
    EXPECT_EQ(params.path, committed_file);
    EXPECT_EQ(params.sha256, keld::sha256_file(committed_file));
    EXPECT_EQ(params.selected, "0.16");
    EXPECT_DOUBLE_EQ(params.tclk_s, 1e-9);
    EXPECT_DOUBLE_EQ(params.tox_nm, 4.23);
    EXPECT_DOUBLE_EQ(params.ea_c_ev, 0.49);
    EXPECT_DOUBLE_EQ(params.t_ref_c, 125.0);
    ASSERT_EQ(params.exponents.size(), 3u);
    EXPECT_DOUBLE_EQ(params.exponent("1/4").n, 0.25);
    EXPECT_DOUBLE_EQ(params.exponent("1/4").kv, 0.104);
}

TEST(AgeingReader, HeaderCarriesNameHashAndNotice) {
    const auto params = committed();
    std::ostringstream out;
    keld::write_params_header(out, params);
    EXPECT_TRUE(contains(out.str(), committed_file));
    EXPECT_TRUE(contains(out.str(), params.sha256));
    EXPECT_TRUE(contains(out.str(), "Kv, ξ1, ξ2, C and te are assumed, not taken from the paper"));
}

TEST(AgeingReader, MissingFileFails) {
    EXPECT_TRUE(contains(reader_error(cases + "absent.toml"), "absent.toml"));
}

TEST(AgeingReader, GarbledFileFails) {
    const std::string message = reader_error(cases + "garbled.toml");
    EXPECT_TRUE(contains(message, "garbled.toml:")) << message;
    EXPECT_TRUE(contains(message, "garbled TOML")) << message;
}

TEST(AgeingReader, MissingEntryFails) {
    EXPECT_TRUE(contains(reader_error(cases + "missing_entry.toml"), "missing_entry.toml: entry 'xi2': missing"));
}

TEST(AgeingReader, UnknownEntryFails) {
    EXPECT_TRUE(contains(reader_error(cases + "unknown_entry.toml"), "unknown_entry.toml:10: entry 'gamma'"));
    EXPECT_TRUE(contains(reader_error(cases + "unknown_field.toml"), "unknown_field.toml:7: entry 'xi1.source'"));
    EXPECT_TRUE(contains(reader_error(cases + "unknown_exponent.toml"),
                         "unknown_exponent.toml:19: entry 'Kv.\"1/3\"'"));
}

TEST(AgeingReader, WrongUnitFails) {
    EXPECT_TRUE(contains(reader_error(cases + "wrong_unit.toml"),
                         "wrong_unit.toml:6: entry 'tox': unit 'um', expected 'nm'"));
    EXPECT_TRUE(contains(reader_error(cases + "wrong_kv_unit.toml"),
                         "wrong_kv_unit.toml:17: entry 'Kv.\"1/4\"': unit 'V^3.125*s^-0.5', expected 'V^2*s^-0.5'"));
}

TEST(AgeingReader, NonPositiveValueFails) {
    EXPECT_TRUE(contains(reader_error(cases + "zero_value.toml"), "zero_value.toml:9: entry 'te': value 0 is not positive"));
}

TEST(AgeingReader, UnknownExponentFails) {
    EXPECT_TRUE(contains(reader_error(cases + "bad_default.toml"), "bad_default.toml:4: entry 'n_default'"));
    auto params = committed();
    EXPECT_THROW(keld::select_exponent(params, "0.2"), keld::InputError);
    EXPECT_EQ(params.selected, "0.16");
}

// ---------------------------------------------------------------------------
// keld check model
// ---------------------------------------------------------------------------

TEST(AgeingCheckModel, CommittedFilePasses) {
    std::ostringstream out;
    EXPECT_EQ(keld::run_check_model(committed_file, out), 0) << out.str();
    const std::string text = out.str();
    EXPECT_TRUE(contains(text, keld::sha256_file(committed_file)));
    EXPECT_TRUE(contains(text, keld::assumed_notice));
    EXPECT_TRUE(contains(text, "13 items, 0 failed")) << text;
    EXPECT_FALSE(contains(text, "FAIL")) << text;
}

TEST(AgeingCheckModel, MissingFileFails) {
    std::ostringstream out;
    EXPECT_NE(keld::run_check_model(cases + "absent.toml", out), 0);
    EXPECT_TRUE(contains(out.str(), "absent.toml")) << out.str();
}

TEST(AgeingCheckModel, GarbledFileFails) {
    std::ostringstream out;
    EXPECT_NE(keld::run_check_model(cases + "garbled.toml", out), 0);
}

TEST(AgeingCheckModel, BentSlopeFails) {
    std::ostringstream out;
    EXPECT_NE(keld::run_check_model(cases + "slope_miss.toml", out), 0);
    std::istringstream lines(out.str());
    int slope_failures = 0;
    for (std::string line; std::getline(lines, line);)
        if (contains(line, "slope") && contains(line, "FAIL")) ++slope_failures;
    EXPECT_EQ(slope_failures, 3) << out.str();
}

// ---------------------------------------------------------------------------
// Scenario stress temperature
// ---------------------------------------------------------------------------

// With the committed set the 5-to-10-year slope crosses 0.99 n near 100.6 C
// (0.98988 n at 100 C, 0.99018 n at 101.5 C), so colder stress is refused.
TEST(AgeingScenarioSlope, ColdStressIsRefused) {
    keld::NbtiParams params = keld::read_nbti_params(committed_file);
    EXPECT_NO_THROW(keld::check_scenario_slope(params, "10y_dp50", 125.0));
    EXPECT_NO_THROW(keld::check_scenario_slope(params, "just_inside", 101.5));
    EXPECT_THROW(keld::check_scenario_slope(params, "just_outside", 100.0), keld::InputError);
    EXPECT_THROW(keld::check_scenario_slope(params, "cold_life", 25.0), keld::InputError);
}
