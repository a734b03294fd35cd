// ---------------------------------------------------------------------------
// nbti.cpp  Reaction-diffusion NBTI threshold shift and its parameters
// ---------------------------------------------------------------------------
#include "ageing/nbti.h"

#include <cmath>
#include <iomanip>
#include <sstream>

#include <toml++/toml.hpp>

#include "ageing/check_model.h"
#include "base/errors.h"
#include "base/files.h"
#include "base/hash.h"
#include "base/toml_input.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// File layout
// ---------------------------------------------------------------------------

struct EntrySpec {
    const char* key;
    const char* unit;
    double NbtiParams::*field;
    double scale;              // file unit to the unit held in NbtiParams
};

const EntrySpec entry_specs[] = {
    {"tclk",  "ns",     &NbtiParams::tclk_s,      1e-9},
    {"tox",   "nm",     &NbtiParams::tox_nm,      1.0},
    {"xi1",   "1",      &NbtiParams::xi1,         1.0},
    {"xi2",   "1",      &NbtiParams::xi2,         1.0},
    {"te",    "nm",     &NbtiParams::te_nm,       1.0},
    {"C",     "nm^2/s", &NbtiParams::c_nm2_per_s, 1.0},
    {"Ea_C",  "eV",     &NbtiParams::ea_c_ev,     1.0},
    {"Ea_Kv", "eV",     &NbtiParams::ea_kv_ev,    1.0},
    {"T_ref", "degC",   &NbtiParams::t_ref_c,     1.0},
};

struct ExponentSpec {
    const char* label;
    double n;
    const char* kv_unit;       // V^(1/2n)·s^(-1/2)
};

const ExponentSpec exponent_specs[] = {
    {"0.16", 0.16,      "V^3.125*s^-0.5"},
    {"1/4",  1.0 / 4.0, "V^2*s^-0.5"},
    {"1/6",  1.0 / 6.0, "V^3*s^-0.5"},
};

const char* const default_key  = "n_default";
const char* const kv_key       = "Kv";

// ---------------------------------------------------------------------------
// Messages
// ---------------------------------------------------------------------------

std::string figure(double value) {
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

std::string millivolts(double volts) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << volts * 1e3 << " mV";
    return text.str();
}

[[noreturn]] void fail(const std::string& where, const std::string& entry, const std::string& what) {
    throw InputError(where + ": entry '" + entry + "': " + what);
}

// ---------------------------------------------------------------------------
// Entry reader
// ---------------------------------------------------------------------------

// One { value = ..., unit = "..." } entry, returned in the file's unit.
double read_entry(const std::string& path, const std::string& entry, const toml::node& node,
                  const std::string& expected_unit) {
    const toml::table* fields = node.as_table();
    if (!fields) fail(toml_place(path, node), entry, "must be { value = ..., unit = \"" + expected_unit + "\" }");

    for (auto&& item : *fields) {
        const std::string key(item.first.str());
        if (key != "value" && key != "unit") fail(toml_place(path, item.first), entry + "." + key, "unknown entry");
    }

    const toml::node* value_node = fields->get("value");
    const toml::node* unit_node  = fields->get("unit");
    if (!value_node) fail(toml_place(path, node), entry + ".value", "missing");
    if (!unit_node) fail(toml_place(path, node), entry + ".unit", "missing");

    const auto value = value_node->value<double>();
    if (!value_node->is_number() || !value)
        fail(toml_place(path, *value_node), entry + ".value", "is not a number");
    const auto unit = unit_node->value<std::string>();
    if (!unit) fail(toml_place(path, *unit_node), entry + ".unit", "is not a string");

    if (*unit != expected_unit)
        fail(toml_place(path, *unit_node), entry, "unit '" + *unit + "', expected '" + expected_unit + "'");
    if (!std::isfinite(*value)) fail(toml_place(path, *value_node), entry, "value " + figure(*value) + " is not finite");
    if (!(*value > 0.0)) fail(toml_place(path, *value_node), entry, "value " + figure(*value) + " is not positive");
    return *value;
}

bool known_top_key(const std::string& key) {
    if (key == default_key || key == kv_key) return true;
    for (const auto& spec : entry_specs)
        if (key == spec.key) return true;
    return false;
}

