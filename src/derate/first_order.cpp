// ---------------------------------------------------------------------------
// first_order.cpp  Alpha-power fit and first-order delay shift
// ---------------------------------------------------------------------------
#include "derate/first_order.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>

#include <Eigen/Dense>

#include "base/text.h"
#include "sim/deck_builder.h"
#include "sim/measure.h"

namespace keld {

namespace {

std::string size_text(const PmosSize& size) {
    return "w " + formatted("%.6g", size.w_um) + " um, l " + formatted("%.6g", size.l_um) + " um";
}

// ---------------------------------------------------------------------------
// Log-log least squares
// ---------------------------------------------------------------------------

struct LineFit {
    double slope     = 0.0;
    double intercept = 0.0;
    double rms       = 0.0;
};

// ln ID against ln(VGS - vth0); every point lies above vth0
LineFit fit_at(const std::vector<double>& vgs_v, const std::vector<double>& id_a, double vth0) {
    const Eigen::Index count = static_cast<Eigen::Index>(vgs_v.size());
    Eigen::MatrixXd design(count, 2);
    Eigen::VectorXd target(count);
    for (Eigen::Index i = 0; i < count; ++i) {
        design(i, 0) = 1.0;
        design(i, 1) = std::log(vgs_v[i] - vth0);
        target(i)    = std::log(id_a[i]);
    }
    const Eigen::Vector2d solution = design.colPivHouseholderQr().solve(target);
    const Eigen::VectorXd residual = target - design * solution;

    LineFit line;
    line.intercept = solution(0);
    line.slope     = solution(1);
    line.rms       = std::sqrt(residual.squaredNorm() / static_cast<double>(count));
    return line;
}

// ---------------------------------------------------------------------------
// Size parameters
// ---------------------------------------------------------------------------

// A SPICE number with at most one scale suffix
bool spice_value(const std::string& text, double& value) {
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"",    1.0},   {"t", 1e12}, {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},
        {"m",   1e-3},  {"u", 1e-6}, {"n", 1e-9},  {"p",   1e-12}, {"f", 1e-15},
    };
    if (text.empty()) return false;
    char* end = nullptr;
    const double number = std::strtod(text.c_str(), &end);
    if (end == text.c_str()) return false;
    const std::string rest = lower(std::string(end));
    for (const auto& [suffix, scale] : suffixes)
        if (rest == suffix) {
            value = number * scale;
            return std::isfinite(value);
        }
    return false;
}

// The shortest %g form of a number held to nine significant digits, so
// that 0.15 um written in units of 1e-6 prints as 150000, not 149999.99...
std::string kit_number(double value) {
    const double held = std::strtod(formatted("%.9g", value).c_str(), nullptr);
    for (int digits = 6; digits < 9; ++digits) {
        char text[40];
        std::snprintf(text, sizeof text, "%.*g", digits, held);
        if (std::strtod(text, nullptr) == held) return text;
    }
    return formatted("%.9g", held);
}

// ---------------------------------------------------------------------------
// Sweep lines
// ---------------------------------------------------------------------------

std::string point_label(const PfetSweep& sweep, std::size_t device, std::size_t point) {
    const double step = sweep.vdd / static_cast<double>(sweep.steps());
    return "device " + std::to_string(device + 1) + " (" + size_text(sweep.sizes[device]) + "), |VGS| " +
           formatted("%.6g", static_cast<double>(point) * step) + " V";
}

[[noreturn]] void line_fault(const PfetSweep& sweep, std::size_t device, std::size_t point,
                             const std::string& problem) {
    throw RunError("deck " + sweep.name + ": line " + std::to_string(device * (sweep.steps() + 1) + point + 1) +
                   " (" + point_label(sweep, device, point) + "): " + problem);
}

void check_close(const PfetSweep& sweep, std::size_t device, std::size_t point, const MeasureLine& line,
                 const std::string& key, double planned, double tolerance) {
    const double value = line.number(key);
    if (std::fabs(value - planned) > tolerance)
        line_fault(sweep, device, point,
                   key + " reads " + formatted("%.10g", value) + ", planned " + formatted("%.10g", planned));
}

