// ---------------------------------------------------------------------------
// check_model.cpp  Own check of the NBTI model's shape
// ---------------------------------------------------------------------------
#include "ageing/check_model.h"

#include <algorithm>
#include <cmath>
#include <exception>
#include <functional>
#include <iomanip>
#include <limits>
#include <sstream>

#include "ageing/nbti.h"
#include "base/errors.h"
#include "base/text.h"

namespace keld {

// ---------------------------------------------------------------------------
// Judgements
// ---------------------------------------------------------------------------

double loglog_slope(double time_1, double value_1, double time_2, double value_2) {
    if (!(time_1 > 0.0 && time_2 > 0.0 && value_1 > 0.0 && value_2 > 0.0) || time_1 == time_2)
        return std::numeric_limits<double>::quiet_NaN();
    return std::log(value_2 / value_1) / std::log(time_2 / time_1);
}

bool slope_within(double slope, double n, double tolerance) {
    return std::fabs(slope - n) <= tolerance * n;
}

bool strictly_rising(const std::vector<double>& values) {
    if (values.size() < 2) return false;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1])) return false;
    return true;
}

bool within_range(double value, double low, double high) {
    return value >= low && value <= high;
}

namespace {

// ---------------------------------------------------------------------------
// Report lines
// ---------------------------------------------------------------------------

struct Outcome {
    std::string figure;
    bool pass = false;
};

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string general(double value) {
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

// Pads to a column width counted in characters, not UTF-8 bytes.
std::string padded(const std::string& text, std::size_t width) {
    std::size_t characters = 0;
    for (unsigned char byte : text)
        if ((byte & 0xC0) != 0x80) ++characters;
    return characters >= width ? text + "  " : text + std::string(width - characters, ' ');
}

class ItemLog {
public:
    explicit ItemLog(std::ostream& out) : out_(out) {}

    void run(const std::string& subject, const std::string& item, const std::string& limit,
             const std::function<Outcome()>& measure) {
        Outcome outcome;
        try {
            outcome = measure();
        } catch (const std::exception& error) {
            outcome = {std::string("error: ") + error.what(), false};
        }
        ++items_;
        if (!outcome.pass) ++failures_;
        out_ << padded(subject, 10) << padded(item, 44) << padded(outcome.figure, 24)
             << padded("limit " + limit, 24) << (outcome.pass ? "pass" : "FAIL") << "\n";
    }

    int items() const { return items_; }
    int failures() const { return failures_; }

private:
    std::ostream& out_;
    int items_    = 0;
    int failures_ = 0;
};

}  // namespace

// ---------------------------------------------------------------------------
// keld check model
// ---------------------------------------------------------------------------

int run_check_model(const std::string& params_path, std::ostream& out) {
    NbtiParams params;
    try {
        params = read_nbti_params(params_path);
    } catch (const std::exception& error) {
        out << "model check: parameters unreadable: " << error.what() << "\n";
        return 1;
    }
    write_params_header(out, params);

    const double hot = calibration_temperature_c;
    const Stress early_point{calibration_alpha, slope_early_years, hot};
    const Stress late_point{calibration_alpha, slope_late_years, hot};
    const Stress calibration_point{calibration_alpha, calibration_years, hot};
    const std::string slope_span = general(slope_early_years) + " to " + general(slope_late_years) + " y";
    const std::string stressed   = general(calibration_years) + " y, " + general(hot) + " C";
    const std::string calibrated = "α = " + general(calibration_alpha) + ", " + stressed;
    ItemLog log(out);

    for (const auto& exponent : params.exponents) {
        const std::string subject = "n = " + exponent.label;

        // Long-time slope
        log.run(subject, "slope of log ΔVth on log t, " + slope_span,
                general(exponent.n) + " ± " + percent_text(slope_tolerance), [&]() {
                    const double early = delta_vth(params, exponent, early_point);
                    const double late  = delta_vth(params, exponent, late_point);
                    const double slope = loglog_slope(early_point.years, early, late_point.years, late);
                    return Outcome{fixed(slope, 6) + " (" + fixed(slope / exponent.n, 4) + " n)",
                                   slope_within(slope, exponent.n, slope_tolerance)};
                });

        // No stress
        log.run(subject, "ΔVth at α = 0, " + stressed, "exactly 0", [&]() {
            const double shift = delta_vth(params, exponent, Stress{0.0, calibration_years, hot});
            return Outcome{general(shift) + " V", shift == 0.0};
        });

        // Rise with α
        log.run(subject, "ΔVth over α = 0.1 to 1.0, " + stressed, "strictly rising", [&]() {
            std::vector<double> shifts;
            for (int step = 1; step <= 10; ++step)
                shifts.push_back(delta_vth(params, exponent, Stress{step / 10.0, calibration_years, hot}));
            double least = std::numeric_limits<double>::infinity();
            for (std::size_t i = 1; i < shifts.size(); ++i)
                least = std::min(least, shifts[i] - shifts[i - 1]);
            return Outcome{"least rise " + fixed(least * 1e3, 3) + " mV", strictly_rising(shifts)};
        });

        // Calibration range
        const std::string range =
            general(calibration_low_v * 1e3) + " to " + general(calibration_high_v * 1e3) + " mV";
        log.run(subject, "ΔVth at " + calibrated, range, [&]() {
            const double shift = delta_vth(params, exponent, calibration_point);
            return Outcome{fixed(shift * 1e3, 3) + " mV",
                           within_range(shift, calibration_low_v, calibration_high_v)};
        });
    }

    // Atomic over molecular hydrogen
    log.run("n = 1/4", "ΔVth over n = 1/6 at " + calibrated, "above 1/6", [&]() {
        const double quarter = delta_vth(params, params.exponent("1/4"), calibration_point);
        const double sixth   = delta_vth(params, params.exponent("1/6"), calibration_point);
        return Outcome{fixed(quarter * 1e3, 3) + " over " + fixed(sixth * 1e3, 3) + " mV",
                       quarter > sixth};
    });

    out << "model check: " << log.items() << " items, " << log.failures() << " failed\n";
    return log.failures() == 0 ? 0 : 1;
}

// ---------------------------------------------------------------------------
// Scenario stress temperature
// ---------------------------------------------------------------------------

double scenario_slope(const NbtiParams& params, double stress_temperature_c) {
    double early = delta_vth(params, Stress{calibration_alpha, slope_early_years, stress_temperature_c});
    double late  = delta_vth(params, Stress{calibration_alpha, slope_late_years, stress_temperature_c});
    return loglog_slope(slope_early_years, early, slope_late_years, late);
}

void check_scenario_slope(const NbtiParams& params, const std::string& scenario, double stress_temperature_c) {
    double n = params.selected_exponent().n;
    double slope = scenario_slope(params, stress_temperature_c);
    if (slope_within(slope, n, slope_tolerance)) return;
    std::ostringstream message;
    message << "scenario " << scenario << " stressed at " << stress_temperature_c
            << " C: log-log slope of ΔVth between " << slope_early_years << " and " << slope_late_years
            << " years is " << slope << ", not within " << percent_text(slope_tolerance) << " of n = " << n;
    throw InputError(message.str());
}

}  // namespace keld