bool known_label(const std::string& label) {
    for (const auto& spec : exponent_specs)
        if (label == spec.label) return true;
    return false;
}

std::string label_list() {
    std::string list;
    for (const auto& spec : exponent_specs)
        list += (list.empty() ? "\"" : ", \"") + std::string(spec.label) + "\"";
    return list;
}

// ---------------------------------------------------------------------------
// Model terms
// ---------------------------------------------------------------------------

double arrhenius(double activation_ev, double reference_c, double temperature_c) {
    const double reference_k   = reference_c + zero_celsius_k;
    const double temperature_k = temperature_c + zero_celsius_k;
    return std::exp(-activation_ev / boltzmann_ev_per_k * (1.0 / temperature_k - 1.0 / reference_k));
}

std::string stress_text(const Stress& stress) {
    return "α = " + figure(stress.alpha) + ", t = " + figure(stress.years) + " y, T = " +
           figure(stress.temperature_c) + " C";
}

void check_temperature(double temperature_c) {
    if (!std::isfinite(temperature_c) || !(temperature_c + zero_celsius_k > 0.0))
        throw ModelError("ageing model: stress temperature " + figure(temperature_c) +
                         " C is at or below 0 K");
}

// 1 − βt, the ratio of the two bracketed sums of equation (2)
double recovery_ratio(const NbtiParams& params, const Stress& stress) {
    if (!(stress.alpha >= 0.0 && stress.alpha <= 1.0))
        throw ModelError("ageing model: α = " + figure(stress.alpha) + " is outside [0, 1]");
    if (!std::isfinite(stress.years) || !(stress.years > 0.0))
        throw ModelError("ageing model: stress time " + figure(stress.years) + " y is not positive");
    check_temperature(stress.temperature_c);

    const double c          = c_at(params, stress.temperature_c);
    const double time_s     = stress.years * seconds_per_year;
    const double recovered  = 2.0 * params.xi1 * params.te_nm +
                              std::sqrt(params.xi2 * c * (1.0 - stress.alpha) * params.tclk_s);
    const double diffused   = 2.0 * params.tox_nm + std::sqrt(c * time_s);
    const double ratio      = recovered / diffused;

    if (!(ratio > 0.0 && ratio < 1.0))
        throw ModelError("ageing model: βt = " + figure(1.0 - ratio) + " is outside (0, 1) at " +
                         stress_text(stress) + " (2·ξ1·te + √(ξ2·C·(1−α)·Tclk) = " +
                         figure(recovered) + " nm, 2·tox + √(C·t) = " + figure(diffused) + " nm)");
    return ratio;
}

}  // namespace

// ---------------------------------------------------------------------------
// Parameters
// ---------------------------------------------------------------------------

const Exponent& NbtiParams::exponent(const std::string& label) const {
    for (const auto& candidate : exponents)
        if (candidate.label == label) return candidate;
    throw InputError(path + ": exponent '" + label + "' is not one of " + label_list());
}

NbtiParams read_nbti_params(const std::string& path) {
    const std::string bytes = read_file_bytes(path);

    toml::table document = parse_toml(bytes, path);

    NbtiParams params;
    params.path   = path;
    params.sha256 = sha256_hex(bytes);

    // Unknown entries
    for (auto&& item : document) {
        const std::string key(item.first.str());
        if (!known_top_key(key)) fail(toml_place(path, item.first), key, "unknown entry");
    }

    // Scalar entries
    for (const auto& spec : entry_specs) {
        const toml::node* node = document.get(spec.key);
        if (!node) throw InputError(path + ": entry '" + spec.key + "': missing");
        params.*spec.field = read_entry(path, spec.key, *node, spec.unit) * spec.scale;
    }

    // Kv per exponent
    const toml::node* kv_node = document.get(kv_key);
    if (!kv_node) throw InputError(path + ": entry '" + kv_key + "': missing");
    const toml::table* kv_table = kv_node->as_table();
    if (!kv_table) fail(toml_place(path, *kv_node), kv_key, "must be a table keyed by exponent");
    for (auto&& item : *kv_table) {
        const std::string label(item.first.str());
        if (!known_label(label))
            fail(toml_place(path, item.first), std::string(kv_key) + ".\"" + label + "\"",
                 "unknown exponent, expected one of " + label_list());
    }
    for (const auto& spec : exponent_specs) {
        const std::string entry = std::string(kv_key) + ".\"" + spec.label + "\"";
        const toml::node* node = kv_table->get(spec.label);
        if (!node) throw InputError(path + ": entry '" + entry + "': missing");
        params.exponents.push_back({spec.label, spec.n, read_entry(path, entry, *node, spec.kv_unit)});
    }

    // Exponent in use
    const toml::node* default_node = document.get(default_key);
    if (!default_node) throw InputError(path + ": entry '" + default_key + "': missing");
    const auto selected = default_node->value<std::string>();
    if (!selected || !known_label(*selected))
        fail(toml_place(path, *default_node), default_key, "must be one of " + label_list());
    params.selected = *selected;

    return params;
}

