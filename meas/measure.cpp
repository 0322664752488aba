#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>

namespace iliq {

namespace {

constexpr double pi = 3.14159265358979323846;

double wrap_deg(double angle)
{
    angle = std::fmod(angle, 360.0);
    if (angle > 180.0)
        angle -= 360.0;
    if (angle <= -180.0)
        angle += 360.0;
    return angle;
}

void need_edges(const std::vector<double>& edges, std::size_t count, const char* what)
{
    if (edges.size() < count)
        throw MeasError(std::string(what) + ": " + std::to_string(edges.size())
                        + " rising crossings, need " + std::to_string(count));
}

std::string nanoseconds(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", time * 1e9);
    return text;
}

// crossings either way, none at a sample that sits exactly on the level
std::vector<double> level_crossings(const std::vector<double>& time, const std::vector<double>& signal,
                                    double level)
{
    std::vector<double> crossings;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (!((signal[i - 1] - level) * (signal[i] - level) < 0.0))
            continue;
        double fraction = (level - signal[i - 1]) / (signal[i] - signal[i - 1]);
        crossings.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return crossings;
}

std::string picoseconds(double time)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", time * 1e12);
    return text;
}

constexpr double late_window = 1e-9;
constexpr double read_before_next = 50e-12;
constexpr double read_after_last = 1.5e-9;

}

int count_runts(const std::vector<double>& time, const std::vector<double>& signal,
                double low, double high, double from)
{
    enum Region { none, below, middle, above };
    Region origin = none;
    bool left = false;
    int runts = 0;

    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from)
            continue;
        Region region = signal[i] < low ? below : signal[i] >= high ? above : middle;
        if (region == middle) {
            left = origin != none;
            continue;
        }
        if (region == origin && left)
            ++runts;
        origin = region;
        left = false;
    }
    return runts;
}

std::vector<double> full_swing_edges(const std::vector<double>& time, const std::vector<double>& signal,
                                     double low, double high, double from)
{
    std::vector<double> edges;
    bool armed = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from)
            continue;
        if (signal[i] < low) {
            armed = true;
        } else if (armed && signal[i] >= high) {
            double fraction = (high - signal[i - 1]) / (signal[i] - signal[i - 1]);
            edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
            armed = false;
        }
    }
    return edges;
}

void check_edge_rate(const std::vector<double>& time, const std::vector<double>& signal,
                     double low, double high, double from, double min_freq, const std::string& name)
{
    double begin = std::max(from, time.front());
    if (!(time.back() > begin))
        throw MeasError("no data after --from");

    std::vector<double> marks = full_swing_edges(time, signal, low, high, from);
    marks.push_back(time.back());
    double longest = 1.0 / min_freq;
    double last = begin;
    for (double mark : marks) {
        if (mark - last > longest)
            throw MeasError(name + ": no full-swing rising edge from " + nanoseconds(last) + " to "
                            + nanoseconds(mark) + " ns, longer than 1/min-freq = "
                            + nanoseconds(longest) + " ns");
        last = mark;
    }
}

double frequency(const std::vector<double>& edges)
{
    need_edges(edges, 2, "freq");
    return static_cast<double>(edges.size() - 1) / (edges.back() - edges.front());
}

PeriodStats period_stats(const std::vector<double>& edges)
{
    need_edges(edges, 3, "period-jitter");
    double shortest = edges[1] - edges[0];
    double longest = shortest;
    for (std::size_t i = 2; i < edges.size(); ++i) {
        double period = edges[i] - edges[i - 1];
        shortest = std::min(shortest, period);
        longest = std::max(longest, period);
    }
    double mean = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    return {mean, longest - shortest};
}

// phase of the first edge in each whole reference cycle, unwrapped around the first sample
double mean_phase_deg(const std::vector<double>& reference, const std::vector<double>& edges)
{
    need_edges(reference, 2, "quadrature reference");
    double sum = 0.0;
    double anchor = 0.0;
    int count = 0;
    for (std::size_t k = 0; k + 1 < reference.size(); ++k) {
        auto next = std::lower_bound(edges.begin(), edges.end(), reference[k]);
        if (next == edges.end() || *next >= reference[k + 1])
            continue;
        double phase = 360.0 * (*next - reference[k]) / (reference[k + 1] - reference[k]);
        if (count == 0)
            anchor = phase;
        sum += anchor + wrap_deg(phase - anchor);
        ++count;
    }
    if (count == 0)
        throw MeasError("quadrature: a phase has no rising crossing inside a reference cycle");
    double mean = std::fmod(sum / count, 360.0);
    return mean < 0.0 ? mean + 360.0 : mean;
}