// Every line held to its device and point; returns the curves
std::vector<SweepCurve> checked_curves(const PfetSweep& sweep, const std::vector<std::string>& lines) {
    const std::vector<MeasureLine> parsed = parse_measure_lines(lines, sweep.name);
    const std::size_t points  = sweep.steps() + 1;
    const std::size_t planned = sweep.sizes.size() * points;
    if (parsed.size() != planned)
        throw RunError("deck " + sweep.name + ": " + std::to_string(parsed.size()) + " KELD lines, " +
                       std::to_string(planned) + " planned");

    const double step = sweep.vdd / static_cast<double>(sweep.steps());
    const double volt_tolerance = sweep.vdd * pfet_sweep_readback_tolerance;
    std::vector<SweepCurve> curves;
    for (std::size_t device = 0; device < sweep.sizes.size(); ++device) {
        SweepCurve curve;
        curve.size = sweep.sizes[device];
        for (std::size_t point = 0; point < points; ++point) {
            const MeasureLine& line = parsed[device * points + point];

            // device, point and bias
            if (line.number("device") != static_cast<double>(device + 1))
                line_fault(sweep, device, point, "the line is of device " + line.word("device"));
            if (line.number("point") != static_cast<double>(point))
                line_fault(sweep, device, point, "the line is of point " + line.word("point"));
            const double vgs = static_cast<double>(point) * step;
            check_close(sweep, device, point, line, "vgs_v", vgs, volt_tolerance);
            check_close(sweep, device, point, line, "vds_v", sweep.vdd, volt_tolerance);

            // size as the model library scaled it
            const double width  = curve.size.w_um * 1e-6;
            const double length = curve.size.l_um * 1e-6;
            check_close(sweep, device, point, line, "w_m", width, width * pfet_sweep_readback_tolerance);
            check_close(sweep, device, point, line, "l_m", length, length * pfet_sweep_readback_tolerance);

            const double current = line.number("id_a");
            if (!(current > 0.0))
                line_fault(sweep, device, point, "drain current " + line.word("id_a") + " A is not positive");
            curve.vgs_v.push_back(vgs);
            curve.id_a.push_back(current);
        }
        curves.push_back(std::move(curve));
    }
    return curves;
}

std::string temperature_name(double temperature_c) {
    return spice_number(temperature_c) + "C";
}

}  // namespace

// ---------------------------------------------------------------------------
// Alpha-power fit
// ---------------------------------------------------------------------------