void select_exponent(NbtiParams& params, const std::string& label) {
    params.selected = params.exponent(label).label;
}

void write_params_header(std::ostream& out, const NbtiParams& params) {
    out << "parameter file  " << params.path << "\n";
    out << "sha256          " << params.sha256 << "\n";
    out << assumed_notice << "\n";
}

// ---------------------------------------------------------------------------
// Model
// ---------------------------------------------------------------------------

double kv_at(const NbtiParams& params, const Exponent& exponent, double temperature_c) {
    check_temperature(temperature_c);
    return exponent.kv * arrhenius(params.ea_kv_ev, params.t_ref_c, temperature_c);
}

double c_at(const NbtiParams& params, double temperature_c) {
    check_temperature(temperature_c);
    return params.c_nm2_per_s * arrhenius(params.ea_c_ev, params.t_ref_c, temperature_c);
}

double beta_t(const NbtiParams& params, const Stress& stress) {
    return 1.0 - recovery_ratio(params, stress);
}

double delta_vth(const NbtiParams& params, const Exponent& exponent, const Stress& stress) {
    const double ratio = recovery_ratio(params, stress);
    if (stress.alpha == 0.0) return 0.0;

    // βt lies within about 1e-3 of 1, so 1 − βt^(1/2n) is formed from 1 − βt
    // through log1p and expm1 to keep its leading digits.
    const double kv         = kv_at(params, exponent, stress.temperature_c);
    const double inverse_2n = 1.0 / (2.0 * exponent.n);
    const double denominator = -std::expm1(inverse_2n * std::log1p(-ratio));
    const double base       = kv * std::sqrt(params.tclk_s * stress.alpha) / denominator;
    return std::pow(base, 2.0 * exponent.n);
}

double delta_vth(const NbtiParams& params, const Stress& stress) {
    return delta_vth(params, params.selected_exponent(), stress);
}

// ---------------------------------------------------------------------------
// Start-up calibration
// ---------------------------------------------------------------------------

Calibration check_calibration(const NbtiParams& params) {
    const Stress point{calibration_alpha, calibration_years, calibration_temperature_c};
    const std::string at = "at 10 y, α = 0.5, 125 C";

    Calibration result;
    result.label = params.selected;
    try {
        result.selected_v = delta_vth(params, params.selected_exponent(), point);
        result.quarter_v  = delta_vth(params, params.exponent("1/4"), point);
        result.sixth_v    = delta_vth(params, params.exponent("1/6"), point);
    } catch (const ModelError& error) {
        throw InputError(params.path + ": calibration " + at + ": " + error.what());
    }

    if (!within_range(result.selected_v, calibration_low_v, calibration_high_v))
        throw InputError(params.path + ": entry 'Kv.\"" + result.label + "\"': ΔVth " + at + " is " +
                         millivolts(result.selected_v) + ", limit " + figure(calibration_low_v * 1e3) +
                         " to " + figure(calibration_high_v * 1e3) + " mV");
    if (!(result.quarter_v > result.sixth_v))
        throw InputError(params.path + ": entries 'Kv.\"1/4\"' and 'Kv.\"1/6\"': ΔVth " + at +
                         " is " + millivolts(result.quarter_v) + " for n = 1/4, not above " +
                         millivolts(result.sixth_v) + " for n = 1/6");
    return result;
}

}  // namespace keld