double worst_quadrature_error(const std::array<double, 4>& phases_deg)
{
    double worst = 0.0;
    for (std::size_t i = 0; i < phases_deg.size(); ++i) {
        double step = phases_deg[(i + 1) % phases_deg.size()] - phases_deg[i];
        worst = std::max(worst, std::fabs(wrap_deg(step - 90.0)));
    }
    return worst;
}

double spur_dbc(const std::vector<double>& edges, double fref)
{
    need_edges(edges, 4, "spur");
    double start = edges.front();
    double rough_period = (edges.back() - start) / static_cast<double>(edges.size() - 1);
    double cycles = std::floor((edges.back() - start) * fref + 1e-6);
    if (cycles < 1.0)
        throw MeasError("spur: the edges span less than one reference period");

    // an edge stands for the clock period that follows it, so the window ends half a period early
    double stop = start + cycles / fref - 0.5 * rough_period;
    std::vector<double> window;
    for (double edge : edges)
        if (edge < stop)
            window.push_back(edge);
    const double count = static_cast<double>(window.size());
    if (count < 2.0 * cycles + 1.0)
        throw MeasError("spur: fewer than two clock edges a reference period");

    double mean_index = (count - 1.0) / 2.0;
    double mean_time = 0.0;
    for (double edge : window)
        mean_time += edge;
    mean_time /= count;
    double covariance = 0.0;
    double spread = 0.0;
    for (std::size_t k = 0; k < window.size(); ++k) {
        double index = static_cast<double>(k) - mean_index;
        covariance += index * (window[k] - mean_time);
        spread += index * index;
    }
    double period = covariance / spread;
    double offset = mean_time - period * mean_index;

    std::complex<double> component = 0.0;
    for (std::size_t k = 0; k < window.size(); ++k) {
        double ideal = offset + period * static_cast<double>(k);
        double phase = 2.0 * pi * (window[k] - ideal) / period;
        component += phase * std::polar(1.0, -2.0 * pi * fref * (ideal - start));
    }
    double amplitude = 2.0 * std::abs(component) / count;
    if (!(amplitude > 0.0))
        throw MeasError("spur: no phase modulation at fref");
    return 20.0 * std::log10(amplitude / 2.0);
}

double worst_magnitude(const std::vector<double>& values)
{
    double worst = 0.0;
    for (double value : values)
        worst = std::max(worst, std::fabs(value));
    return worst;
}

std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& fb)
{
    need_edges(ref, 2, "phase ref");
    double ref_period = (ref.back() - ref.front()) / static_cast<double>(ref.size() - 1);

    std::vector<double> errors;
    for (double edge : fb) {
        if (edge < ref.front() - 0.5 * ref_period || edge > ref.back() + 0.5 * ref_period)
            continue;
        auto after = std::lower_bound(ref.begin(), ref.end(), edge);
        if (after == ref.end() || (after != ref.begin() && edge - *(after - 1) < *after - edge))
            --after;
        errors.push_back(edge - *after);
    }
    return errors;
}

// an overshoot past zero smaller than the first error still counts as the right direction
int correction_sign(const std::vector<double>& errors)
{
    if (errors.size() < 3)
        throw MeasError("lock: " + std::to_string(errors.size()) + " fb/ref comparisons, need 3");
    double first = std::fabs(errors[0]);
    return std::fabs(errors[1]) < first && std::fabs(errors[2]) < first;
}

StepError step_error(const std::vector<double>& transistors, const std::vector<double>& model)
{
    if (transistors.size() < 3)
        throw MeasError("step: " + std::to_string(transistors.size()) + " transistor comparisons, need 3");
    if (model.size() < transistors.size())
        throw MeasError("step: " + std::to_string(model.size()) + " model comparisons for " +
                        std::to_string(transistors.size()) + " transistor ones");
    for (std::size_t k = 0; k < transistors.size(); ++k)
        if (!std::isfinite(transistors[k]) || !std::isfinite(model[k]))
            throw MeasError("step: comparison " + std::to_string(k) + " is not finite");
    StepError result{0.0, 0, std::fabs(transistors.front())};
    if (!(result.step >= 1e-12))
        throw MeasError("step: the first transistor error is under 1 ps, so there is no step");
    double worst = -1.0;
    for (std::size_t k = 0; k < transistors.size(); ++k) {
        double difference = std::fabs(model[k] - transistors[k]);
        if (difference > worst) {
            worst = difference;
            result.worst = k;
        }
    }
    result.percent = 100.0 * worst / result.step;
    return result;
}