AlphaPowerFit fit_alpha_power(const std::vector<double>& vgs_v, const std::vector<double>& id_a) {
    if (vgs_v.size() != id_a.size())
        throw InputError("alpha-power fit: " + std::to_string(vgs_v.size()) + " gate voltages against " +
                         std::to_string(id_a.size()) + " currents");
    if (vgs_v.empty()) throw InputError("alpha-power fit: no points");

    // every point, inside the window or not
    for (std::size_t i = 0; i < vgs_v.size(); ++i) {
        if (!std::isfinite(vgs_v[i]))
            throw InputError("alpha-power fit: point " + std::to_string(i) + " has a |VGS| that is not finite");
        if (!std::isfinite(id_a[i]) || !(id_a[i] > 0.0))
            throw InputError("alpha-power fit: point " + std::to_string(i) + " at |VGS| " +
                             formatted("%.6g", vgs_v[i]) + " V has a current of " + formatted("%.6g", id_a[i]) +
                             " A, not a finite positive number");
    }

    // window
    const double top = *std::max_element(vgs_v.begin(), vgs_v.end());
    const double low = fit_window_low_fraction * top;
    std::vector<double> window_vgs, window_id;
    for (std::size_t i = 0; i < vgs_v.size(); ++i)
        if (vgs_v[i] >= low - 1e-9) {
            window_vgs.push_back(vgs_v[i]);
            window_id.push_back(id_a[i]);
        }
    const double window_low = *std::min_element(window_vgs.begin(), window_vgs.end());
    if (window_vgs.size() < fit_min_points || !(top > window_low))
        throw InputError("alpha-power fit: " + std::to_string(window_vgs.size()) + " points from |VGS| " +
                         formatted("%.6g", low) + " V to " + formatted("%.6g", top) + " V, fewer than " +
                         std::to_string(fit_min_points) + " or of one voltage");

    // trial Vth0 on the grid
    const double highest_vth = window_low - fit_vth_margin_v;
    if (!(highest_vth > 0.0))
        throw InputError("alpha-power fit: the window starts at |VGS| " + formatted("%.6g", window_low) +
                         " V, leaving no Vth0 from 0 that stays " + formatted("%.6g", fit_vth_margin_v) + " V below it");
    const long grid_last = static_cast<long>(std::floor(highest_vth / fit_vth_grid_v + 1e-9));
    long best = 0;
    double best_rms = 0.0;
    for (long n = 0; n <= grid_last; ++n) {
        const double rms = fit_at(window_vgs, window_id, n * fit_vth_grid_v).rms;
        if (n == 0 || rms < best_rms) {
            best     = n;
            best_rms = rms;
        }
    }
    if (best == 0 || best == grid_last)
        throw InputError("alpha-power fit: the least residual lies at the end of the Vth0 search (" +
                         formatted("%.4g", best * fit_vth_grid_v) + " V of 0 to " + formatted("%.4g", highest_vth) +
                         " V), so no Vth0 is bracketed");

    // golden-section refinement between the grid neighbours
    const double ratio = (std::sqrt(5.0) - 1.0) / 2.0;
    double left  = (best - 1) * fit_vth_grid_v;
    double right = (best + 1) * fit_vth_grid_v;
    double inner_left  = right - ratio * (right - left);
    double inner_right = left + ratio * (right - left);
    double rms_left  = fit_at(window_vgs, window_id, inner_left).rms;
    double rms_right = fit_at(window_vgs, window_id, inner_right).rms;
    for (int step = 0; step < fit_refine_steps; ++step) {
        if (rms_left < rms_right) {
            right       = inner_right;
            inner_right = inner_left;
            rms_right   = rms_left;
            inner_left  = right - ratio * (right - left);
            rms_left    = fit_at(window_vgs, window_id, inner_left).rms;
        } else {
            left        = inner_left;
            inner_left  = inner_right;
            rms_left    = rms_right;
            inner_right = left + ratio * (right - left);
            rms_right   = fit_at(window_vgs, window_id, inner_right).rms;
        }
    }
    const double vth0 = (left + right) / 2.0;
    const LineFit line = fit_at(window_vgs, window_id, vth0);

    AlphaPowerFit fit;
    fit.alpha      = line.slope;
    fit.vth0_v     = vth0;
    fit.k_a        = std::exp(line.intercept);
    fit.rms_log    = line.rms;
    fit.points     = window_vgs.size();
    fit.vgs_low_v  = window_low;
    fit.vgs_high_v = top;
    if (!std::isfinite(fit.alpha) || fit.alpha < fit_alpha_lowest || fit.alpha > fit_alpha_highest)
        throw InputError("alpha-power fit: alpha " + formatted("%.4g", fit.alpha) + " (Vth0 " +
                         formatted("%.4g", vth0) + " V) is outside " + formatted("%g", fit_alpha_lowest) + " to " +
                         formatted("%g", fit_alpha_highest));
    return fit;
}

// ---------------------------------------------------------------------------
// First-order shift
// ---------------------------------------------------------------------------

double first_order_shift_ns(const AlphaPowerFit& fit, double dvth_v, double vgs_v, double tpd0_ns) {
    const std::pair<const char*, double> values[] = {
        {"alpha", fit.alpha}, {"Vth0", fit.vth0_v}, {"delta Vth", dvth_v}, {"VGS", vgs_v}, {"tpd0", tpd0_ns},
    };
    for (const auto& [name, value] : values)
        if (!std::isfinite(value)) throw InputError(std::string("first-order shift: ") + name + " is not finite");
    if (!(vgs_v > fit.vth0_v))
        throw InputError("first-order shift: VGS " + formatted("%.6g", vgs_v) + " V is not above Vth0 " +
                         formatted("%.6g", fit.vth0_v) + " V");
    return fit.alpha * dvth_v / (vgs_v - fit.vth0_v) * tpd0_ns;
}

