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
#include "base/files.h"
#include "base/markdown.h"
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
    ItemLog(std::ostream& out, std::vector<ModelCheckItem>& items) : out_(out), items_(items) {}

    void run(const std::string& exponent, const std::string& figure, const std::string& limit, bool calibration,
             const std::function<Outcome()>& measure) {
        Outcome outcome;
        try {
            outcome = measure();
        } catch (const std::exception& error) {
            outcome = {std::string("error: ") + error.what(), false};
        }
        items_.push_back({exponent, figure, outcome.figure, limit, outcome.pass, calibration});
        out_ << padded("n = " + exponent, 10) << padded(figure, 44) << padded(outcome.figure, 24)
             << padded("limit " + limit, 24) << (outcome.pass ? "pass" : "FAIL") << "\n";
    }

private:
    std::ostream& out_;
    std::vector<ModelCheckItem>& items_;
};

}  // namespace

// ---------------------------------------------------------------------------
// keld check model
// ---------------------------------------------------------------------------

int ModelCheck::failures() const {
    int count = 0;
    for (const ModelCheckItem& item : items)
        if (!item.pass) ++count;
    return count;
}

ModelCheck check_model(const std::string& params_path, std::ostream& out) {
    const NbtiParams params = read_nbti_params(params_path);
    write_params_header(out, params);

    ModelCheck check;
    check.params_path   = params.path;
    check.params_sha256 = params.sha256;

    const double hot = calibration_temperature_c;
    const Stress early_point{calibration_alpha, slope_early_years, hot};
    const Stress late_point{calibration_alpha, slope_late_years, hot};
    const Stress calibration_point{calibration_alpha, calibration_years, hot};
    const std::string slope_span = general(slope_early_years) + " to " + general(slope_late_years) + " y";
    const std::string stressed   = general(calibration_years) + " y, " + general(hot) + " C";
    const std::string calibrated = "α = " + general(calibration_alpha) + ", " + stressed;
    ItemLog log(out, check.items);

    for (const auto& exponent : params.exponents) {
        const std::string& label = exponent.label;

        // Long-time slope
        log.run(label, "slope of log ΔVth on log t, " + slope_span,
                general(exponent.n) + " ± " + percent_text(slope_tolerance), false, [&]() {
                    const double early = delta_vth(params, exponent, early_point);
                    const double late  = delta_vth(params, exponent, late_point);
                    const double slope = loglog_slope(early_point.years, early, late_point.years, late);
                    return Outcome{fixed(slope, 6) + " (" + fixed(slope / exponent.n, 4) + " n)",
                                   slope_within(slope, exponent.n, slope_tolerance)};
                });

        // No stress
        log.run(label, "ΔVth at α = 0, " + stressed, "exactly 0", false, [&]() {
            const double shift = delta_vth(params, exponent, Stress{0.0, calibration_years, hot});
            return Outcome{general(shift) + " V", shift == 0.0};
        });

        // Rise with α
        log.run(label, "ΔVth over α = 0.1 to 1.0, " + stressed, "strictly rising", false, [&]() {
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
        log.run(label, "ΔVth at " + calibrated, range, true, [&]() {
            const double shift = delta_vth(params, exponent, calibration_point);
            return Outcome{fixed(shift * 1e3, 3) + " mV",
                           within_range(shift, calibration_low_v, calibration_high_v)};
        });
    }

    // Atomic over molecular hydrogen
    log.run("1/4", "ΔVth over n = 1/6 at " + calibrated, "above 1/6", true, [&]() {
        const double quarter = delta_vth(params, params.exponent("1/4"), calibration_point);
        const double sixth   = delta_vth(params, params.exponent("1/6"), calibration_point);
        return Outcome{fixed(quarter * 1e3, 3) + " over " + fixed(sixth * 1e3, 3) + " mV",
                       quarter > sixth};
    });
    return check;
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

std::string model_report_text(const ModelCheck& check, const std::string& generator) {
    MarkdownTable shape({"Exponent", "Figure", "Value", "Limit", "Verdict"});
    MarkdownTable calibration({"Exponent", "Figure", "Value", "Limit", "Verdict"});
    for (const ModelCheckItem& item : check.items)
        (item.calibration ? calibration : shape)
            .add_row({"n = " + item.exponent, item.figure, item.value, item.limit, item.pass ? "pass" : "fail"});
    if (shape.rows() == 0 || calibration.rows() == 0)
        throw InputError("model report of " + check.params_path + ": no " +
                         (shape.rows() == 0 ? "shape" : "calibration") + " item to report");

    const int items    = static_cast<int>(check.items.size());
    const int failures = check.failures();
    const std::string count =
        failures == 0 ? "Every one of the " + std::to_string(items) + " items passes."
                      : std::to_string(failures) + " of the " + std::to_string(items) + " items fail.";
    std::ostringstream text;
    text << "# NBTI model check\n\n";

    // Shape
    text << "## 1. Results\n\n"
         << "The table below gives the shape of ΔVth for each exponent: the log-log slope between "
         << general(slope_early_years) << " and " << general(slope_late_years) << " years against n, the shift "
         << "without stress, and the rise with α. " << count << "\n\n"
         << shape.text() << "\n";

    // Parameters
    MarkdownTable file({"File", "SHA-256"});
    file.add_row({check.params_path, check.params_sha256});
    text << "## 2. Parameters\n\n"
         << "The parameters were read from the file below, whose SHA-256 is that of its bytes.\n\n"
         << file.text() << "\n"
         << assumed_notice << ".\n\n";

    // Calibration
    text << "## 3. Calibration range\n\n"
         << "Kv of each exponent is set for a ΔVth between " << general(calibration_low_v * 1e3) << " and "
         << general(calibration_high_v * 1e3) << " mV at " << general(calibration_years) << " years, α = "
         << general(calibration_alpha) << " and " << general(calibration_temperature_c)
         << " C, with n = 1/4 above n = 1/6. The table below gives the shift of each exponent there.\n\n"
         << calibration.text() << "\n";

    text << "This report was written by `" << generator << "`, which writes the whole report.\n";
    return text.str();
}

int run_check_model(const std::string& params_path, std::ostream& out, const std::string& report_path,
                    const std::string& generator) {
    ModelCheck check;
    try {
        check = check_model(params_path, out);
    } catch (const std::exception& error) {
        out << "model check: parameters unreadable: " << error.what() << "\n";
        if (!report_path.empty()) out << "model check: no report written to " << report_path << "\n";
        return 1;
    }
    out << "model check: " << check.items.size() << " items, " << check.failures() << " failed\n";

    if (!report_path.empty()) {
        replace_file(report_path, model_report_text(check, generator));
        out << "model check: report written to " << report_path << "\n";
    }
    return check.failures() == 0 ? 0 : 1;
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