LockResult lock_figures(const std::vector<double>& ref, const std::vector<double>& fb,
                        const std::vector<double>& clk, int ratio, double settle_limit)
{
    need_edges(ref, 11, "lock ref");
    std::vector<double> errors = phase_errors(ref, fb);
    if (errors.size() < 10)
        throw MeasError("lock: " + std::to_string(errors.size())
                        + " fb/ref comparisons, need 10");

    LockResult result{};
    result.first_error = errors.front();
    result.lock_error = worst_magnitude(std::vector<double>(errors.end() - 10, errors.end()));
    result.correction_sign = correction_sign(errors);

    double window_begin = ref[ref.size() - 11];
    double window_end = ref.back();
    auto counted = std::lower_bound(clk.begin(), clk.end(), window_end)
                   - std::lower_bound(clk.begin(), clk.end(), window_begin);
    result.count_error = std::abs(static_cast<int>(counted) - 10 * ratio);

    std::size_t settle = errors.size();
    while (settle > 0 && std::fabs(errors[settle - 1]) < settle_limit)
        --settle;
    result.settled = settle < errors.size();
    result.settle_cycles = static_cast<int>(settle);
    return result;
}

namespace {

// least-squares slope of values against their index
double index_slope(const std::vector<double>& values, std::size_t begin, std::size_t end)
{
    double count = static_cast<double>(end - begin);
    double mean_index = (count - 1.0) / 2.0;
    double mean_value = 0.0;
    for (std::size_t k = begin; k < end; ++k)
        mean_value += values[k];
    mean_value /= count;
    double covariance = 0.0;
    double spread = 0.0;
    for (std::size_t k = begin; k < end; ++k) {
        double index = static_cast<double>(k - begin) - mean_index;
        covariance += index * (values[k] - mean_value);
        spread += index * index;
    }
    return covariance / spread;
}

}

HoldResult hold_figures(const std::vector<double>& ref, const std::vector<double>& fb,
                        const std::vector<double>& clk, int ratio, double limit, int hold_by)
{
    if (hold_by < 10)
        throw MeasError("lock: a hold needs ten comparisons, so --hold-by must be 10 or more");
    need_edges(ref, 11, "lock ref");
    double ref_period = (ref.back() - ref.front()) / static_cast<double>(ref.size() - 1);

    // each comparison with the index of its ref edge, as phase_errors pairs them
    HoldResult result{};
    std::vector<std::size_t> paired;
    for (double edge : fb) {
        if (edge < ref.front() - 0.5 * ref_period || edge > ref.back() + 0.5 * ref_period)
            continue;
        auto after = std::lower_bound(ref.begin(), ref.end(), edge);
        if (after == ref.end() || (after != ref.begin() && edge - *(after - 1) < *after - edge))
            --after;
        result.errors.push_back(edge - *after);
        paired.push_back(static_cast<std::size_t>(after - ref.begin()));
    }
    const std::vector<double>& errors = result.errors;
    if (errors.size() < 3)
        throw MeasError("lock: " + std::to_string(errors.size()) + " fb/ref comparisons, need 3");

    // ring cycles over the ten reference periods that end at comparison k's ref edge, or -1 where
    // the file starts too late for them
    auto count_error = [&](std::size_t k) {
        if (paired[k] < 10)
            return -1;
        double begin = ref[paired[k] - 10];
        double end = ref[paired[k]];
        auto counted = std::lower_bound(clk.begin(), clk.end(), end) - std::lower_bound(clk.begin(), clk.end(), begin);
        return std::abs(static_cast<int>(counted) - 10 * ratio);
    };

    std::size_t last_hold = std::min(errors.size(), static_cast<std::size_t>(hold_by));
    for (std::size_t k = 9; k < last_hold && result.hold_comparison == 0; ++k) {
        bool under = true;
        for (std::size_t j = k - 9; j <= k; ++j)
            under = under && std::fabs(errors[j]) < limit;
        if (under && count_error(k) == 0)
            result.hold_comparison = static_cast<int>(k + 1);
    }

    std::size_t begin, end;
    if (result.hold_comparison > 0) {
        begin = static_cast<std::size_t>(result.hold_comparison);
        end = begin + 10;
        if (errors.size() < end)
            return result;
        result.lock_error = worst_magnitude(std::vector<double>(errors.begin() + begin, errors.begin() + end));
    } else {
        if (errors.size() < static_cast<std::size_t>(hold_by))
            return result;
        result.missed = true;
        end = errors.size();
        begin = end - 10;
        result.lock_error = worst_magnitude(errors);
    }
    result.complete = true;
    result.count_error = count_error(end - 1);
    if (result.count_error < 0)
        throw MeasError("lock: too few ref edges before the judged comparisons");
    result.slope = index_slope(errors, begin, end);
    return result;
}

