#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/stat.h>
#include <sys/wait.h>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 0.7;
constexpr double mid = vdd / 2;

std::string binary;
std::string folder;
int passed = 0;
int failed = 0;

void check(const std::string& name, bool good, const std::string& detail = "")
{
    if (good) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(const std::string& name, double value, double expected, double tolerance)
{
    std::ostringstream detail;
    detail.precision(9);
    detail << value << ", expected " << expected << " +- " << tolerance;
    check(name, std::isfinite(value) && std::fabs(value - expected) <= tolerance, detail.str());
}

// waveforms

struct Wave {
    std::vector<double> time;
    std::vector<double> value;

    void add(double t, double v)
    {
        time.push_back(t);
        value.push_back(v);
    }

    double at(double t) const
    {
        if (t <= time.front())
            return value.front();
        if (t >= time.back())
            return value.back();
        auto upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        double t0 = time[upper - 1], t1 = time[upper];
        return value[upper - 1] + (value[upper] - value[upper - 1]) * (t - t0) / (t1 - t0);
    }
};

// rising edges centred on the given times, ramps of the given width, each pulse high for high(k)
Wave pulses(const std::vector<double>& rising, double ramp, const std::function<double(std::size_t)>& high)
{
    Wave wave;
    wave.add(0.0, 0.0);
    for (std::size_t k = 0; k < rising.size(); ++k) {
        double fall = rising[k] + high(k);
        wave.add(rising[k] - ramp / 2, 0.0);
        wave.add(rising[k] + ramp / 2, vdd);
        wave.add(fall - ramp / 2, vdd);
        wave.add(fall + ramp / 2, 0.0);
    }
    return wave;
}

Wave half_duty(const std::vector<double>& rising, double ramp)
{
    return pulses(rising, ramp, [&](std::size_t k) {
        double next = k + 1 < rising.size() ? rising[k + 1] : rising[k] + (rising[k] - rising[k - 1]);
        return (next - rising[k]) / 2;
    });
}

std::vector<double> uniform_grid(double stop, double step)
{
    std::vector<double> grid;
    for (long i = 0; i * step <= stop; ++i)
        grid.push_back(i * step);
    return grid;
}

std::vector<double> corner_grid(const std::vector<Wave>& waves, double stop)
{
    std::vector<double> all{0.0, stop};
    for (const Wave& wave : waves)
        for (double t : wave.time)
            if (t > 0.0 && t < stop)
                all.push_back(t);
    std::sort(all.begin(), all.end());
    std::vector<double> grid;
    for (double t : all)
        if (grid.empty() || t - grid.back() > 1e-15)
            grid.push_back(t);
    return grid;
}

void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<double>& grid, const std::vector<std::function<double(double)>>& signals)
{
    FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " %-15s", "time");
    for (const auto& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (double t : grid) {
        std::fprintf(file, " %.12e ", t);
        for (const auto& signal : signals)
            std::fprintf(file, " %.12e ", signal(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

void write_waves(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<double>& grid, const std::vector<Wave>& waves)
{
    std::vector<std::function<double(double)>> signals;
    for (const Wave& wave : waves)
        signals.push_back([&wave](double t) { return wave.at(t); });
    write_table(path, names, grid, signals);
}

// a clock with smooth edges, v = mid + mid * tanh(7 sin(theta)), whose 10 to 90% edges take 10 ps at
// 200 ps; theta is 2 pi (t - delay) / period plus any phase modulation
std::function<double(double)> smooth_clock(double period, double delay,
                                           std::function<double(double)> modulation = nullptr)
{
    return [=](double t) {
        double theta = 2 * pi * (t - delay) / period + (modulation ? modulation(t) : 0.0);
        return mid + mid * std::tanh(7.0 * std::sin(theta));
    };
}

// running the tool

struct Result {
    int status;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Result run(const std::string& arguments)
{
    std::string out = folder + "/stdout.txt";
    std::string err = folder + "/stderr.txt";
    int raw = std::system((binary + " " + arguments + " > " + out + " 2> " + err).c_str());
    Result result{WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, slurp(out), slurp(err), {}};
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::string name, equals;
        double value;
        std::istringstream fields(line);
        if (fields >> name >> equals >> value && equals == "=")
            result.figures[name] = value;
        else
            result.figures["malformed"] = 1;
    }
    return result;
}

double figure(const std::string& test, const Result& result, const std::string& name)
{
    auto found = result.figures.find(name);
    if (result.status != 0 || found == result.figures.end()) {
        check(test + " " + name, false, "status " + std::to_string(result.status) + ", " + result.err);
        return NAN;
    }
    return found->second;
}

void must_fail(const std::string& test, const std::string& arguments)
{
    Result result = run(arguments);
    check(test, result.status != 0 && result.out.empty() && !result.err.empty(),
          "status " + std::to_string(result.status) + ", stdout '" + result.out + "'");
}

std::string file(const std::string& name)
{
    return folder + "/" + name;
}

void write_numbers(const std::string& name, const std::vector<std::string>& lines)
{
    std::ofstream out(file(name));
    for (const std::string& line : lines)
        out << line << "\n";
}

// period jitter and frequency

void test_period_jitter()
{
    const double pattern[] = {200, 203, 197, 201, 199};
    std::vector<double> rising{100 * ps};
    for (int k = 0; k < 60; ++k)
        rising.push_back(rising.back() + pattern[k % 5] * ps);
    // the falling edges carry their own spread, which must not show
    Wave clock = pulses(rising, 20 * ps, [](std::size_t k) { return (80.0 + 10.0 * (k % 3)) * ps; });
    write_waves(file("jitter.txt"), {"v(xdut.p0)"}, uniform_grid(rising.back() + 150 * ps, 1 * ps), {clock});

    Result result = run("period-jitter --column p0 --level 0.35 " + file("jitter.txt"));
    near("period-jitter pp", figure("period-jitter", result, "period_jitter_pp_ps"), 6.0, 0.02);
    double mean = (rising.back() - rising.front()) / (rising.size() - 1) / ps;
    near("period-jitter mean", figure("period-jitter", result, "period_mean_ps"), mean, 0.01);
    check("period-jitter prints two lines", result.figures.size() == 2);

    Result late = run("period-jitter --column p0 --level 0.35 --from 1.2e-9 " + file("jitter.txt"));
    near("period-jitter --from", figure("period-jitter from", late, "period_jitter_pp_ps"), 6.0, 0.02);
}

// 40 rising edges every period from 100 ps, with the period after edge long_at stretched by extra
std::vector<double> one_long(double period, int long_at, double extra)
{
    std::vector<double> rising{100 * ps};
    for (int k = 0; k < 39; ++k)
        rising.push_back(rising.back() + period + (k == long_at ? extra : 0.0));
    return rising;
}

void test_one_long_period()
{
    // one period of 203.6 ps among 200 ps ones; a missed or doubled edge would read 200 ps or more
    std::vector<double> rising = one_long(200 * ps, 25, 3.6 * ps);
    write_waves(file("long.txt"), {"p0"}, uniform_grid(8.2 * ns, 1 * ps), {half_duty(rising, 20 * ps)});
    Result result = run("period-jitter --column p0 --level 0.35 " + file("long.txt"));
    near("one long period pp", figure("one long", result, "period_jitter_pp_ps"), 3.6, 0.02);
    near("one long period mean", figure("one long", result, "period_mean_ps"), 200 + 3.6 / 39, 0.01);

    // the long period starts at 5.1 ns, so it is dropped with every edge after 5 ns and kept from 3 ns
    Result before = run("period-jitter --column p0 --level 0.35 --to 5e-9 " + file("long.txt"));
    near("long period after --to", figure("long to", before, "period_jitter_pp_ps"), 0.0, 0.02);
    near("long period after --to mean", figure("long to", before, "period_mean_ps"), 200, 0.01);
    Result band = run("period-jitter --column p0 --level 0.35 --from 3e-9 --to 7e-9 " + file("long.txt"));
    near("long period inside the band", figure("long band", band, "period_jitter_pp_ps"), 3.6, 0.02);
    must_fail("period-jitter --to before --from",
              "period-jitter --column p0 --level 0.35 --from 5e-9 --to 3e-9 " + file("long.txt"));
    must_fail("period-jitter too few edges before --to",
              "period-jitter --column p0 --level 0.35 --to 0.4e-9 " + file("long.txt"));
}

void test_period_jitter_columns()
{
    // the worst column, p0, has one 206 ps period among 201 ps ones, and the others one 202 ps period
    // among 200 ps ones, so its mean also tells it apart
    std::vector<Wave> waves{half_duty(one_long(201 * ps, 10, 5 * ps), 20 * ps),
                            half_duty(one_long(200 * ps, 20, 2 * ps), 20 * ps),
                            half_duty(one_long(200 * ps, 30, 2 * ps), 20 * ps),
                            half_duty(one_long(200 * ps, 15, 1 * ps), 20 * ps)};
    write_waves(file("columns.txt"), {"p0", "p90", "p180", "p270"}, uniform_grid(8.3 * ns, 1 * ps), waves);
    const std::string command = "period-jitter --level 0.35 --columns ";
    const double worst_mean = 201 + 5.0 / 39;

    Result first = run(command + "p0,p90,p180,p270 " + file("columns.txt"));
    near("worst column first pp", figure("worst first", first, "period_jitter_pp_ps"), 5.0, 0.02);
    near("worst column first mean", figure("worst first", first, "period_mean_ps"), worst_mean, 0.01);
    near("worst column first index", figure("worst first", first, "period_jitter_worst_column"), 0, 0);
    check("period-jitter --columns prints three lines", first.figures.size() == 3);

    Result last = run(command + "p90,p180,p270,p0 " + file("columns.txt"));
    near("worst column last pp", figure("worst last", last, "period_jitter_pp_ps"), 5.0, 0.02);
    near("worst column last mean", figure("worst last", last, "period_mean_ps"), worst_mean, 0.01);
    near("worst column last index", figure("worst last", last, "period_jitter_worst_column"), 3, 0);

    Result middle = run(command + "p270,p0,p90 " + file("columns.txt"));
    near("worst column middle index", figure("worst middle", middle, "period_jitter_worst_column"), 1, 0);
    Result others = run(command + "p270,p180 " + file("columns.txt"));
    near("worst of the others pp", figure("others", others, "period_jitter_pp_ps"), 2.0, 0.02);
    near("worst of the others index", figure("others", others, "period_jitter_worst_column"), 1, 0);

    // the 206 ps period of p0 starts near 2.1 ns
    Result early = run(command + "p0,p90,p180,p270 --to 2e-9 " + file("columns.txt"));
    near("columns before --to", figure("columns to", early, "period_jitter_pp_ps"), 0.0, 0.02);

    must_fail("columns with one unknown", command + "p0,p90,p45,p270 " + file("columns.txt"));
    must_fail("columns with an empty name", command + "p0,,p180,p270 " + file("columns.txt"));
    must_fail("columns and column", command + "p0,p90 --column p0 " + file("columns.txt"));
    must_fail("neither columns nor column", "period-jitter --level 0.35 " + file("columns.txt"));
    must_fail("columns without a level", "period-jitter --columns p0,p90 " + file("columns.txt"));
    must_fail("columns with a garbled level", "period-jitter --columns p0,p90 --level 0.3.5 " + file("columns.txt"));
    must_fail("columns with a garbled --to", "period-jitter --level 0.35 --columns p0,p90 --to 2e-9s "
              + file("columns.txt"));
    must_fail("columns past the swing", "period-jitter --columns p0,p90 --level 0.8 " + file("columns.txt"));

    // p90 stops after three edges, so one column short of edges fails the list
    std::vector<Wave> stopped = waves;
    stopped[1] = half_duty({100 * ps, 300 * ps}, 20 * ps);
    write_waves(file("columns-stopped.txt"), {"p0", "p90", "p180", "p270"}, uniform_grid(8.3 * ns, 1 * ps), stopped);
    must_fail("columns with one stopped", command + "p0,p90,p180,p270 " + file("columns-stopped.txt"));
}

void test_freq()
{
    std::vector<double> rising{100 * ps};
    while (rising.back() < 2 * ns)
        rising.push_back(rising.back() + 250 * ps);
    while (rising.back() < 6 * ns)
        rising.push_back(rising.back() + 200 * ps);
    write_waves(file("freq.txt"), {"p90"}, uniform_grid(6.2 * ns, 1 * ps), {half_duty(rising, 25 * ps)});

    Result fast = run("freq --column p90 --level 0.35 --from 2.5e-9 " + file("freq.txt"));
    near("freq after --from", figure("freq fast", fast, "freq_ghz"), 5.0, 1e-4);
    Result slow = run("freq --column 'v(p90)' --level 0.35 --to 1.95e-9 " + file("freq.txt"));
    near("freq before --to", figure("freq slow", slow, "freq_ghz"), 4.0, 1e-4);
    Result band = run("freq --column p90 --level 0.35 --from 3e-9 --to 5e-9 " + file("freq.txt"));
    near("freq between", figure("freq band", band, "freq_ghz"), 5.0, 1e-4);
}

// quadrature

void write_phases(const std::string& name, const double phases_deg[4], bool sine)
{
    const double period = 200 * ps;
    const double high[4] = {100 * ps, 70 * ps, 125 * ps, 100 * ps};
    std::vector<Wave> waves;
    std::vector<std::function<double(double)>> signals;
    for (int i = 0; i < 4; ++i) {
        double delay = period * phases_deg[i] / 360.0;
        std::vector<double> rising;
        for (int k = 0; k < 25; ++k)
            rising.push_back(50 * ps + delay + k * period);
        waves.push_back(pulses(rising, 25 * ps, [&high, i](std::size_t) { return high[i]; }));
    }
    for (int i = 0; i < 4; ++i) {
        double delay = period * phases_deg[i] / 360.0;
        if (sine)
            signals.push_back([=](double t) { return mid + mid * std::sin(2 * pi * (t - delay) / period); });
        else
            signals.push_back([&waves, i](double t) { return waves[i].at(t); });
    }
    write_table(file(name), {"p0", "p90", "p180", "p270"}, uniform_grid(5.2 * ns, 0.5 * ps), signals);
}

const std::string swing = "--low 0.2 --high 0.5 --min-freq 2e9 ";

void test_quadrature()
{
    const double one_off[4] = {0, 93, 180, 270};
    write_phases("quad3.txt", one_off, false);
    Result result = run("quadrature --columns p0,p90,p180,p270 --level 0.35 " + swing + file("quad3.txt"));
    near("quadrature 3 deg", figure("quadrature", result, "quadrature_deg"), 3.0, 0.01);

    Result swapped = run("quadrature --columns p0,p270,p180,p90 --level 0.35 " + swing + file("quad3.txt"));
    near("quadrature swapped order", figure("quadrature swapped", swapped, "quadrature_deg"), 180.0, 4.0);

    const double two_off[4] = {0, 88, 180, 275};
    write_phases("quad5.txt", two_off, true);
    Result sine = run("quadrature --columns p0,p90,p180,p270 --level 0.35 --from 1e-9 " + swing + file("quad5.txt"));
    near("quadrature sine 5 deg", figure("quadrature sine", sine, "quadrature_deg"), 5.0, 0.01);

    const double short_step[4] = {0, 84, 176, 268};
    write_phases("quad6.txt", short_step, false);
    Result shorter = run("quadrature --columns p0,p90,p180,p270 --level 0.35 " + swing + file("quad6.txt"));
    near("quadrature short step", figure("quadrature short", shorter, "quadrature_deg"), 6.0, 0.01);

    const double late[4] = {0, 90, 180, 266};
    write_phases("quad4.txt", late, false);
    Result last = run("quadrature --columns p0,p90,p180,p270 --level 0.35 " + swing + file("quad4.txt"));
    near("quadrature 4 deg on d", figure("quadrature d", last, "quadrature_deg"), 4.0, 0.01);

    const double early[4] = {0, 87, 180, 270};
    write_phases("quad-early.txt", early, false);
    Result ahead = run("quadrature --columns p0,p90,p180,p270 --level 0.35 " + swing + file("quad-early.txt"));
    near("quadrature 3 deg early", figure("quadrature early", ahead, "quadrature_deg"), 3.0, 0.01);

    // the reference itself 4 deg late moves every other phase 4 deg early against it
    const double reference_late[4] = {4, 90, 180, 270};
    write_phases("quad-ref.txt", reference_late, false);
    Result reference = run("quadrature --columns p0,p90,p180,p270 --level 0.35 " + swing + file("quad-ref.txt"));
    near("quadrature reference late", figure("quadrature reference", reference, "quadrature_deg"), 4.0, 0.01);

    // a 2 deg pair and a 6 deg pair, the worse one first and then last
    const double worse_first[4] = {0, 96, 180, 268};
    write_phases("quad-first.txt", worse_first, false);
    Result first = run("quadrature --columns p0,p90,p180,p270 --level 0.35 " + swing + file("quad-first.txt"));
    near("quadrature worse pair first", figure("quadrature first", first, "quadrature_deg"), 6.0, 0.01);
    const double worse_last[4] = {0, 92, 180, 264};
    write_phases("quad-last.txt", worse_last, false);
    Result final = run("quadrature --columns p0,p90,p180,p270 --level 0.35 " + swing + file("quad-last.txt"));
    near("quadrature worse pair last", figure("quadrature last", final, "quadrature_deg"), 6.0, 0.01);

    must_fail("quadrature with an unknown column",
              "quadrature --columns p0,p90,p180,p45 --level 0.35 " + swing + file("quad3.txt"));
    must_fail("quadrature with a garbled level",
              "quadrature --columns p0,p90,p180,p270 --level 0.35v " + swing + file("quad3.txt"));
    must_fail("quadrature without a level", "quadrature --columns p0,p90,p180,p270 " + swing + file("quad3.txt"));
    must_fail("quadrature without columns", "quadrature --level 0.35 " + swing + file("quad3.txt"));
}

// reference spur

void test_spur()
{
    const double period = 200 * ps;
    const double beta = 0.02;
    const double amplitude = beta * period / (2 * pi);
    std::vector<double> rising;
    for (int k = 0; k < 1100; ++k) {
        double t = 300 * ps + k * period;
        rising.push_back(t + amplitude * std::sin(2 * pi * 250e6 * t + 0.4)
                         + 2.5 * amplitude * std::sin(2 * pi * 125e6 * t));
    }
    Wave clock = half_duty(rising, 20 * ps);
    write_waves(file("spur.txt"), {"v(xdut.out)"}, corner_grid({clock}, rising.back() + 150 * ps), {clock});

    double expected = 20 * std::log10(beta / 2);
    Result result = run("spur --column out --level 0.35 --fref 250e6 --from 1e-9 " + file("spur.txt"));
    near("spur -40 dBc", figure("spur", result, "ref_spur_dbc"), expected, 0.1);

    Result whole = run("spur --column out --level 0.35 --fref 2.5e8 " + file("spur.txt"));
    near("spur whole file", figure("spur whole", whole, "ref_spur_dbc"), expected, 0.1);

    // beta 0.02 up to 150 ns and 0.004 after it
    std::vector<double> changed;
    for (int k = 0; k < 1500; ++k) {
        double t = 300 * ps + k * period;
        double size = t < 150 * ns ? beta : beta / 5;
        changed.push_back(t + size * period / (2 * pi) * std::sin(2 * pi * 250e6 * t + 1.1));
    }
    Wave stepped = half_duty(changed, 20 * ps);
    write_waves(file("spur-step.txt"), {"out"}, corner_grid({stepped}, changed.back() + 150 * ps), {stepped});
    Result before = run("spur --column out --level 0.35 --fref 250e6 --to 149e-9 " + file("spur-step.txt"));
    near("spur before --to", figure("spur to", before, "ref_spur_dbc"), expected, 0.1);
    Result after = run("spur --column out --level 0.35 --fref 250e6 --from 151e-9 " + file("spur-step.txt"));
    near("spur after --from", figure("spur from", after, "ref_spur_dbc"), expected - 20 * std::log10(5.0), 0.1);
    Result band = run("spur --column out --level 0.35 --fref 250e6 --from 155e-9 --to 290e-9 " + file("spur-step.txt"));
    near("spur between", figure("spur band", band, "ref_spur_dbc"), expected - 20 * std::log10(5.0), 0.1);

    must_fail("spur --to inside one period", "spur --column out --level 0.35 --fref 250e6 --to 3e-9 " + file("spur-step.txt"));
    must_fail("spur --to before --from",
              "spur --column out --level 0.35 --fref 250e6 --from 100e-9 --to 50e-9 " + file("spur-step.txt"));
    must_fail("spur without fref", "spur --column out --level 0.35 " + file("spur-step.txt"));
    must_fail("spur with a garbled fref", "spur --column out --level 0.35 --fref 250M " + file("spur-step.txt"));
    must_fail("spur with a zero fref", "spur --column out --level 0.35 --fref 0 " + file("spur-step.txt"));
    must_fail("spur with an unknown column", "spur --column p0 --level 0.35 --fref 250e6 " + file("spur-step.txt"));
}

// a modulated clock with smooth edges on the 3 ps grid
void test_spur_grid()
{
    const double period = 200 * ps;
    const double beta = 0.01;
    auto modulation = [=](double t) { return beta * std::sin(2 * pi * 250e6 * t + 0.3); };
    write_table(file("spur-grid.txt"), {"out"}, uniform_grid(50 * ns, 3 * ps), {smooth_clock(period, 0, modulation)});
    Result result = run("spur --column out --level 0.35 --fref 250e6 --from 1e-9 " + file("spur-grid.txt"));
    near("spur on the 3 ps grid", figure("spur grid", result, "ref_spur_dbc"), 20 * std::log10(beta / 2), 0.1);
}

// a clean four-phase clock on the 3 ps grid reads only the interpolation's own error, at most 0.16 ps,
// -87 dBc and 0.01 deg over N = 16 to 20 and the grid's offsets
const double floor_jitter_ps = 0.25;
const double floor_spur_dbc = -80;
const double floor_quadrature_deg = 0.02;

void test_clean_grid()
{
    for (int ratio : {16, 18, 20}) {
        const double period = 4 * ns / ratio;
        std::vector<std::function<double(double)>> phases;
        for (int i = 0; i < 4; ++i)
            phases.push_back(smooth_clock(period, 17 * ps + i * period / 4));
        const std::string name = "clean-" + std::to_string(ratio) + ".txt";
        write_table(file(name), {"p0", "p90", "p180", "p270"}, uniform_grid(50 * ns, 3 * ps), phases);

        for (const std::string level : {"0.35", "0.3"}) {
            const std::string label = " at N = " + std::to_string(ratio) + ", " + level + " V";
            const std::string options = "--level " + level + " --from 2e-9 " + file(name);
            Result jitter = run("period-jitter --columns p0,p90,p180,p270 " + options);
            double pp = figure("clean jitter", jitter, "period_jitter_pp_ps");
            check("clean grid period jitter" + label, pp >= 0 && pp < floor_jitter_ps, std::to_string(pp));
            near("clean grid period" + label, figure("clean jitter", jitter, "period_mean_ps"), period / ps, 0.01);

            double spur = figure("clean spur", run("spur --column p0 --fref 250e6 " + options), "ref_spur_dbc");
            check("clean grid spur" + label, spur < floor_spur_dbc, std::to_string(spur));

            double quadrature = figure("clean quadrature",
                                       run("quadrature --columns p0,p90,p180,p270 " + swing + options), "quadrature_deg");
            check("clean grid quadrature" + label, quadrature >= 0 && quadrature < floor_quadrature_deg,
                  std::to_string(quadrature));
        }
    }
}

// supply power

void test_power()
{
    // 1 to 2 ma over 10 ns on a 1 ns grid, so the window's ends fall between samples
    write_table(file("power.txt"), {"i_ip", "i(vdd)", "idle"}, uniform_grid(10 * ns, 1 * ns),
                {[](double t) { return 1e-3 + 1e-3 * t / (10 * ns); },
                 [](double t) { return -1e-3 - 1e-3 * t / (10 * ns); }, [](double) { return 0.0; }});
    const std::string window = "--from 2.5e-9 --to 7.25e-9 ";
    Result ramp = run("power --column i_ip --vdd 0.7 " + window + file("power.txt"));
    near("power on a ramp", figure("power", ramp, "power_mw"), 0.7 * (1 + (2.5 + 7.25) / 20), 1e-6);
    check("power prints one line", ramp.figures.size() == 1);
    Result whole = run("power --column i_ip --vdd 0.735 --from 0 --to 10e-9 " + file("power.txt"));
    near("power over the file", figure("power whole", whole, "power_mw"), 0.735 * 1.5, 1e-6);

    // 2 ma with a 0.3 ma ripple at 1 ghz on the 3 ps grid, over five whole ripple periods
    write_table(file("power-grid.txt"), {"i_ip"}, uniform_grid(10 * ns, 3 * ps),
                {[](double t) { return 2e-3 + 0.3e-3 * std::sin(2 * pi * t / ns); }});
    Result ripple = run("power --column i_ip --vdd 0.7 --from 2.0015e-9 --to 7.0015e-9 " + file("power-grid.txt"));
    near("power with ripple", figure("power ripple", ripple, "power_mw"), 1.4, 1e-5);

    must_fail("power with the supply's own sign", "power --column 'i(vdd)' --vdd 0.7 " + window + file("power.txt"));
    must_fail("power with no current", "power --column idle --vdd 0.7 " + window + file("power.txt"));
    must_fail("power before the file", "power --column i_ip --vdd 0.7 --from -1e-9 --to 5e-9 " + file("power.txt"));
    must_fail("power past the file", "power --column i_ip --vdd 0.7 --from 1e-9 --to 11e-9 " + file("power.txt"));
    must_fail("power window reversed", "power --column i_ip --vdd 0.7 --from 7e-9 --to 2e-9 " + file("power.txt"));
    must_fail("power empty window", "power --column i_ip --vdd 0.7 --from 2e-9 --to 2e-9 " + file("power.txt"));
    must_fail("power without --from", "power --column i_ip --vdd 0.7 --to 7e-9 " + file("power.txt"));
    must_fail("power without --to", "power --column i_ip --vdd 0.7 --from 2e-9 " + file("power.txt"));
    must_fail("power without --vdd", "power --column i_ip " + window + file("power.txt"));
    must_fail("power without --column", "power --vdd 0.7 " + window + file("power.txt"));
    must_fail("power with a garbled vdd", "power --column i_ip --vdd 0,7 " + window + file("power.txt"));
    must_fail("power with a zero vdd", "power --column i_ip --vdd 0 " + window + file("power.txt"));
    must_fail("power with an unknown column", "power --column i_ring --vdd 0.7 " + window + file("power.txt"));
    must_fail("power on a missing file", "power --column i_ip --vdd 0.7 " + window + file("absent.txt"));
    write_numbers("power-garbled.txt", {" time i_ip", " 0 1e-3", " 1e-9 1e-3", " 2e-9 1.0e-3e"});
    must_fail("power on a garbled file", "power --column i_ip --vdd 0.7 --from 0 --to 1e-9 " + file("power-garbled.txt"));
}

// runts

void test_runts()
{
    const double period = 200 * ps;
    std::vector<double> rising;
    for (int k = 0; k < 20; ++k)
        rising.push_back(100 * ps + k * period);

    // high runt: one rise that stops at 0.4 V and falls back
    Wave first;
    first.add(0.0, 0.0);
    for (std::size_t k = 0; k < rising.size(); ++k) {
        double top = k == 5 ? 0.4 : vdd;
        first.add(rising[k] - 15 * ps, 0.0);
        first.add(rising[k] + 15 * ps, top);
        first.add(rising[k] + 85 * ps, top);
        first.add(rising[k] + 115 * ps, 0.0);
    }

    // low runt: one fall that stops at 0.3 V, a dip that stays above the high threshold,
    // and one slow clean rise that rests between the thresholds
    Wave second;
    second.add(0.0, 0.0);
    for (std::size_t k = 0; k < rising.size(); ++k) {
        double bottom = k == 8 ? 0.3 : 0.0;
        if (k == 12) {
            second.add(rising[k] - 15 * ps, 0.0);
            second.add(rising[k], 0.35);
            second.add(rising[k] + 40 * ps, 0.36);
            second.add(rising[k] + 55 * ps, vdd);
        } else {
            second.add(rising[k] - 15 * ps, 0.0);
            second.add(rising[k] + 15 * ps, vdd);
        }
        if (k == 3) {
            second.add(rising[k] + 40 * ps, vdd);
            second.add(rising[k] + 45 * ps, 0.55);
            second.add(rising[k] + 50 * ps, vdd);
        }
        second.add(rising[k] + 85 * ps, vdd);
        second.add(rising[k] + 115 * ps, bottom);
        if (k == 8) {
            second.add(rising[k] + 130 * ps, bottom);
            second.add(rising[k] + 150 * ps, vdd);
            second.add(rising[k] + 160 * ps, vdd);
            second.add(rising[k] + 185 * ps, 0.0);
        }
    }
    write_waves(file("runts.txt"), {"p0", "p45"}, uniform_grid(4.2 * ns, 1 * ps), {first, second});

    Result result = run("runts --low 0.2 --high 0.5 --min-freq 2e9 " + file("runts.txt"));
    near("runts one of each", figure("runts", result, "runt_pulses"), 2, 0);
    Result wide = run("runts --low 0.25 --high 0.45 --min-freq 2e9 " + file("runts.txt"));
    near("runts one of each, narrow band", figure("runts narrow", wide, "runt_pulses"), 2, 0);
    Result after = run("runts --low 0.2 --high 0.5 --min-freq 2e9 --from 2e-9 " + file("runts.txt"));
    near("runts after --from", figure("runts from", after, "runt_pulses"), 0, 0);
    Result tight = run("runts --low 0.2 --high 0.6 --min-freq 2e9 " + file("runts.txt"));
    near("runts with the dip counted", figure("runts dip", tight, "runt_pulses"), 3, 0);
}

// full-swing edge rate

// four phases of a 200 ps clock, quiet from pause_from to pause_to in the phases from first_paused on
std::vector<Wave> four_phases(double pause_from, double pause_to, int first_paused = 0)
{
    std::vector<Wave> waves;
    for (int i = 0; i < 4; ++i) {
        std::vector<double> rising;
        for (int k = 0; k < 22; ++k) {
            double t = 20 * ps + i * 50 * ps + k * 200 * ps;
            if (i < first_paused || t < pause_from || t >= pause_to)
                rising.push_back(t);
        }
        waves.push_back(pulses(rising, 25 * ps, [](std::size_t) { return 100 * ps; }));
    }
    return waves;
}

// a pulse to top volts centred on at, which must lie in a low stretch at least 20 ps from any corner
Wave with_pulse(const Wave& wave, double at, double top)
{
    Wave out;
    bool added = false;
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (!added && wave.time[i] > at) {
            out.add(at - 20 * ps, 0.0);
            out.add(at - 5 * ps, top);
            out.add(at + 5 * ps, top);
            out.add(at + 20 * ps, 0.0);
            added = true;
        }
        out.add(wave.time[i], wave.value[i]);
    }
    return out;
}

void write_phases(const std::string& name, const std::vector<Wave>& waves)
{
    write_waves(file(name), {"p0", "p90", "p180", "p270"}, uniform_grid(4.2 * ns, 1 * ps), waves);
}

void test_edge_rate()
{
    const std::string runts = "runts --low 0.2 --high 0.5 ";
    const std::string quadrature = "quadrature --columns p0,p90,p180,p270 --level 0.35 --low 0.2 --high 0.5 ";

    write_phases("clock.txt", four_phases(1, 1));
    near("clean clock no runts", figure("clean", run(runts + "--min-freq 2e9 " + file("clock.txt")), "runt_pulses"), 0, 0);
    near("clean clock just inside the rate",
         figure("clean tight", run(runts + "--min-freq 4.9e9 " + file("clock.txt")), "runt_pulses"), 0, 0);
    must_fail("clean clock just outside the rate", runts + "--min-freq 5.1e9 " + file("clock.txt"));
    near("clean clock quadrature", figure("clean quadrature", run(quadrature + "--min-freq 2e9 " + file("clock.txt")),
         "quadrature_deg"), 0, 0.01);
    must_fail("quadrature just outside the rate", quadrature + "--min-freq 5.1e9 " + file("clock.txt"));

    std::vector<Wave> glitch = four_phases(1, 1);
    glitch[1] = with_pulse(glitch[1], 2220 * ps, 0.4);
    write_phases("glitch.txt", glitch);
    near("one runt between edges", figure("glitch", run(runts + "--min-freq 4.9e9 " + file("glitch.txt")), "runt_pulses"), 1, 0);

    // the runt takes the place of one p90 edge, leaving a 400 ps gap between full-swing edges
    std::vector<Wave> replaced = four_phases(2050 * ps, 2100 * ps);
    replaced[1] = with_pulse(replaced[1], 2070 * ps, 0.4);
    write_phases("replaced.txt", replaced);
    near("one runt in place of an edge", figure("replaced", run(runts + "--min-freq 2e9 " + file("replaced.txt")), "runt_pulses"), 1, 0);
    must_fail("runt in place of an edge, gap over the rate", runts + "--min-freq 3e9 " + file("replaced.txt"));

    const double flat_level[4] = {0.0, vdd, mid, 0.1};
    write_table(file("flat.txt"), {"p0", "p90", "p180", "p270"}, uniform_grid(4.2 * ns, 1 * ps),
                {[&](double) { return flat_level[0]; }, [&](double) { return flat_level[1]; },
                 [&](double) { return flat_level[2]; }, [&](double) { return flat_level[3]; }});
    must_fail("runts on flat columns", runts + "--min-freq 2e9 " + file("flat.txt"));
    must_fail("quadrature on flat columns", quadrature + "--min-freq 2e9 " + file("flat.txt"));

    std::vector<Wave> stuck = four_phases(1, 1);
    stuck[2] = Wave();
    stuck[2].add(0.0, vdd);
    stuck[2].add(4.2 * ns, vdd);
    write_phases("stuck.txt", stuck);
    must_fail("runts with p180 stuck high", runts + "--min-freq 2e9 " + file("stuck.txt"));
    must_fail("quadrature with p180 stuck high", quadrature + "--min-freq 2e9 " + file("stuck.txt"));

    // p90 crosses the level every cycle but misses one threshold
    std::vector<Wave> short_swing = four_phases(1, 1);
    for (double& value : short_swing[1].value)
        value = 0.3 + value * 0.4 / vdd;
    write_phases("high-swing.txt", short_swing);
    must_fail("runts with p90 never below VL", runts + "--min-freq 2e9 " + file("high-swing.txt"));
    must_fail("quadrature with p90 never below VL", quadrature + "--min-freq 2e9 " + file("high-swing.txt"));
    short_swing = four_phases(1, 1);
    for (double& value : short_swing[1].value)
        value *= 0.45 / vdd;
    write_phases("low-swing.txt", short_swing);
    must_fail("quadrature with p90 never at VH", quadrature + "--min-freq 2e9 " + file("low-swing.txt"));

    write_phases("stopped.txt", four_phases(1 * ns, 1));
    must_fail("runts on a clock that stops at 1 ns", runts + "--min-freq 2e9 " + file("stopped.txt"));
    must_fail("quadrature on a clock that stops at 1 ns", quadrature + "--min-freq 2e9 " + file("stopped.txt"));

    write_phases("one-stopped.txt", four_phases(1 * ns, 1, 3));
    must_fail("runts with p270 stopped at 1 ns", runts + "--min-freq 2e9 " + file("one-stopped.txt"));
    must_fail("quadrature with p270 stopped at 1 ns", quadrature + "--min-freq 2e9 " + file("one-stopped.txt"));

    write_phases("paused.txt", four_phases(1.5 * ns, 2.5 * ns));
    must_fail("runts over a pause", runts + "--min-freq 2e9 " + file("paused.txt"));
    near("runts after a pause", figure("paused", run(runts + "--min-freq 2e9 --from 2.4e-9 " + file("paused.txt")),
         "runt_pulses"), 0, 0);
    near("quadrature after a pause", figure("paused quadrature",
         run(quadrature + "--min-freq 2e9 --from 2.4e-9 " + file("paused.txt")), "quadrature_deg"), 0, 0.01);

    write_phases("late.txt", four_phases(0, 3 * ns));
    must_fail("runts on a clock that starts at 3 ns", runts + "--min-freq 2e9 " + file("late.txt"));
    near("runts from the late start", figure("late", run(runts + "--min-freq 2e9 --from 2.9e-9 " + file("late.txt")),
         "runt_pulses"), 0, 0);

    must_fail("runts from past the end", runts + "--min-freq 2e9 --from 5e-9 " + file("clock.txt"));
    must_fail("runts without a rate", runts + file("clock.txt"));
    must_fail("runts with a zero rate", runts + "--min-freq 0 " + file("clock.txt"));
    must_fail("runts with a negative rate", runts + "--min-freq -2e9 " + file("clock.txt"));
    must_fail("runts with a garbled rate", runts + "--min-freq 2e9x " + file("clock.txt"));
    must_fail("quadrature without a rate", quadrature + file("clock.txt"));
    must_fail("quadrature without thresholds",
              "quadrature --columns p0,p90,p180,p270 --level 0.35 --min-freq 2e9 " + file("clock.txt"));
}

// lock

struct LockPlan {
    std::vector<double> errors_ps;
    std::map<int, int> edges_added;
};

void write_lock(const std::string& name, const LockPlan& plan)
{
    const double ref_period = 4 * ns;
    const int ratio = 20;
    const int cycles = static_cast<int>(plan.errors_ps.size()) + 2;
    std::vector<double> ref, fb, clk;
    for (int k = 0; k < cycles; ++k)
        ref.push_back(1 * ns + k * ref_period);
    for (std::size_t k = 0; k < plan.errors_ps.size(); ++k)
        fb.push_back(ref[k + 1] + plan.errors_ps[k] * ps);

    for (int k = 0; k + 1 < cycles; ++k) {
        auto added = plan.edges_added.find(k);
        int count = ratio + (added == plan.edges_added.end() ? 0 : added->second);
        for (int j = 0; j < count; ++j)
            clk.push_back(ref[k] + 37 * ps + j * ref_period / count);
    }

    std::vector<Wave> waves{half_duty(ref, 25 * ps),
                            pulses(fb, 25 * ps, [](std::size_t) { return 2 * ns; }),
                            half_duty(clk, 20 * ps)};
    double stop = ref.back() + 2.5 * ns;
    write_waves(file(name), {"ref", "v(xdut.fb)", "v(xdut.p0)"}, corner_grid(waves, stop), waves);
}

std::vector<double> settling(const std::vector<double>& last_ten, double first, double second = 45)
{
    std::vector<double> errors{first, second, -22, 12, -11, 6, -3, 2, 1, -2, 3, 1, 0.5, -1};
    errors.insert(errors.end(), last_ten.begin(), last_ten.end());
    return errors;
}

void test_lock()
{
    const std::vector<double> last_ten{2, -7.5, 3, 1, -1, 4, 0.5, -2, 1, 3};
    std::vector<double> reversed(last_ten.rbegin(), last_ten.rend());
    const std::string options = "--ref ref --fb fb --clk p0 --ratio 20 --level 0.35 ";

    write_lock("lock.txt", {settling(last_ten, 80), {{20, 1}}});
    Result result = run("lock " + options + file("lock.txt"));
    near("lock error last ten", figure("lock", result, "lock_error_ps"), 7.5, 0.01);
    near("lock count error", figure("lock", result, "count_error"), 1, 0);
    near("lock correction sign", figure("lock", result, "correction_sign"), 1, 0);
    near("lock first error", figure("lock", result, "phase_error_first_ps"), 80, 0.01);
    near("lock settle cycles", figure("lock", result, "settle_cycles"), 5, 0);

    write_lock("lock-wrong.txt", {settling(reversed, 80, 95), {}});
    Result wrong = run("lock " + options + file("lock-wrong.txt"));
    near("lock error reversed", figure("lock wrong", wrong, "lock_error_ps"), 7.5, 0.01);
    near("lock count clean", figure("lock wrong", wrong, "count_error"), 0, 0);
    near("lock wrong correction", figure("lock wrong", wrong, "correction_sign"), 0, 0);

    std::vector<double> positive = last_ten;
    positive[9] = 8.5;
    write_lock("lock-early.txt", {settling(positive, -80), {{16, 1}}});
    Result early = run("lock " + options + file("lock-early.txt"));
    near("lock error positive last", figure("lock early", early, "lock_error_ps"), 8.5, 0.01);
    near("lock early correction", figure("lock early", early, "correction_sign"), 1, 0);
    near("lock early first error", figure("lock early", early, "phase_error_first_ps"), -80, 0.01);
    near("lock count with ratio 19", figure("lock early",
         run("lock --ref ref --fb fb --clk p0 --ratio 19 --level 0.35 " + file("lock-early.txt")),
         "count_error"), 11, 0);
    near("lock count with ratio 21", figure("lock early",
         run("lock --ref ref --fb fb --clk p0 --ratio 21 --level 0.35 " + file("lock-early.txt")),
         "count_error"), 9, 0);

    Result trace = run("phase-trace --ref ref --fb fb --level 0.35 " + file("lock-early.txt"));
    near("phase-trace first error", figure("phase-trace", trace, "phase_error_ps_0"), -80, 0.01);
    must_fail("phase-trace missing column", "phase-trace --ref ref --fb nothing --level 0.35 " + file("lock-early.txt"));

    write_lock("lock-early-wrong.txt", {settling(last_ten, -80, -95), {}});
    Result early_wrong = run("lock " + options + file("lock-early-wrong.txt"));
    near("lock early wrong correction", figure("lock early wrong", early_wrong, "correction_sign"), 0, 0);

    std::vector<double> unsettled = last_ten;
    unsettled[9] = 12;
    write_lock("lock-unsettled.txt", {settling(unsettled, 80), {}});
    Result unsettled_result = run("lock " + options + file("lock-unsettled.txt"));
    near("lock unsettled error", figure("lock unsettled", unsettled_result, "lock_error_ps"), 12, 0.01);
    check("lock unsettled has no settle cycles", !unsettled_result.figures.count("settle_cycles"), "settle_cycles printed");

    // seven cycles of the last ten a clk edge long, then short
    std::map<int, int> long_cycles, short_cycles;
    for (int k = 16; k < 23; ++k) {
        long_cycles[k] = 1;
        short_cycles[k] = -1;
    }
    write_lock("lock-fast.txt", {settling(last_ten, 80), long_cycles});
    near("lock count seven over", figure("lock fast", run("lock " + options + file("lock-fast.txt")), "count_error"), 7, 0);
    write_lock("lock-slow.txt", {settling(last_ten, 80), short_cycles});
    near("lock count seven under", figure("lock slow", run("lock " + options + file("lock-slow.txt")), "count_error"), 7, 0);

    const double cases[4][4] = {{30, 15.7, 5, 1}, {30, 44, 20, 0}, {-30, -15.7, -5, 1}, {-30, -44, -20, 0}};
    for (const auto& sign_case : cases) {
        std::vector<double> errors{sign_case[0], sign_case[1], sign_case[2]};
        errors.insert(errors.end(), last_ten.begin(), last_ten.end());
        write_lock("lock-sign.txt", {errors, {}});
        std::ostringstream name;
        name << "lock correction " << sign_case[0] << " to " << sign_case[1];
        near(name.str(), figure(name.str(), run("lock " + options + file("lock-sign.txt")), "correction_sign"),
             sign_case[3], 0);
    }
}

// settling(), one more error under 10 ps, which holds at comparison 15, then the ten judged after it
std::vector<double> held_trace(const std::vector<double>& after, double extra = 30)
{
    std::vector<double> errors = settling({2}, 80);
    errors.insert(errors.end(), after.begin(), after.end());
    if (extra != 0)
        errors.push_back(extra);
    return errors;
}

void test_lock_hold()
{
    const std::string options = "--ref ref --fb fb --clk p0 --ratio 20 --level 0.35 --hold-by 40 ";
    std::vector<double> rising;
    for (int k = 0; k < 10; ++k)
        rising.push_back(-8.5 + 2 * k);
    std::vector<double> falling(rising.rbegin(), rising.rend());

    // an extra clk edge before the hold and one inside the judged ten
    write_lock("hold.txt", {held_trace(rising), {{3, 1}, {20, 1}}});
    Result result = run("lock " + options + file("hold.txt"));
    near("hold comparison", figure("hold", result, "hold_comparison"), 15, 0);
    near("hold error over the ten after, not the last ten", figure("hold", result, "lock_error_ps"), 9.5, 0.01);
    near("hold slope rising", figure("hold", result, "lock_slope_ps_per_cycle"), 2, 0.01);
    near("hold count over the ten after", figure("hold", result, "count_error"), 1, 0);
    near("hold not missed", figure("hold", result, "hold_missed"), 0, 0);
    near("hold first error", figure("hold", result, "phase_error_first_ps"), 80, 0.01);
    near("hold comparisons", figure("hold", result, "comparisons"), 26, 0);

    write_lock("hold-falling.txt", {held_trace(falling), {}});
    Result down = run("lock " + options + file("hold-falling.txt"));
    near("hold error falling", figure("hold falling", down, "lock_error_ps"), 9.5, 0.01);
    near("hold slope falling", figure("hold falling", down, "lock_slope_ps_per_cycle"), -2, 0.01);
    near("hold count clean", figure("hold falling", down, "count_error"), 0, 0);

    std::vector<double> negative(10, 1.0);
    negative[2] = -9.25;
    negative[7] = 8.75;
    write_lock("hold-negative.txt", {held_trace(negative), {}});
    near("hold error negative first", figure("hold negative",
         run("lock " + options + file("hold-negative.txt")), "lock_error_ps"), 9.25, 0.01);
    std::reverse(negative.begin(), negative.end());
    write_lock("hold-negative-last.txt", {held_trace(negative), {}});
    near("hold error negative last", figure("hold negative last",
         run("lock " + options + file("hold-negative-last.txt")), "lock_error_ps"), 9.25, 0.01);

    // an error after the hold beyond the limit is judged, though the hold's own ten were under it
    std::vector<double> escaped(10, 1.0);
    escaped[3] = 12;
    write_lock("hold-escaped.txt", {held_trace(escaped), {}});
    near("hold error after the stop rule", figure("hold escaped",
         run("lock " + options + file("hold-escaped.txt")), "lock_error_ps"), 12, 0.01);

    // a count error inside the first window puts the hold five comparisons later
    write_lock("hold-count.txt", {held_trace(std::vector<double>(16, 1.0)), {{10, 1}}});
    Result late = run("lock " + options + file("hold-count.txt"));
    near("hold after a wrong count", figure("hold count", late, "hold_comparison"), 21, 0);
    near("hold after a wrong count error", figure("hold count", late, "lock_error_ps"), 1, 0.01);

    // a hold at comparison 15 misses a deadline of 14 and meets one of 15
    Result missed = run("lock --ref ref --fb fb --clk p0 --ratio 20 --level 0.35 --hold-by 14 " + file("hold.txt"));
    near("hold missed", figure("hold missed", missed, "hold_missed"), 1, 0);
    near("hold missed judges every comparison", figure("hold missed", missed, "lock_error_ps"), 80, 0.01);
    check("hold missed has no hold comparison", !missed.figures.count("hold_comparison"), "hold_comparison printed");
    check("hold missed says why", missed.err.find("no hold") != std::string::npos, missed.err);
    near("hold at the deadline", figure("hold deadline",
         run("lock --ref ref --fb fb --clk p0 --ratio 20 --level 0.35 --hold-by 15 " + file("hold.txt")),
         "hold_comparison"), 15, 0);

    // short of the ten after the hold, or of the deadline: no lock figures yet
    write_lock("hold-short.txt", {held_trace(std::vector<double>(9, 1.0), 0), {}});
    Result short_trace = run("lock " + options + file("hold-short.txt"));
    near("hold short comparison", figure("hold short", short_trace, "hold_comparison"), 15, 0);
    check("hold short has no lock error", !short_trace.figures.count("lock_error_ps"), "lock_error_ps printed");
    write_lock("hold-none.txt", {std::vector<double>(20, 15.0), {}});
    Result none = run("lock " + options + file("hold-none.txt"));
    near("no hold yet", figure("no hold", none, "comparisons"), 20, 0);
    check("no hold yet has no lock error", !none.figures.count("lock_error_ps"), "lock_error_ps printed");

    must_fail("hold by fewer than ten", "lock --ref ref --fb fb --clk p0 --ratio 20 --level 0.35 --hold-by 9 " +
              file("hold.txt"));
    must_fail("hold by garbled", "lock --ref ref --fb fb --clk p0 --ratio 20 --level 0.35 --hold-by 4x " +
              file("hold.txt"));
    must_fail("hold with a missing clk", "lock --ref ref --fb fb --clk p90 --ratio 20 --level 0.35 --hold-by 40 " +
              file("hold.txt"));
    must_fail("hold on a missing file", "lock " + options + file("absent.txt"));
}

void test_correction_sign()
{
    using iliq::correction_sign;
    near("late error shrinks", correction_sign({30, 15.7, 5}), 1, 0);
    near("late error grows", correction_sign({30, 44, 5}), 0, 0);
    near("early error shrinks", correction_sign({-30, -15.7, -5}), 1, 0);
    near("early error grows", correction_sign({-30, -44, -5}), 0, 0);
    near("late error held", correction_sign({30, 30, 5}), 0, 0);
    near("late error overshoots less", correction_sign({30, -29, 5}), 1, 0);
    near("late error overshoots more", correction_sign({30, -31, 5}), 0, 0);
    near("early error overshoots less", correction_sign({-30, 29, -5}), 1, 0);
    near("early error overshoots more", correction_sign({-30, 31, -5}), 0, 0);
    near("late error overshoots at the third", correction_sign({30, 15.7, -31}), 0, 0);
    near("late error returns at the third", correction_sign({30, 15.7, 31}), 0, 0);
    near("early error returns at the third", correction_sign({-30, -15.7, -31}), 0, 0);
    near("early error overshoots at the third", correction_sign({-30, -15.7, 31}), 0, 0);
    near("fourth comparison not judged", correction_sign({30, 15.7, 5, 60}), 1, 0);
    near("no first error", correction_sign({0, 0, 0}), 0, 0);

    bool refused = false;
    try {
        correction_sign({30, 15.7});
    } catch (const iliq::MeasError&) {
        refused = true;
    }
    check("correction sign needs three comparisons", refused);
}

// worst-of picks

void test_worst_of()
{
    using iliq::worst_magnitude;
    using iliq::worst_quadrature_error;
    near("worst magnitude negative middle", worst_magnitude({2, -7.5, 4}), 7.5, 0);
    near("worst magnitude positive first", worst_magnitude({7.5, -2, 4}), 7.5, 0);
    near("worst magnitude positive last", worst_magnitude({-4, 2, 7.5}), 7.5, 0);
    near("worst magnitude negative last", worst_magnitude({4, 2, -7.5}), 7.5, 0);
    near("quadrature worst first", worst_quadrature_error({0, 96, 182, 271}), 6, 1e-9);
    near("quadrature worst last", worst_quadrature_error({0, 89, 178, 264}), 6, 1e-9);
    near("quadrature worst low", worst_quadrature_error({0, 84, 181, 271}), 7, 1e-9);
    near("quadrature worst short", worst_quadrature_error({0, 84, 176, 268}), 6, 1e-9);
    near("quadrature exact", worst_quadrature_error({0, 90, 180, 270}), 0, 1e-9);

    auto long_first = iliq::period_stats({0, 205, 400, 600, 800});
    auto long_last = iliq::period_stats({0, 200, 400, 600, 805});
    near("period spread long first", long_first.peak_to_peak, 10, 1e-9);
    near("period spread long last", long_last.peak_to_peak, 5, 1e-9);
    auto short_first = iliq::period_stats({0, 190, 390, 590, 795});
    near("period spread short first", short_first.peak_to_peak, 15, 1e-9);
}

// bad input

void test_failures()
{
    write_table(file("good.txt"), {"p0"}, uniform_grid(2 * ns, 1 * ps),
                {[](double t) { return mid + mid * std::sin(2 * pi * 5e9 * t); }});
    Result good = run("freq --column p0 --level 0.35 " + file("good.txt"));
    near("good file", figure("good", good, "freq_ghz"), 5.0, 1e-4);

    must_fail("missing file", "freq --column p0 --level 0.35 " + file("absent.txt"));
    must_fail("missing column", "freq --column p45 --level 0.35 " + file("good.txt"));

    std::string text = slurp(file("good.txt"));
    std::size_t row = text.find('\n', text.size() / 2) + 1;
    std::size_t field = text.find_first_not_of(' ', text.find(' ', text.find_first_not_of(' ', row)));
    std::string garbled = text;
    garbled.replace(field, 3, "3.x");
    std::ofstream(file("garbled.txt")) << garbled;
    must_fail("garbled number", "freq --column p0 --level 0.35 " + file("garbled.txt"));
    must_fail("garbled number, period jitter", "period-jitter --column p0 --level 0.35 " + file("garbled.txt"));
    must_fail("garbled number, period jitter of columns", "period-jitter --columns p0 --level 0.35 " + file("garbled.txt"));
    must_fail("garbled number, spur", "spur --column p0 --level 0.35 --fref 250e6 " + file("garbled.txt"));
    must_fail("garbled number, quadrature", "quadrature --columns p0,p0,p0,p0 --level 0.35 " + swing + file("garbled.txt"));
    must_fail("garbled number, power", "power --column p0 --vdd 0.7 --from 0 --to 1e-9 " + file("garbled.txt"));
    must_fail("missing file, period jitter", "period-jitter --column p0 --level 0.35 " + file("absent.txt"));
    must_fail("missing file, spur", "spur --column p0 --level 0.35 --fref 250e6 " + file("absent.txt"));
    must_fail("missing file, quadrature", "quadrature --columns p0,p0,p0,p0 --level 0.35 " + swing + file("absent.txt"));
    must_fail("missing column, period jitter", "period-jitter --column p90 --level 0.35 " + file("good.txt"));

    std::string extra = text;
    extra.insert(text.find('\n', row), " 0.1");
    std::ofstream(file("extra.txt")) << extra;
    must_fail("extra field", "freq --column p0 --level 0.35 " + file("extra.txt"));

    // a repeated time point keeps its last row, so a wild first copy must not change the answer
    std::string line = text.substr(row, text.find('\n', row) + 1 - row);
    std::string wild = line;
    std::size_t value = wild.find_first_not_of(' ', wild.find(' ', wild.find_first_not_of(' ')));
    wild.replace(value, wild.find_first_of(" \n", value) - value, "5.00000000e+00");
    std::string repeated = text;
    repeated.insert(row, wild);
    std::ofstream(file("repeated.txt")) << repeated;
    near("repeated time keeps the last row", figure("repeated", run("freq --column p0 --level 0.35 " + file("repeated.txt")), "freq_ghz"), 5.0, 1e-4);

    std::string backwards = text;
    backwards.replace(backwards.find_first_not_of(' ', row), 1, "9");
    std::ofstream(file("backwards.txt")) << backwards;
    must_fail("time not rising", "freq --column p0 --level 0.35 " + file("backwards.txt"));

    std::ofstream(file("headless.txt")) << text.substr(text.find('\n') + 1);
    must_fail("no header", "freq --column p0 --level 0.35 " + file("headless.txt"));

    must_fail("no crossings", "freq --column p0 --level 0.9 " + file("good.txt"));
    must_fail("too few for jitter", "period-jitter --column p0 --level 0.35 --from 1.7e-9 " + file("good.txt"));
    must_fail("spur under one period", "spur --column p0 --level 0.35 --fref 250e6 " + file("good.txt"));
    must_fail("lock too short", "lock --ref p0 --fb p0 --clk p0 --ratio 1 --level 0.35 --from 1.5e-9 "
              + file("good.txt"));
    must_fail("unknown option", "freq --column p0 --lvl 0.35 " + file("good.txt"));
    must_fail("bad option value", "freq --column p0 --level 0.3q " + file("good.txt"));
    must_fail("three phases", "quadrature --columns p0,p0,p0 --level 0.35 " + swing + file("good.txt"));
    must_fail("unknown command", "phase --column p0 " + file("good.txt"));
}

}

// model against transistors after a placed step

void test_step()
{
    using iliq::step_error;
    const std::vector<double> transistors{-30, -20, -10, -5};

    // the worst difference, 4 ps, sits last and then second, so the pick is tried in both orders
    iliq::StepError last = step_error(transistors, {-30, -17, -10, -9, 50});
    near("step worst last", last.percent, 100.0 * 4 / 30, 1e-9);
    near("step worst last index", last.worst, 3, 0);
    iliq::StepError second = step_error(transistors, {-30, -16, -10, -8});
    near("step worst second", second.percent, 100.0 * 4 / 30, 1e-9);
    near("step worst second index", second.worst, 1, 0);
    near("step share of a late step", step_error({30, 20, 10}, {30, 23, 10}).percent, 10, 1e-9);
    near("step with the sign swapped", step_error(transistors, {30, 20, 10, 5}).percent, 200, 1e-9);
    near("step size", last.step, 30, 0);

    bool short_model = false, no_step = false, too_few = false;
    try { step_error(transistors, {-30, -20, -10}); } catch (const std::exception&) { short_model = true; }
    try { step_error({0.5e-12, 1, 2}, {0, 1, 2}); } catch (const std::exception&) { no_step = true; }
    try { step_error({-30, -20}, {-30, -20}); } catch (const std::exception&) { too_few = true; }
    check("step with a short model fails", short_model);
    check("step with no step fails", no_step);
    check("step with two comparisons fails", too_few);

    // through the command: the transistor errors from the waves, the model's from a file in ps
    write_lock("step.txt", {{-30, -20, -10, -5}, {}});
    const std::string options = "step-compare --ref ref --fb fb --level 0.35 ";
    write_numbers("step-model.txt", {"-30", "-17", "-10", "-9", "-2"});
    Result result = run(options + "--model " + file("step-model.txt") + " " + file("step.txt"));
    near("step-compare percent", figure("step-compare", result, "step_error_pct"), 100.0 * 4 / 30, 0.01);
    near("step-compare worst", figure("step-compare", result, "step_worst_comparison"), 3, 0);
    near("step-compare step", figure("step-compare", result, "step_ps"), 30, 0.01);
    near("step-compare comparisons", figure("step-compare", result, "step_comparisons"), 4, 0);

    write_numbers("step-garbled.txt", {"-30", "-17x", "-10", "-9"});
    write_numbers("step-blank.txt", {"-30", "", "-10", "-9"});
    write_numbers("step-short.txt", {"-30", "-17", "-10"});
    must_fail("step-compare with a garbled model line", options + "--model " + file("step-garbled.txt") + " " + file("step.txt"));
    must_fail("step-compare with a blank model line", options + "--model " + file("step-blank.txt") + " " + file("step.txt"));
    must_fail("step-compare with a short model", options + "--model " + file("step-short.txt") + " " + file("step.txt"));
    must_fail("step-compare with no model file", options + "--model " + file("step-none.txt") + " " + file("step.txt"));
    must_fail("step-compare without --model", options + file("step.txt"));
}

// bang-bang phase detector

struct BbpdPlan {
    std::vector<double> phases_ps;
    std::vector<double> pin_ps;
    std::vector<int> late;
    std::vector<double> delay_ps;
    std::vector<double> held_ps;
    double stop_after_last = 4 * ns;
};

const double bbpd_idle_current = 5e-6;
const double bbpd_pulse_current = 200e-6;
const double bbpd_pulse_charge = bbpd_pulse_current * 52 * ps;

// ref edges every 4 ns from 3.02 ns, fb edges at the pin phases, late moving delay_ps after each fb
// edge whose decision differs from the last; held_ps > 0 makes late fall back after that long
std::string write_bbpd(const std::string& name, const BbpdPlan& plan)
{
    std::vector<double> ref, fb;
    for (std::size_t k = 0; k < plan.pin_ps.size(); ++k) {
        ref.push_back(3.02 * ns + k * 4 * ns);
        fb.push_back(ref.back() + plan.pin_ps[k] * ps);
    }

    Wave late;
    late.add(0.0, 0.0);
    int level = 0;
    for (std::size_t k = 0; k < fb.size(); ++k) {
        double move = fb[k] + plan.delay_ps[k] * ps;
        if (plan.late[k] != level) {
            late.add(move - 5 * ps, level * vdd);
            late.add(move + 5 * ps, plan.late[k] * vdd);
            level = plan.late[k];
        }
        if (!plan.held_ps.empty() && plan.held_ps[k] > 0) {
            late.add(move - 5 * ps, 0.0);
            late.add(move + 5 * ps, vdd);
            late.add(move + plan.held_ps[k] * ps - 5 * ps, vdd);
            late.add(move + plan.held_ps[k] * ps + 5 * ps, 0.0);
        }
    }

    Wave supply;
    supply.add(0.0, bbpd_idle_current);
    for (double edge : fb) {
        supply.add(edge, bbpd_idle_current);
        supply.add(edge + 2 * ps, bbpd_idle_current + bbpd_pulse_current);
        supply.add(edge + 52 * ps, bbpd_idle_current + bbpd_pulse_current);
        supply.add(edge + 54 * ps, bbpd_idle_current);
    }

    std::vector<Wave> waves{half_duty(ref, 25 * ps), pulses(fb, 25 * ps, [](std::size_t) { return 400 * ps; }),
                            late, supply};
    double stop = fb.back() + plan.stop_after_last;
    write_waves(file(name), {"v(refp)", "v(fbp)", "v(late)", "i(vsup)"}, corner_grid(waves, stop), waves);

    std::ostringstream phases;
    for (std::size_t k = 0; k < plan.phases_ps.size(); ++k)
        phases << (k ? "," : "") << plan.phases_ps[k];
    return phases.str();
}

double bbpd_power_uw(const BbpdPlan& plan)
{
    double stop = 3.02 * ns + (plan.pin_ps.size() - 1) * 4 * ns + plan.pin_ps.back() * ps + plan.stop_after_last;
    return vdd * (bbpd_idle_current + plan.pin_ps.size() * bbpd_pulse_charge / stop) * 1e6;
}

// the 5 ps pair sits inside the sweep, so a later fb edge times the read at +5 ps
const std::vector<double> bbpd_sweep_phases{-1800, 1800, -1200, 1200, -600, 600, -5, 5, -100, 100, -20, 20};

// a source skew of 15 and 17 ps in turn, late rising 25 ps and falling 41 ps after fb, and late at
// +5 ps rising but falling back before the next fb edge
BbpdPlan bbpd_sweep_plan()
{
    BbpdPlan plan;
    plan.phases_ps = bbpd_sweep_phases;
    for (std::size_t k = 0; k < plan.phases_ps.size(); ++k) {
        double phase = plan.phases_ps[k];
        plan.pin_ps.push_back(phase - (k % 2 ? 17 : 15));
        plan.late.push_back(phase > 0 && phase != 5);
        plan.delay_ps.push_back(phase > 0 ? 25 : 41);
        plan.held_ps.push_back(phase == 5 ? 300 : 0);
    }
    return plan;
}

const std::string bbpd_columns = "--ref refp --fb fbp --late late --level 0.35 ";
const std::string bbpd_sweep_options = "bbpd-sweep " + bbpd_columns + "--supply 'i(vsup)' --vdd 0.7 ";

void test_bbpd_sweep()
{
    BbpdPlan plan = bbpd_sweep_plan();
    std::string phases = write_bbpd("bbpd-sweep.txt", plan);
    Result result = run(bbpd_sweep_options + "--phases " + phases + " " + file("bbpd-sweep.txt"));
    for (double phase : bbpd_sweep_phases) {
        std::ostringstream name;
        name << "late_" << (phase < 0 ? "m" : "p") << std::fabs(phase) << "ps";
        near("bbpd-sweep " + name.str(), figure("bbpd-sweep", result, name.str()), phase > 5, 0);
    }
    near("bbpd-sweep pin phase -1800", figure("bbpd-sweep", result, "pin_phase_m1800ps"), -1815, 0.01);
    near("bbpd-sweep pin phase +1800", figure("bbpd-sweep", result, "pin_phase_p1800ps"), 1783, 0.01);
    near("bbpd-sweep pin phase +5", figure("bbpd-sweep", result, "pin_phase_p5ps"), -12, 0.01);
    near("bbpd-sweep wrong signs", figure("bbpd-sweep", result, "wrong_signs"), 0, 0);
    near("bbpd-sweep clock to late", figure("bbpd-sweep", result, "clk_to_late_ps"), (5 * 25 + 4 * 41) / 9.0, 0.01);
    near("bbpd-sweep skew", figure("bbpd-sweep", result, "skew_ps"), 16, 0.01);
    near("bbpd-sweep power", figure("bbpd-sweep", result, "bbpd_power_uw"), bbpd_power_uw(plan), 1e-4);
    check("bbpd-sweep prints 28 lines", result.figures.size() == 28);

    // one wrong point, early side then late side, and every sign swapped
    BbpdPlan early_wrong = bbpd_sweep_plan();
    early_wrong.late[4] = 1;
    phases = write_bbpd("bbpd-early-wrong.txt", early_wrong);
    near("bbpd-sweep late at -600", figure("bbpd early wrong", run(bbpd_sweep_options + "--phases " + phases + " "
         + file("bbpd-early-wrong.txt")), "wrong_signs"), 1, 0);
    BbpdPlan late_wrong = bbpd_sweep_plan();
    late_wrong.late[9] = 0;
    phases = write_bbpd("bbpd-late-wrong.txt", late_wrong);
    near("bbpd-sweep early at +100", figure("bbpd late wrong", run(bbpd_sweep_options + "--phases " + phases + " "
         + file("bbpd-late-wrong.txt")), "wrong_signs"), 1, 0);
    BbpdPlan swapped = bbpd_sweep_plan();
    for (int& late : swapped.late)
        late = !late;
    swapped.held_ps.assign(swapped.held_ps.size(), 0);
    phases = write_bbpd("bbpd-swapped.txt", swapped);
    near("bbpd-sweep every sign swapped", figure("bbpd swapped", run(bbpd_sweep_options + "--phases " + phases + " "
         + file("bbpd-swapped.txt")), "wrong_signs"), 10, 0);

    BbpdPlan slow = bbpd_sweep_plan();
    slow.delay_ps[9] = 1200;
    phases = write_bbpd("bbpd-slow.txt", slow);
    must_fail("bbpd-sweep with late 1.2 ns after fb", bbpd_sweep_options + "--phases " + phases + " " + file("bbpd-slow.txt"));

    BbpdPlan stuck = bbpd_sweep_plan();
    for (int& late : stuck.late)
        late = 0;
    stuck.held_ps.assign(stuck.held_ps.size(), 0);
    phases = write_bbpd("bbpd-stuck.txt", stuck);
    must_fail("bbpd-sweep with late stuck early", bbpd_sweep_options + "--phases " + phases + " " + file("bbpd-stuck.txt"));

    BbpdPlan cut = bbpd_sweep_plan();
    cut.stop_after_last = 1 * ns;
    phases = write_bbpd("bbpd-cut.txt", cut);
    must_fail("bbpd-sweep with the last read past the end", bbpd_sweep_options + "--phases " + phases + " " + file("bbpd-cut.txt"));
}

void test_bbpd_flip()
{
    // nine probes after each preset, ascending and then descending
    const std::vector<double> probes{-100, -75, -50, -25, 0, 25, 50, 75, 100};
    for (int order = 0; order < 2; ++order) {
        for (double preset : {-1800.0, 1800.0}) {
            BbpdPlan plan;
            for (std::size_t i = 0; i < probes.size(); ++i) {
                double probe = order ? probes[probes.size() - 1 - i] : probes[i];
                for (double phase : {preset, probe}) {
                    plan.phases_ps.push_back(phase);
                    plan.pin_ps.push_back(phase - 16);
                    plan.late.push_back(phase >= 0);
                    plan.delay_ps.push_back(30);
                }
            }
            std::string phases = write_bbpd("bbpd-flip.txt", plan);
            std::ostringstream name;
            name << "bbpd-flip " << (order ? "descending" : "ascending") << " after " << preset;
            std::ostringstream options;
            options << "bbpd-flip " << bbpd_columns << "--preset " << preset << " --phases " << phases << " ";
            Result result = run(options.str() + file("bbpd-flip.txt"));
            near(name.str() + " low", figure(name.str(), result, "flip_low_ps"), -25, 1e-9);
            near(name.str() + " high", figure(name.str(), result, "flip_high_ps"), 0, 1e-9);
            near(name.str() + " middle", figure(name.str(), result, "flip_ps"), -12.5, 1e-9);
        }
    }

    // a probe at +50 ps reads early as well, so the decision flips three times
    BbpdPlan twice;
    for (double probe : probes) {
        for (double phase : {-1800.0, probe}) {
            twice.phases_ps.push_back(phase);
            twice.pin_ps.push_back(phase - 16);
            twice.late.push_back(phase >= 0 && phase != 50);
            twice.delay_ps.push_back(30);
        }
    }
    std::string phases = write_bbpd("bbpd-twice.txt", twice);
    std::string options = "bbpd-flip " + bbpd_columns + "--preset -1800 --phases " + phases + " ";
    must_fail("bbpd-flip flipping three times", options + file("bbpd-twice.txt"));
    must_fail("bbpd-flip without a preset", "bbpd-flip " + bbpd_columns + "--phases " + phases + " " + file("bbpd-twice.txt"));
    must_fail("bbpd-flip with only the preset", "bbpd-flip " + bbpd_columns + "--preset -1800 --phases "
              + "-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800,-1800 "
              + file("bbpd-twice.txt"));
}

void test_bbpd_offset()
{
    Result result = run("bbpd-offset --after-early 2.5 --after-late -1.25");
    near("bbpd-offset offset", figure("bbpd-offset", result, "offset_ps"), 0.625, 1e-9);
    near("bbpd-offset hysteresis", figure("bbpd-offset", result, "hysteresis_ps"), 3.75, 1e-9);
    Result swapped = run("bbpd-offset --after-early -1.25 --after-late 2.5");
    near("bbpd-offset swapped offset", figure("bbpd-offset swapped", swapped, "offset_ps"), 0.625, 1e-9);
    near("bbpd-offset swapped hysteresis", figure("bbpd-offset swapped", swapped, "hysteresis_ps"), -3.75, 1e-9);
    must_fail("bbpd-offset with a garbled threshold", "bbpd-offset --after-early 2.5p --after-late -1.25");
    must_fail("bbpd-offset with one threshold", "bbpd-offset --after-early 2.5");
    must_fail("bbpd-offset given a file", "bbpd-offset --after-early 2.5 --after-late -1.25 " + file("bbpd-sweep.txt"));
}

void test_bbpd_failures()
{
    std::string phases = write_bbpd("bbpd-sweep.txt", bbpd_sweep_plan());
    std::string table = file("bbpd-sweep.txt");
    must_fail("bbpd-sweep with a point short", bbpd_sweep_options + "--phases " + phases.substr(0, phases.rfind(','))
              + " " + table);
    must_fail("bbpd-sweep with a point over", bbpd_sweep_options + "--phases " + phases + ",7 " + table);
    must_fail("bbpd-sweep with a garbled phase", bbpd_sweep_options + "--phases -1800,18x0,-1200 " + table);
    must_fail("bbpd-sweep with an empty phase", bbpd_sweep_options + "--phases -1800,,-1200 " + table);
    must_fail("bbpd-sweep without --phases", bbpd_sweep_options + table);
    must_fail("bbpd-sweep without a supply", "bbpd-sweep " + bbpd_columns + "--vdd 0.7 --phases " + phases + " " + table);
    must_fail("bbpd-sweep with an unknown late column", "bbpd-sweep --ref refp --fb fbp --late lateb --level 0.35 "
              "--supply 'i(vsup)' --vdd 0.7 --phases " + phases + " " + table);
    must_fail("bbpd-sweep on a missing file", bbpd_sweep_options + "--phases " + phases + " " + file("bbpd-none.txt"));

    std::string text = slurp(table);
    std::size_t row = text.find('\n', text.size() / 2) + 1;
    std::string garbled = text;
    garbled.replace(text.find('e', row), 1, "x");
    std::ofstream(file("bbpd-garbled.txt")) << garbled;
    must_fail("bbpd-sweep on a garbled row", bbpd_sweep_options + "--phases " + phases + " " + file("bbpd-garbled.txt"));
    std::ofstream(file("bbpd-truncated.txt")) << text.substr(0, row);
    must_fail("bbpd-sweep on a file cut short", bbpd_sweep_options + "--phases " + phases + " " + file("bbpd-truncated.txt"));
}

// dithered carry

void test_dither_mean()
{
    // a square wave of 1 and 3 ua at 8 ns, with a 0.6 ua exponential tail that each rising move
    // leaves behind, after holds of 1 and 3 ua
    auto current = [](double t) {
        if (t < 10 * ns)
            return 1e-6;
        if (t < 20 * ns)
            return 3e-6;
        double phase = std::fmod(t - 20 * ns, 8 * ns);
        double level = phase < 4 * ns ? 1e-6 : 3e-6;
        if (phase >= 4 * ns)
            level -= 0.6e-6 * std::exp(-(phase - 4 * ns) / (0.5 * ns));
        return level;
    };
    // second toggle: the mirror image, its tail on the falling move
    auto mirror = [&](double t) { return 4e-6 - current(t); };
    std::vector<double> grid = uniform_grid(84 * ns, 2 * ps);
    write_table(file("dither.txt"), {"idac_ua", "other"}, grid, {current, mirror});

    // the tail's area is 0.3 fc a period of 8 ns, so the mean lies 37.5 na below 2 ua
    std::string windows = "--windows 20e-9,84e-9,2e-9,10e-9,12e-9,20e-9";
    Result low = run("dither-mean --column idac_ua --lsb 0.1e-6 " + windows + " " + file("dither.txt"));
    near("dither-mean error", figure("dither-mean", low, "dither_error_1_lsb"), -0.375, 0.002);
    near("dither-mean worst", figure("dither-mean", low, "dither_mean_error_lsb"), 0.375, 0.002);
    Result high = run("dither-mean --column other --lsb 0.1e-6 " + windows + " " + file("dither.txt"));
    near("dither-mean mirror sign", figure("dither-mean mirror", high, "dither_error_1_lsb"), 0.375, 0.002);

    // two toggles, the worst by magnitude in either order
    std::string twice = "--windows 20e-9,84e-9,2e-9,10e-9,12e-9,20e-9,20e-9,84e-9,12e-9,20e-9,2e-9,10e-9";
    Result both = run("dither-mean --column idac_ua --lsb 0.2e-6 " + twice + " " + file("dither.txt"));
    near("dither-mean second", figure("dither-mean both", both, "dither_error_2_lsb"), -0.1875, 0.001);
    near("dither-mean worst of two", figure("dither-mean both", both, "dither_mean_error_lsb"), 0.1875, 0.001);
    std::string skewed = "20e-9,84e-9,2e-9,10e-9,2e-9,10e-9";
    Result first = run("dither-mean --column idac_ua --lsb 0.1e-6 --windows 20e-9,84e-9,2e-9,10e-9,12e-9,20e-9,"
                       + skewed + " " + file("dither.txt"));
    Result last = run("dither-mean --column idac_ua --lsb 0.1e-6 --windows " + skewed
                      + ",20e-9,84e-9,2e-9,10e-9,12e-9,20e-9 " + file("dither.txt"));
    near("dither-mean skewed", figure("dither-mean first", first, "dither_error_2_lsb"), 9.625, 0.002);
    near("dither-mean worst first", figure("dither-mean first", first, "dither_mean_error_lsb"), 9.625, 0.002);
    near("dither-mean worst last", figure("dither-mean last", last, "dither_mean_error_lsb"), 9.625, 0.002);
    near("dither-mean order kept", figure("dither-mean last", last, "dither_error_2_lsb"), -0.375, 0.002);

    // bad input
    must_fail("dither-mean five times", "dither-mean --column idac_ua --lsb 1e-7 --windows 20e-9,84e-9,2e-9,10e-9,12e-9 " + file("dither.txt"));
    must_fail("dither-mean garbled time", "dither-mean --column idac_ua --lsb 1e-7 --windows 20e-9,84x,2e-9,10e-9,12e-9,20e-9 " + file("dither.txt"));
    must_fail("dither-mean past the file", "dither-mean --column idac_ua --lsb 1e-7 --windows 20e-9,90e-9,2e-9,10e-9,12e-9,20e-9 " + file("dither.txt"));
    must_fail("dither-mean window reversed", "dither-mean --column idac_ua --lsb 1e-7 --windows 84e-9,20e-9,2e-9,10e-9,12e-9,20e-9 " + file("dither.txt"));
    must_fail("dither-mean zero lsb", "dither-mean --column idac_ua --lsb 0 " + windows + " " + file("dither.txt"));
    must_fail("dither-mean no column", "dither-mean --column vout --lsb 1e-7 " + windows + " " + file("dither.txt"));
    must_fail("dither-mean missing file", "dither-mean --column idac_ua --lsb 1e-7 " + windows + " " + file("absent.txt"));
    write_numbers("dither_garbled.txt", {" time idac_ua", " 0 1e-6", " 1e-9 abc"});
    must_fail("dither-mean garbled file", "dither-mean --column idac_ua --lsb 1e-7 --windows 0,1e-9,0,1e-9,0,1e-9 " + file("dither_garbled.txt"));
}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: meas-tests TOOL FOLDER\n";
        return 2;
    }
    binary = argv[1];
    folder = argv[2];
    mkdir(folder.c_str(), 0755);

    test_period_jitter();
    test_one_long_period();
    test_period_jitter_columns();
    test_freq();
    test_quadrature();
    test_spur();
    test_spur_grid();
    test_clean_grid();
    test_power();
    test_runts();
    test_edge_rate();
    test_lock();
    test_lock_hold();
    test_correction_sign();
    test_step();
    test_bbpd_sweep();
    test_bbpd_flip();
    test_bbpd_offset();
    test_bbpd_failures();
    test_dither_mean();
    test_worst_of();
    test_failures();

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
