#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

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

namespace {

double clock_period(const std::vector<double>& clk, double begin, double end)
{
    auto first = std::lower_bound(clk.begin(), clk.end(), begin);
    auto last = std::lower_bound(clk.begin(), clk.end(), end);
    if (last - first < 2)
        throw MeasError("lock: fewer than two clk edges in a reference cycle");
    return (*(last - 1) - *first) / static_cast<double>(last - first - 1);
}

}

std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& fb,
                                 double* first_fb, std::size_t* first_ref)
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
        if (errors.empty()) {
            if (first_fb)
                *first_fb = edge;
            if (first_ref)
                *first_ref = static_cast<std::size_t>(after - ref.begin());
        }
        errors.push_back(edge - *after);
    }
    return errors;
}

LockResult lock_figures(const std::vector<double>& ref, const std::vector<double>& fb,
                        const std::vector<double>& clk, int ratio, double settle_limit)
{
    need_edges(ref, 11, "lock ref");
    double first_fb = 0.0;
    std::size_t first_ref = 0;
    std::vector<double> errors = phase_errors(ref, fb, &first_fb, &first_ref);
    if (errors.size() < 10)
        throw MeasError("lock: " + std::to_string(errors.size())
                        + " fb/ref comparisons, need 10");

    LockResult result{};
    result.first_error = errors.front();
    result.lock_error = worst_magnitude(std::vector<double>(errors.end() - 10, errors.end()));

    double window_begin = ref[ref.size() - 11];
    double window_end = ref.back();
    auto counted = std::lower_bound(clk.begin(), clk.end(), window_end)
                   - std::lower_bound(clk.begin(), clk.end(), window_begin);
    result.count_error = static_cast<int>(counted) - 10 * ratio;

    // the pump acts once both edges of the first comparison are in, so the next
    // reference cycle starts at the first ref edge at or after the later of the two
    double settled_at = std::max(first_fb, ref[first_ref]);
    std::size_t next = static_cast<std::size_t>(
        std::lower_bound(ref.begin(), ref.end(), settled_at) - ref.begin());
    if (next == 0 || next + 1 >= ref.size())
        throw MeasError("lock: no whole reference cycle on both sides of the first comparison");
    double before = clock_period(clk, ref[next - 1], ref[next]);
    double after = clock_period(clk, ref[next], ref[next + 1]);
    result.correction_sign = (result.first_error > 0.0 && after < before)
                             || (result.first_error < 0.0 && after > before);

    std::size_t settle = errors.size();
    while (settle > 0 && std::fabs(errors[settle - 1]) < settle_limit)
        --settle;
    result.settled = settle < errors.size();
    result.settle_cycles = static_cast<int>(settle);
    return result;
}

}