std::vector<BbpdPoint> bbpd_points(const std::vector<double>& time, const std::vector<double>& ref,
                                   const std::vector<double>& fb, const std::vector<double>& late,
                                   const std::vector<double>& phases, double level)
{
    std::vector<double> ref_edges = rising_crossings(time, ref, level, whole_file());
    std::vector<double> fb_edges = rising_crossings(time, fb, level, whole_file());
    std::vector<double> late_edges = level_crossings(time, late, level);
    if (fb_edges.size() != phases.size())
        throw MeasError("bbpd: " + std::to_string(fb_edges.size()) + " fb rising crossings for "
                        + std::to_string(phases.size()) + " phases");
    if (ref_edges.empty())
        throw MeasError("bbpd: no ref rising crossing");

    std::vector<BbpdPoint> points;
    for (std::size_t k = 0; k < fb_edges.size(); ++k) {
        double edge = fb_edges[k];
        auto nearest = std::lower_bound(ref_edges.begin(), ref_edges.end(), edge);
        if (nearest == ref_edges.end()
            || (nearest != ref_edges.begin() && edge - *(nearest - 1) <= *nearest - edge))
            --nearest;

        BbpdPoint point{phases[k], edge - *nearest, false, false, 0.0};
        auto moved = std::upper_bound(late_edges.begin(), late_edges.end(), edge);
        if (moved != late_edges.end() && *moved < edge + late_window) {
            point.moved = true;
            point.clk_to_late = *moved - edge;
        }

        // late is read with fb low again, just before the next fb edge, so the latch must have held it
        double read = k + 1 < fb_edges.size() ? fb_edges[k + 1] - read_before_next : edge + read_after_last;
        auto sample = std::lower_bound(time.begin(), time.end(), read);
        if (sample == time.end())
            throw MeasError("bbpd: late is read at " + nanoseconds(read) + " ns, past the end of the file");
        point.late = late[sample - time.begin()] > level;
        points.push_back(point);
    }
    return points;
}

BbpdSweep bbpd_sweep(const std::vector<BbpdPoint>& points, double dead_band)
{
    if (points.empty())
        throw MeasError("bbpd: no points");
    BbpdSweep result{0, 0.0, 0.0};
    int toggles = 0;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const BbpdPoint& point = points[k];
        if (std::fabs(point.phase) > dead_band && point.late != (point.phase > 0.0))
            ++result.wrong_signs;
        result.skew += point.phase - point.pin_phase;
        if (k == 0 || point.late == points[k - 1].late)
            continue;
        if (!point.moved)
            throw MeasError("bbpd: no late edge within 1 ns of the fb edge at " + picoseconds(point.phase) + " ps");
        result.clk_to_late += point.clk_to_late;
        ++toggles;
    }
    if (toggles == 0)
        throw MeasError("bbpd: the decision never changes, so there is no clock to late delay");
    result.clk_to_late /= toggles;
    result.skew /= static_cast<double>(points.size());
    return result;
}

FlipBracket flip_bracket(const std::vector<BbpdPoint>& points, double preset)
{
    bool low_found = false;
    bool high_found = false;
    FlipBracket bracket{0.0, 0.0};
    std::string decisions;
    for (const BbpdPoint& point : points) {
        if (point.phase == preset)
            continue;
        decisions += " " + picoseconds(point.phase) + (point.late ? " late," : " early,");
        if (!point.late && (!low_found || point.phase > bracket.low)) {
            bracket.low = point.phase;
            low_found = true;
        }
        if (point.late && (!high_found || point.phase < bracket.high)) {
            bracket.high = point.phase;
            high_found = true;
        }
    }
    if (decisions.empty())
        throw MeasError("bbpd: no probe other than the preset");
    if (!low_found || !high_found || bracket.low > bracket.high) {
        decisions.pop_back();
        throw MeasError("bbpd: the decision does not flip exactly once over the probes (ps):" + decisions);
    }
    return bracket;
}

double mean_power(const std::vector<double>& time, const std::vector<double>& current, double vdd)
{
    double charge = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i)
        charge += (time[i] - time[i - 1]) * (current[i] + current[i - 1]) / 2.0;
    return vdd * charge / (time.back() - time.front());
}

}
