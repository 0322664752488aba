#pragma once

#include "wave.hpp"

#include <array>
#include <string>
#include <vector>

namespace iliq {

int count_runts(const std::vector<double>& time, const std::vector<double>& signal,
                double low, double high, double from);

std::vector<double> full_swing_edges(const std::vector<double>& time, const std::vector<double>& signal,
                                     double low, double high, double from);
void check_edge_rate(const std::vector<double>& time, const std::vector<double>& signal,
                     double low, double high, double from, double min_freq, const std::string& name);

double frequency(const std::vector<double>& edges);

struct PeriodStats {
    double mean;
    double peak_to_peak;
};

PeriodStats period_stats(const std::vector<double>& edges);

double mean_phase_deg(const std::vector<double>& reference, const std::vector<double>& edges);
double worst_quadrature_error(const std::array<double, 4>& phases_deg);

double spur_dbc(const std::vector<double>& edges, double fref);

struct LockResult {
    double lock_error;
    int count_error;
    int correction_sign;
    double first_error;
    bool settled;
    int settle_cycles;
};

double worst_magnitude(const std::vector<double>& values);
// e_k = fb edge minus the nearest ref edge, for every fb edge within the ref edges' span
std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& fb);
int correction_sign(const std::vector<double>& errors);

struct StepError {
    double percent;
    std::size_t worst;
    double step;
};

// largest |model - transistors| over the transistors' comparisons, as a share of the step, which is the
// magnitude of the transistors' first error
StepError step_error(const std::vector<double>& transistors, const std::vector<double>& model);

LockResult lock_figures(const std::vector<double>& ref, const std::vector<double>& fb,
                        const std::vector<double>& clk, int ratio, double settle_limit);

struct HoldResult {
    std::vector<double> errors;
    int hold_comparison;
    bool complete;
    bool missed;
    double lock_error;
    int count_error;
    double slope;
};

// the first ten comparisons under limit with the ring count exact, within hold_by comparisons, then
// the ten after them; a trace with no such hold by then is judged over every comparison it has
HoldResult hold_figures(const std::vector<double>& ref, const std::vector<double>& fb,
                        const std::vector<double>& clk, int ratio, double limit, int hold_by);

struct BbpdPoint {
    double phase;
    double pin_phase;
    bool late;
    bool moved;
    double clk_to_late;
};

// one point a fb rising edge, phases in the order of the fb edges
std::vector<BbpdPoint> bbpd_points(const std::vector<double>& time, const std::vector<double>& ref,
                                   const std::vector<double>& fb, const std::vector<double>& late,
                                   const std::vector<double>& phases, double level);

struct BbpdSweep {
    int wrong_signs;
    double clk_to_late;
    double skew;
};

BbpdSweep bbpd_sweep(const std::vector<BbpdPoint>& points, double dead_band);

struct FlipBracket {
    double low;
    double high;
};

// highest early and lowest late probe, leaving out the points at the preset phase
FlipBracket flip_bracket(const std::vector<BbpdPoint>& points, double preset);

double mean_power(const std::vector<double>& time, const std::vector<double>& current, double vdd);

}