// ---------------------------------------------------------------------------
// Device sizes
// ---------------------------------------------------------------------------

bool operator==(const PmosSize& left, const PmosSize& right) {
    return left.w_um == right.w_um && left.l_um == right.l_um;
}

std::string pmos_size_params(const PmosSize& size) {
    if (!std::isfinite(size.w_um) || !std::isfinite(size.l_um) || !(size.w_um > 0) || !(size.l_um > 0))
        throw InputError("PMOS size " + size_text(size) + " is not finite and positive");
    return "w=" + kit_number(size.w_um * 1e6) + "u l=" + kit_number(size.l_um * 1e6) + "u";
}

std::vector<PmosSize> pmos_sizes(const Subckt& cell) {
    std::vector<PmosSize> sizes;
    for (const auto& device : cell.devices) {
        if (!device.is_pfet()) continue;
        const std::string where = cell.name + " " + device.name;
        if (device.model != pfet_sweep_model)
            throw InputError(where + ": model " + device.model + ", the sweep holds " + pfet_sweep_model + " only");

        // w= and l= once each, and nothing else
        double width = 0.0, length = 0.0;
        bool has_width = false, has_length = false;
        std::istringstream words(device.params);
        for (std::string word; words >> word;) {
            const std::size_t equals = word.find('=');
            const std::string key    = lower(word.substr(0, equals));
            const std::string value  = equals == std::string::npos ? "" : word.substr(equals + 1);
            double number = 0.0;
            if (key != "w" && key != "l")
                throw InputError(where + ": parameter '" + word +
                                 "' is not w= or l=, and the sweep device has no other");
            bool& seen = key == "w" ? has_width : has_length;
            if (seen) throw InputError(where + ": " + key + "= is given twice");
            if (!spice_value(value, number) || !(number > 0))
                throw InputError(where + ": " + key + "= holds '" + value + "', not a positive number");
            seen = true;
            (key == "w" ? width : length) = number;
        }
        if (!has_width || !has_length) throw InputError(where + ": w= or l= is missing");

        // a number in metres before the library's 1 um scale is one in um after it
        const PmosSize size{width, length};
        if (std::find(sizes.begin(), sizes.end(), size) == sizes.end()) sizes.push_back(size);
    }
    if (sizes.empty()) throw InputError(cell.name + ": no PMOS");
    return sizes;
}

// ---------------------------------------------------------------------------
// Sweep decks
// ---------------------------------------------------------------------------

std::size_t PfetSweep::steps() const {
    return static_cast<std::size_t>(std::ceil(vdd / pfet_sweep_max_step_v - 1e-9));
}

