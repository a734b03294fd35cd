// ---------------------------------------------------------------------------
// first_order.h  Alpha-power fit and first-order delay shift
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "base/errors.h"
#include "kit/cell.h"
#include "sim/runner.h"

namespace keld {

// The first-order relation of "NBTI Effects on Circuit Reliability
// Performance of 4-bit Johnson Counter Based on Different Simulation
// Configuration", section III.B, equation (1):
//
//     delta tpd = alpha * delta Vth / (VGS - Vth0) * tpd0
//
// with alpha the velocity saturation index of the alpha-power law, not the
// stress probability. It is printed beside the measured shifts and gates
// nothing. Voltages of the PMOS are magnitudes throughout.

// ---------------------------------------------------------------------------
// Alpha-power fit
// ---------------------------------------------------------------------------

// |ID| = K (|VGS| - Vth0)^alpha is fitted on the points from half the
// largest |VGS| up to it, the gate swing over which a driving PMOS delivers
// its current after the input has crossed its 50% point. For each trial
// Vth0 on a 1 mV grid from 0 to the window's lower end less the margin, ln ID
// is fitted against ln(VGS - Vth0) by linear least squares; the least RMS
// residual is taken and refined by a golden-section search between its grid
// neighbours.
constexpr double fit_window_low_fraction = 0.5;     // of the largest |VGS|
constexpr double fit_vth_margin_v        = 0.05;    // VGS - Vth0 at the window's lower end, at least
constexpr double fit_vth_grid_v          = 0.001;
constexpr int    fit_refine_steps        = 60;
constexpr std::size_t fit_min_points     = 8;       // points in the window
constexpr double fit_alpha_lowest        = 0.5;
constexpr double fit_alpha_highest       = 2.5;

struct AlphaPowerFit {
    double alpha    = 0.0;        // velocity saturation index
    double vth0_v   = 0.0;        // |Vth0|
    double k_a      = 0.0;        // K, in A/V^alpha
    double rms_log  = 0.0;        // RMS of the ln ID residual over the window
    std::size_t points = 0;       // points in the window
    double vgs_low_v  = 0.0;      // the window's |VGS| range
    double vgs_high_v = 0.0;
};

// Throws InputError for lists of unequal length, a |VGS| that is not
// finite, a current that is not finite or not positive (at any point), fewer
// than fit_min_points in the window, a least residual at either end of the
// Vth0 search, and an alpha outside [fit_alpha_lowest, fit_alpha_highest].
AlphaPowerFit fit_alpha_power(const std::vector<double>& vgs_v, const std::vector<double>& id_a);

// ---------------------------------------------------------------------------
// First-order shift
// ---------------------------------------------------------------------------

// alpha * dvth / (vgs - Vth0) * tpd0, in the unit of tpd0. Throws InputError
// for an input or fit value that is not finite and for a VGS not above Vth0.
double first_order_shift_ns(const AlphaPowerFit& fit, double dvth_v, double vgs_v, double tpd0_ns);

// ---------------------------------------------------------------------------
// Device sizes
// ---------------------------------------------------------------------------

inline constexpr const char* pfet_sweep_template = "decks/pfet_sweep.sp";
inline constexpr const char* pfet_sweep_model    = "sky130_fd_pr__pfet_01v8_hvt";

// The kit's model library sets a scale of 1 um, so that the kit netlist's
// w=1e+06u is a width of 1 um.
struct PmosSize {
    double w_um = 0.0;
    double l_um = 0.0;
};
bool operator==(const PmosSize& left, const PmosSize& right);

// The parameters as the kit netlist writes them, e.g. "w=1e+06u l=150000u".
// Throws InputError for a size that is not finite and positive.
std::string pmos_size_params(const PmosSize& size);

// The distinct PMOS sizes of a kit cell, in the order first met. Throws
// InputError naming the cell and device for a PMOS of another model, a
// parameter other than w= and l=, a missing or garbled size, and a cell
// without a PMOS.
std::vector<PmosSize> pmos_sizes(const Subckt& cell);

// ---------------------------------------------------------------------------
// Sweep decks
// ---------------------------------------------------------------------------

// Gate steps of the sweep: the largest step not over 10 mV that divides VDD
constexpr double pfet_sweep_max_step_v = 0.01;

// Read-back values print with six digits
constexpr double pfet_sweep_readback_tolerance = 1e-5;

struct PfetSweep {
    std::string name;                 // e.g. first_order/pfet_01v8_hvt_25C
    double temperature_c = 25.0;
    double vdd = 1.8;
    std::vector<PmosSize> sizes;      // one device each

    std::size_t steps() const;        // gate steps; points are steps + 1
};

// One device's points in sweep order, |VGS| rising from 0 to VDD
struct SweepCurve {
    PmosSize size;
    std::vector<double> vgs_v;
    std::vector<double> id_a;
};

// The filled template as a runner job of one line a device and point. Its
// value check holds each line to its planned device and point, |VGS| to its
// planned step, |VDS| to VDD and the read-back width and length to the
// size, and refuses a garbled line and a current that is not positive.
// Throws InputError for a sweep without sizes, a VDD that is not positive
// or a temperature that is not finite.
DeckJob pfet_sweep_job(const PfetSweep& sweep, const std::string& template_text, const std::string& model_lib,
                       const std::vector<std::string>& cache_inputs);

// The curves of a sweep's checked lines, in size order. Throws RunError as
// the job's value check does.
std::vector<SweepCurve> read_pfet_sweep(const PfetSweep& sweep, const std::vector<std::string>& lines);

// ---------------------------------------------------------------------------
// Fits over sizes and temperatures
// ---------------------------------------------------------------------------

struct SizeFit {
    PmosSize size;
    double temperature_c = 0.0;
    AlphaPowerFit fit;
};

// One sweep deck a temperature holding every size, run through the runner
// and its cache; the fits in temperature order, sizes in the given order
// within each. Throws InputError for an empty list, a repeated size or
// temperature and a fit that fit_alpha_power refuses (naming the size and
// temperature), and RunError for a deck that fails.
std::vector<SizeFit> fit_pmos_sizes(const std::vector<PmosSize>& sizes, const std::vector<double>& temperatures_c,
                                    double vdd, const std::string& template_text, const RunnerOptions& runner,
                                    const std::vector<std::string>& cache_inputs);

}  // namespace keld