DeckJob pfet_sweep_job(const PfetSweep& sweep, const std::string& template_text, const std::string& model_lib,
                       const std::vector<std::string>& cache_inputs) {
    if (sweep.sizes.empty()) throw InputError("deck " + sweep.name + ": no sizes");
    if (!std::isfinite(sweep.vdd) || !(sweep.vdd > 0))
        throw InputError("deck " + sweep.name + ": VDD " + formatted("%g", sweep.vdd) + " is not positive");
    if (!std::isfinite(sweep.temperature_c))
        throw InputError("deck " + sweep.name + ": the temperature is not finite");

    // devices, each on its own drain source, and their read-back lines
    std::string devices, reads, numbers;
    for (std::size_t d = 0; d < sweep.sizes.size(); ++d) {
        const std::string number = std::to_string(d + 1);
        const std::string slot   = std::to_string(d);
        const std::string instance = "@m.xdev" + number + ".m" + pfet_sweep_model;
        devices += "XDEV" + number + " drain" + number + " gate sup sup " + pfet_sweep_model + " " +
                   pmos_size_params(sweep.sizes[d]) + "\n";
        devices += "VDRAIN" + number + " drain" + number + " 0 0\n";
        reads += "let w_read[" + slot + "] = " + instance + "[w]\n";
        reads += "let l_read[" + slot + "] = " + instance + "[l]\n";
        numbers += (numbers.empty() ? "" : " ") + number;
    }
    devices.pop_back();
    reads.pop_back();

    const std::size_t steps = sweep.steps();
    const std::map<std::string, std::string> values = {
        {"DECK",           sweep.name},
        {"MODEL_LIB",      model_lib},
        {"TEMP",           spice_number(sweep.temperature_c)},
        {"VDD",            spice_number(sweep.vdd)},
        {"STEP",           spice_number(sweep.vdd / static_cast<double>(steps))},
        {"N_POINTS",       std::to_string(steps + 1)},
        {"N_DEVICES",      std::to_string(sweep.sizes.size())},
        {"DEVICES",        devices},
        {"SIZE_READS",     reads},
        {"DEVICE_NUMBERS", numbers},
    };

    DeckJob job;
    job.name           = sweep.name;
    job.text           = fill_template(template_text, values, pfet_sweep_template);
    job.included_files = cache_inputs;
    job.planned_lines  = sweep.sizes.size() * (steps + 1);
    for (std::size_t d = 0; d < sweep.sizes.size(); ++d)
        for (std::size_t k = 0; k <= steps; ++k) job.point_labels.push_back(point_label(sweep, d, k));
    job.lines_per_point = 1;
    job.check_values = [sweep](const std::vector<std::string>& lines) { checked_curves(sweep, lines); };
    return job;
}

std::vector<SweepCurve> read_pfet_sweep(const PfetSweep& sweep, const std::vector<std::string>& lines) {
    return checked_curves(sweep, lines);
}

// ---------------------------------------------------------------------------
// Fits over sizes and temperatures
// ---------------------------------------------------------------------------

std::vector<SizeFit> fit_pmos_sizes(const std::vector<PmosSize>& sizes, const std::vector<double>& temperatures_c,
                                    double vdd, const std::string& template_text, const RunnerOptions& runner,
                                    const std::vector<std::string>& cache_inputs) {
    if (sizes.empty() || temperatures_c.empty()) throw InputError("PMOS fits: no sizes or no temperatures");
    for (std::size_t i = 0; i < sizes.size(); ++i)
        if (std::find(sizes.begin(), sizes.begin() + i, sizes[i]) != sizes.begin() + i)
            throw InputError("PMOS fits: size " + size_text(sizes[i]) + " is listed twice");
    for (std::size_t i = 0; i < temperatures_c.size(); ++i)
        if (std::find(temperatures_c.begin(), temperatures_c.begin() + i, temperatures_c[i]) !=
            temperatures_c.begin() + i)
            throw InputError("PMOS fits: temperature " + formatted("%g", temperatures_c[i]) + " C is listed twice");

    // one deck a temperature
    std::vector<PfetSweep> sweeps;
    std::vector<DeckJob> jobs;
    for (double temperature : temperatures_c) {
        PfetSweep sweep;
        sweep.name          = "first_order/pfet_01v8_hvt_" + temperature_name(temperature);
        sweep.temperature_c = temperature;
        sweep.vdd           = vdd;
        sweep.sizes         = sizes;
        jobs.push_back(pfet_sweep_job(sweep, template_text, runner.model_lib, cache_inputs));
        sweeps.push_back(std::move(sweep));
    }
    const std::vector<DeckResult> results = run_decks(jobs, runner);

    std::vector<SizeFit> fits;
    for (std::size_t t = 0; t < sweeps.size(); ++t)
        for (const SweepCurve& curve : read_pfet_sweep(sweeps[t], results.at(t).lines)) {
            SizeFit entry;
            entry.size          = curve.size;
            entry.temperature_c = sweeps[t].temperature_c;
            try {
                entry.fit = fit_alpha_power(curve.vgs_v, curve.id_a);
            } catch (const InputError& error) {
                throw InputError("deck " + sweeps[t].name + ", " + size_text(curve.size) + " at " +
                                 formatted("%g", sweeps[t].temperature_c) + " C: " + error.what());
            }
            fits.push_back(entry);
        }
    return fits;
}

}  // namespace keld
