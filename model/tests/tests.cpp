#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iomanip>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "../loop.h"
#include "../tables.h"
#include "../transfer.h"

using namespace iliq;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    if (ok)
        ++passed;
    else {
        ++failed;
        std::fprintf(stderr, "test %s: FAIL %s\n", name.c_str(), detail.c_str());
    }
}

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// fixed outputs, no logic
struct FixedController : Controller {
    Outputs fixed;
    void set_reset(bool) override {}
    void set_late(bool) override {}
    void set_write(bool, int, int) override {}
    void ref_edge(bool, double) override {}
    void fb_edge(bool, double) override {}
    int read_data() override { return 0; }
    Outputs outputs() override { return fixed; }
};

// rk4 on c dv/dt = i - (v - vrest)/r, with the phase integral alongside
void reference_rc(const Tables& tables, double v0, double current, double dt, double& v,
                  double& area)
{
    const int steps = 200000;
    double h = dt / steps;
    v = v0;
    area = 0;
    auto slope = [&](double x) { return (current - (x - tables.vrest) / tables.r) / tables.c; };
    for (int k = 0; k < steps; ++k) {
        double k1 = slope(v), k2 = slope(v + h / 2 * k1), k3 = slope(v + h / 2 * k2),
               k4 = slope(v + h * k3);
        double a1 = v - tables.vlow, a2 = v + h / 2 * k1 - tables.vlow,
               a3 = v + h / 2 * k2 - tables.vlow, a4 = v + h * k3 - tables.vlow;
        area += h / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
        v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
    }
}

void test_rc(const Tables& tables)
{
    RcNode node{tables.r, tables.c, tables.vrest};
    struct Step {
        double v0, current, dt;
    };
    const Step steps[] = {{tables.vlow, 25e-6, 40e-12}, {tables.vlow, 100e-6, 2e-9},
                          {0.40, -25e-6, 7e-9}, {0.35, 0.0, 1e-9}, {0.30, 25e-6, 20e-9}};
    for (const Step& step : steps) {
        double v_ref, area_ref;
        reference_rc(tables, step.v0, step.current, step.dt, v_ref, area_ref);
        double v = node.voltage(step.v0, step.current, step.dt);
        double area = node.area(step.v0, step.current, step.dt, tables.vlow);
        check("rc_voltage", std::fabs(v - v_ref) < 1e-9,
              number(v) + " against " + number(v_ref));
        check("rc_area", std::fabs(area - area_ref) < 1e-9 * step.dt,
              number(area) + " against " + number(area_ref));

        // the same interval split into uneven pieces
        double v_split = step.v0, area_split = 0, left = step.dt;
        for (int k = 1; left > 0; ++k) {
            double piece = std::min(left, step.dt * 0.013 * (k % 7 + 1));
            area_split += node.area(v_split, step.current, piece, tables.vlow);
            v_split = node.voltage(v_split, step.current, piece);
            left -= piece;
        }
        check("rc_split", std::fabs(v_split - v) < 1e-12 && std::fabs(area_split - area) < 1e-12 * step.dt,
              number(v_split - v));
    }

    double v_end = node.voltage(0.2, 25e-6, 1e-6);
    check("rc_settles", std::fabs(v_end - (tables.vrest + 25e-6 * tables.r)) < 1e-12, number(v_end));
}

// a current step from rest into r and c with a source of rs = r and cs = c behind vrest: the rates
// are (-3 ± sqrt 5)/2 of 1/(rc), and the modes' shapes (1, (-1 ± sqrt 5)/2) give the closed form
void test_rest_node(const Tables& tables)
{
    const double r = 3.3e3, c = 0.8e-12, v0 = 0.35, current = 25e-6;
    RcNode node{r, c, v0, r, c};
    double tau = r * c, root5 = std::sqrt(5.0);
    double slow = (-3 + root5) / 2, fast = (-3 - root5) / 2;
    double phi = (-1 + root5) / 2, psi = (-1 - root5) / 2;
    double k_slow = (2 * psi - 1) / (phi - psi), k_fast = -2 - k_slow;
    auto exact = [&](double t) {
        double es = std::exp(slow * t / tau), ef = std::exp(fast * t / tau);
        return NodeState{v0 + current * r * (2 + k_slow * es + k_fast * ef),
                         v0 + current * r * (1 + k_slow * phi * es + k_fast * psi * ef)};
    };
    check("rest_closed_form_start", std::fabs(exact(0).vprop - v0) < 1e-15 && std::fabs(exact(0).vrest - v0) < 1e-15);

    for (double t : {0.05 * tau, 0.3 * tau, tau, 4 * tau, 30 * tau}) {
        NodeState got = node.settle({v0, v0}, current, t);
        NodeState want = exact(t);
        check("rest_two_node_prop", std::fabs(got.vprop - want.vprop) < 1e-12,
              number(got.vprop) + " against " + number(want.vprop));
        check("rest_two_node_rest", std::fabs(got.vrest - want.vrest) < 1e-12,
              number(got.vrest) + " against " + number(want.vrest));

        // simpson on the closed form
        const int pieces = 20000;
        double h = t / pieces, sum = 0;
        for (int k = 0; k <= pieces; ++k)
            sum += (k == 0 || k == pieces ? 1 : k % 2 ? 4 : 2) * (exact(k * h).vprop - tables.vlow);
        double area = node.area(NodeState{v0, v0}, current, t, tables.vlow);
        check("rest_two_node_area", std::fabs(area - sum * h / 3) < 1e-9 * t,
              number(area) + " against " + number(sum * h / 3));
    }
    NodeState end = node.settle({0.2, 0.5}, -current, 1e-6);
    check("rest_two_node_settles", std::fabs(end.vprop - (v0 - 2 * current * r)) < 1e-12 &&
                                       std::fabs(end.vrest - (v0 - current * r)) < 1e-12,
          number(end.vprop) + " " + number(end.vrest));

    // uneven pieces from an unsettled start
    NodeState whole = node.settle({0.30, 0.37}, current, 5 * tau), split{0.30, 0.37};
    double area_whole = node.area(NodeState{0.30, 0.37}, current, 5 * tau, tables.vlow), area_split = 0;
    double left = 5 * tau;
    for (int k = 1; left > 0; ++k) {
        double piece = std::min(left, tau * 0.07 * (k % 5 + 1));
        area_split += node.area(split, current, piece, tables.vlow);
        split = node.settle(split, current, piece);
        left -= piece;
    }
    check("rest_two_node_split", std::fabs(split.vprop - whole.vprop) < 1e-12 &&
                                     std::fabs(split.vrest - whole.vrest) < 1e-12 &&
                                     std::fabs(area_split - area_whole) < 1e-12 * tau,
          number(split.vprop - whole.vprop));

    // held vprop: vrest settles on the divider of r and rs with their parallel resistance
    double vinf = (v0 * r + tables.vlow * r) / (2 * r);
    double held = node.held_rest(v0, tables.vlow, 0.5 * r * c);
    check("rest_held", std::fabs(held - (vinf + (v0 - vinf) * std::exp(-1.0))) < 1e-12, number(held));

    // a very stiff vrest gives the single rc node's answer
    RcNode ideal{tables.r, tables.c, tables.vrest};
    RcNode stiff{tables.r, tables.c, tables.vrest, 1e-5, 6e-12};
    check("rest_stiff_not_ideal", !stiff.ideal() && ideal.ideal());
    for (double dt : {40e-12, 1e-9, 7e-9, 40e-9})
        for (double amps : {25e-6, -100e-6}) {
            double v = ideal.voltage(tables.vlow, amps, dt);
            NodeState got = stiff.settle({tables.vlow, tables.vrest}, amps, dt);
            check("rest_stiff_voltage", std::fabs(got.vprop - v) < 2e-9 && std::fabs(got.vrest - tables.vrest) < 2e-9,
                  number(got.vprop) + " against " + number(v));
            double area = ideal.area(tables.vlow, amps, dt, tables.vlow);
            double got_area = stiff.area(NodeState{tables.vlow, tables.vrest}, amps, dt, tables.vlow);
            check("rest_stiff_area", std::fabs(got_area - area) < 2e-9 * dt,
                  number(got_area) + " against " + number(area));
        }
    Ring ring{&tables};
    double base = tables.base(4, 512);
    double dt_ideal = ring.time_to(base, ideal, tables.vlow, 25e-6, 20.0, false);
    double dt_stiff = ring.time_to(base, stiff, NodeState{tables.vlow, tables.vrest}, 25e-6, 20.0, false);
    check("rest_stiff_ring", std::fabs(dt_stiff - dt_ideal) < 1e-16, number(dt_stiff - dt_ideal));

    // a soft vrest lets the ring's frequency sag as the pump's current moves it
    RcNode soft{tables.r, tables.c, tables.vrest, 17.5e3, 7.8e-12};
    double dt_soft = ring.time_to(base, soft, NodeState{tables.vlow, tables.vrest}, 25e-6, 200.0, false);
    double dt_far = ring.time_to(base, ideal, tables.vlow, 25e-6, 200.0, false);
    check("rest_soft_faster", dt_soft < dt_far, number(dt_soft) + " against " + number(dt_far));
}

void test_ring_edge(const Tables& tables)
{
    RcNode node{tables.r, tables.c, tables.vrest};
    Ring ring{&tables};
    double base = tables.base(4, 512);
    const double currents[] = {0.0, 25e-6, -100e-6};
    for (double current : currents)
        for (double want : {0.1, 1.0, 20.0}) {
            double dt = ring.time_to(base, node, tables.vlow, current, want, false);
            double got = ring.cycles(base, node, tables.vlow, current, dt, false);
            check("ring_edge", std::fabs(got - want) < 1e-9, number(got) + " for " + number(want));
        }
    double dt = ring.time_to(base, node, tables.vlow, 0, 3.0, true);
    check("ring_parked", std::fabs(dt * base - 3.0) < 1e-12, number(dt * base));
}

void test_divider()
{
    for (int n = 16; n <= 20; ++n) {
        Divider divider;
        check("divider_held", divider.edge(n) == 0 && !divider.out);
        divider.release();
        std::vector<int> rises, falls;
        for (int k = 1; k <= 5 * n; ++k) {
            int edge = divider.edge(n);
            if (edge > 0)
                rises.push_back(k);
            if (edge < 0)
                falls.push_back(k);
        }
        bool ok = rises.size() == 5 && falls.size() == 4;
        for (std::size_t k = 0; ok && k < rises.size(); ++k)
            ok = rises[k] == int(k + 1) * n;
        for (std::size_t k = 0; ok && k < falls.size(); ++k)
            ok = falls[k] == int(k + 1) * n + n / 2;
        check("divider_count", ok, "n = " + std::to_string(n));

        bool fell = divider.hold();
        check("divider_hold", divider.count == 0 && !divider.out && divider.edge(n) == 0,
              "fell = " + std::to_string(fell));
    }
}

void test_loop_divider(const Tables& tables)
{
    for (int ratio = 0; ratio <= 4; ++ratio) {
        FixedController stub;
        stub.fixed.band_code = 0x7f;
        stub.fixed.ratio = ratio;
        stub.fixed.park = true;
        stub.fixed.div_rst = false;
        Loop loop(tables, stub);
        loop.run_until(200e-9);

        double f = tables.base(0, 0);
        bool ok = loop.fb_rises.size() > 10;
        for (std::size_t k = 1; ok && k < loop.fb_rises.size(); ++k)
            ok = std::fabs(loop.fb_rises[k] - loop.fb_rises[k - 1] - (16 + ratio) / f) < 1e-15;
        ok = ok && std::fabs(loop.fb_rises[0] - (16 + ratio) / f) < 1e-15;
        check("loop_divider", ok, "ratio = " + std::to_string(ratio));
    }
}

void test_bbpd(const Tables& tables)
{
    double period = 1.0 / tables.fref;
    Reference reference;
    reference.frequency = tables.fref;
    Bbpd bbpd{&reference, 0.0};
    for (int k = 1; k < 4; ++k) {
        check("bbpd_after", bbpd.late(k * period + 1e-12));
        check("bbpd_before", !bbpd.late(k * period - 1e-12));
    }
    Bbpd shifted{&reference, 2e-12};
    check("bbpd_offset", shifted.late(period - 1e-12) && !shifted.late(period - 3e-12));

    reference.phase_step = 30e-12;
    reference.phase_step_time = 0.5 * period;
    check("bbpd_stepped", !bbpd.late(period + 20e-12) && bbpd.late(period + 40e-12));
}

void test_reference()
{
    Reference reference;
    double period = 1.0 / reference.frequency;
    bool ok = true;
    for (int k = -3; k < 40; ++k)
        ok = ok && std::fabs(reference.edge(k) - k * period / 2) < 1e-18;
    check("reference_grid", ok);

    // 2 ps at 5 MHz, so edge 2k moves by 2 ps sin(2 pi k / 50)
    reference.modulation_amplitude = 2e-12;
    reference.modulation_frequency = 5e6;
    reference.modulation_start = 90e-9;
    double worst = 0;
    for (int k = 0; k < 200; ++k) {
        double t = k * period;
        double want = t >= 90e-9 ? 2e-12 * std::sin(2 * M_PI * 5e6 * (t - 90e-9)) : 0.0;
        worst = std::max(worst, std::fabs(reference.edge(2 * k) - t - want));
    }
    check("reference_modulation", worst < 1e-18, number(worst));
    check("reference_modulation_peak",
          std::fabs(reference.edge(2 * 35) - 35 * period - 2e-12) < 1e-18,
          number(reference.edge(70) - 35 * period));

    Reference stepped;
    stepped.phase_step = -50e-12;
    stepped.phase_step_time = 10 * period - 1e-12;
    check("reference_phase_step", reference.edge(18) == 9 * period &&
                                      std::fabs(stepped.edge(20) - (10 * period - 50e-12)) < 1e-18,
          number(stepped.edge(20)));

    Reference faster;
    faster.frequency_step = 0.02;
    faster.frequency_step_time = 10 * period;
    double spacing = faster.edge(42) - faster.edge(40);
    check("reference_frequency_step",
          faster.edge(20) == 10 * period && std::fabs(spacing - period / 1.02) < 1e-18 &&
              std::fabs(faster.edge(18) - 9 * period) < 1e-18,
          number(spacing));

    // level and nearest rise follow the moved edges
    check("reference_level", stepped.high(10 * period - 40e-12) && !stepped.high(10 * period - 60e-12) &&
                                 faster.high(faster.edge(31) - 1e-12) && !faster.high(faster.edge(31)));
    check("reference_nearest", stepped.nearest_rise(10 * period + 100e-12) == stepped.edge(20) &&
                                   faster.nearest_rise(faster.edge(44) - 1.9e-9) == faster.edge(44),
          number(stepped.nearest_rise(10 * period + 100e-12)));
}

// parked on an exact grid, the feedback follows a step of the reference as an error of opposite sign
void test_loop_reference(Tables tables)
{
    tables.f_bottom[0] = 16 * tables.fref;
    FixedController stub;
    stub.fixed.band_code = 0x7f;
    stub.fixed.park = true;
    stub.fixed.div_rst = false;
    Loop loop(tables, stub);
    loop.reference.phase_step = 30e-12;
    loop.reference.phase_step_time = 100e-9;
    loop.reference.frequency_step = 1e-3;
    loop.reference.frequency_step_time = 200e-9;
    loop.run_until(300e-9);

    bool ok = loop.phase.size() > 70;
    for (const Sample& sample : loop.phase) {
        double want = sample.time < 100e-9 ? 0.0 : -30e-12;
        if (sample.time > 200e-9) {
            double cycles = std::round((sample.time - 200e-9) * tables.fref);
            want = -30e-12 + cycles * (1.0 / tables.fref - 1.0 / (tables.fref * 1.001));
        }
        ok = ok && std::fabs(sample.error - want) < 1e-15;
    }
    check("loop_reference_step", ok, number(loop.phase.back().error));
    check("loop_reference_edges", loop.ref_rises.size() > 70 &&
                                      loop.ref_rises[30] == loop.reference.edge(62),
          number(loop.ref_rises[30]));
}

// band 0 parked with the divider held, then closed at one reference edge as the sequencer does
struct ClosingController : Controller {
    int edges = 0;
    int close_at = 5;
    void set_reset(bool) override {}
    void set_late(bool) override {}
    void set_write(bool, int, int) override {}
    void ref_edge(bool level, double) override { edges += level; }
    void fb_edge(bool, double) override {}
    int read_data() override { return 0; }
    Outputs outputs() override
    {
        Outputs out;
        out.band_code = 0x7f;
        bool closed = edges >= close_at;
        out.cp_en = closed;
        out.cp_boost = closed;
        out.park = !closed;
        out.div_rst = !closed;
        return out;
    }
};

// design review R21: the edge that closes the loop pumps nothing
void test_pfd_enable(Tables tables)
{
    double period = 1.0 / tables.fref;
    tables.f_bottom[0] = 16 / (period + 100e-12);
    tables.vrest = tables.vlow;
    for (double& charge : tables.boosted_charge.beyond)
        charge += 2e-15;
    ClosingController controller;
    Loop loop(tables, controller);
    loop.run_until(30e-9);

    // the ring's phase runs on while the divider is held, so the first feedback edge lands
    // within one ring cycle after 16 cycles from the release
    double close = controller.close_at * period;
    bool found = !loop.pulses.empty() && !loop.fb_rises.empty();
    const Pulse& first = found ? loop.pulses.front() : Pulse{0, 0};
    double late = found ? loop.fb_rises.front() - (close + period) : 0;
    check("pfd_first_after_close",
          found && std::fabs(first.start - (close + period)) < 1e-15 &&
              std::fabs(first.width - late) < 1e-15 && late > 100e-12 - period / 16 &&
              late <= 100e-12,
          found ? number(first.start) + " " + number(first.width) : "no pulse");

    // the one-sided part by the feedback edge, and the rest of the table's charge once the pfd resets
    double charge = tables.pump(true, false, true, tables.vlow) * first.width;
    double want = tables.vlow + charge / tables.c;
    double got = loop.phase.empty() ? 0 : loop.phase.front().vprop;
    check("pfd_first_charge", std::fabs(got - want) < 0.05 * charge / tables.c,
          number(got) + " against " + number(want));

    ClosingController again;
    Loop reset(tables, again);
    reset.run_until(first.start + first.width + tables.pfd_reset + 1e-12);
    charge = tables.comparison_charge(first.width, true, tables.vlow);
    want = tables.vlow + charge / tables.c;
    check("pfd_first_whole_charge", std::fabs(reset.voltage() - want) < 0.05 * charge / tables.c,
          number(reset.voltage()) + " against " + number(want));
}

bool throws(const std::function<void()>& action, std::string* message = nullptr)
{
    try {
        action();
    } catch (const std::exception& error) {
        if (message)
            *message = error.what();
        return true;
    }
    return false;
}

void write_table(const std::string& path, const std::map<std::string, double>& entries,
                 const std::string& extra = "")
{
    std::ofstream file(path);
    file << "# written by the test\n";
    for (const auto& entry : entries)
        file << entry.first << ' ' << std::setprecision(17) << entry.second << '\n';
    file << extra;
}

// loads the budget with one entry replaced by text
bool loads_with(const std::string& name, const std::string& text, std::string* message = nullptr)
{
    std::map<std::string, double> entries = budget_entries();
    entries.erase(name);
    const std::string path = "tables_garbled.txt";
    write_table(path, entries, name + " " + text + "\n");
    bool failed = throws([&] { load_tables(path); }, message);
    std::remove(path.c_str());
    return !failed;
}

void test_tables()
{
    Tables tables = budget_tables();
    check("budget_bottom", std::fabs(tables.f_bottom[0] - 2.8e9) < 1);
    double span = tables.freq(3, 1023, tables.vrest) / tables.freq(3, 0, tables.vlow);
    check("budget_span", std::fabs(std::log(span) / std::log(1.1) - 1.7) < 1e-9, number(span));
    check("budget_top", std::fabs(tables.freq(7, 1023, tables.vrest) / 6.3e9 - 1) < 0.03,
          number(tables.freq(7, 1023, tables.vrest)));

    // every name is written and read back
    const std::string path = "tables_test.txt";
    std::map<std::string, double> entries = budget_entries();
    entries["f_bottom3"] = 3.9e9;
    entries["f_trim3"] = 3.9e9 * 1.06;
    entries["icp_up1"] = 30e-6;
    write_table(path, entries);
    Tables loaded = load_tables(path);
    std::remove(path.c_str());
    check("tables_load", loaded.f_bottom[3] == 3.9e9 && loaded.f_bottom[2] == tables.f_bottom[2] &&
                             loaded.entries.size() == table_names().size());
    check("tables_trim_gain", std::fabs(loaded.trim_gain[3] - 0.06 / 0.04) < 1e-9,
          number(loaded.trim_gain[3]));
    check("tables_pump_point", std::fabs(loaded.pump(true, false, false, loaded.entries["pump_v1"]) - 30e-6) < 1e-15);

    // a garbled or partial table is refused
    std::string message;
    check("tables_nan", !loads_with("f_bottom3", "nan", &message) &&
                            message.find("f_bottom3") != std::string::npos,
          message);
    check("tables_inf", !loads_with("r", "inf"));
    check("tables_overflow", !loads_with("c", "1e999"));
    check("tables_text", !loads_with("fref", "fast"));
    check("tables_trailing", !loads_with("fref", "250e6x"));
    check("tables_two_values", !loads_with("fref", "250e6 260e6"));
    check("tables_no_value", !loads_with("fref", ""));
    check("tables_zero_frequency", !loads_with("f_top5", "0"));
    check("tables_negative_frequency", !loads_with("f_bottom0", "-2.8e9"));
    check("tables_zero_pump", !loads_with("icp_up2", "0"));
    check("tables_negative_pump", !loads_with("icp_boost_down0", "-1e-4"));
    check("tables_zero_dac", !loads_with("idac_w1", "0"));
    check("tables_zero_resistor", !loads_with("r", "0"));
    check("tables_zero_rest_resistor", !loads_with("vrest_r", "0"));
    check("tables_negative_rest_resistor", !loads_with("vrest_r", "-50"));
    check("tables_nan_rest_resistor", !loads_with("vrest_r", "nan"));
    check("tables_zero_rest_capacitor", !loads_with("vrest_c", "0"));
    {
        std::map<std::string, double> partial = budget_entries();
        partial.erase("vrest_r");
        write_table(path, partial);
        check("tables_missing_rest_resistor", throws([&] { load_tables(path); }, &message) &&
                                                  message.find("vrest_r") != std::string::npos,
              message);
        std::remove(path.c_str());
    }
    check("tables_rest_read", std::fabs(tables.vrest_r - 100.0) < 1e-12 && std::fabs(tables.vrest_c - 6e-12) < 1e-24);
    check("tables_falling_pump_points", !loads_with("pump_v2", "0.30"));
    check("tables_dac_not_rising", !loads_with("idac_w0", "2e-4"));
    check("tables_unknown", !loads_with("f_bottom8", "3e9"));

    write_table(path, budget_entries(), "f_top1 3.5e9\n");
    check("tables_repeated", throws([&] { load_tables(path); }));
    {
        std::ofstream file(path);
        file << "f_bottom3 3.9e9\n";
    }
    check("tables_one_line", throws([&] { load_tables(path); }, &message) &&
                                 message.find("missing") != std::string::npos,
          message);
    std::remove(path.c_str());
    check("tables_no_file", throws([] { load_tables("no_such_tables.txt"); }));

    // signed entries may be zero or negative
    check("tables_signed_pfd", loads_with("pfd_offset", "-3e-12"));
    check("tables_signed_bbpd", loads_with("bbpd_offset", "-22.6e-12"));
    check("tables_signed_mismatch", loads_with("icp_both0", "-2e-7") && loads_with("icp_boost_both3", "4e-7"));
    check("tables_signed_dac_zero", loads_with("idac_w0", "-1e-10") && loads_with("idac_w0", "0"));

    check("band_decode", decode_band(0x7f) == 0 && decode_band(0) == 7 && decode_band(0x07) == 4 &&
                             decode_band(0x05) == -1);
}

void test_pump_and_dac()
{
    std::map<std::string, double> entries = budget_entries();
    entries["icp_up0"] = 20e-6;
    entries["icp_up1"] = 30e-6;
    entries["icp_down1"] = 28e-6;
    entries["icp_both1"] = -1e-6;
    entries["icp_boost_up1"] = 120e-6;
    Tables tables = make_tables(entries);
    double middle = (entries["pump_v0"] + entries["pump_v1"]) / 2;
    double v1 = entries["pump_v1"];
    check("pump_interpolate", std::fabs(tables.pump(true, false, false, middle) - 25e-6) < 1e-15,
          number(tables.pump(true, false, false, middle)));
    check("pump_down_sign", std::fabs(tables.pump(false, true, false, v1) + 28e-6) < 1e-15);
    check("pump_both", tables.pump(true, true, false, v1) == 0.0 && tables.pump(true, true, true, v1) == 0.0);
    check("pump_boost", std::fabs(tables.pump(true, false, true, v1) - 120e-6) < 1e-15);
    check("pump_off", tables.pump(false, false, true, v1) == 0.0);
    check("pump_clamped", std::fabs(tables.pump(true, false, false, 0.0) - 20e-6) < 1e-15);

    // a dac whose upper half carries three quarters of the span
    entries["idac_w0"] = 1e-6;
    entries["idac_w511"] = 26e-6;
    entries["idac_w512"] = 26e-6;
    entries["idac_w768"] = 63.5e-6;
    entries["idac_w1023"] = 101e-6;
    tables = make_tables(entries);
    check("dac_fraction", std::fabs(tables.dac_fraction(512) - 0.25) < 1e-12 &&
                              std::fabs(tables.dac_fraction(640) - 0.4375) < 1e-12 &&
                              tables.dac_fraction(0) == 0.0 && tables.dac_fraction(1023) == 1.0,
          number(tables.dac_fraction(640)));
    double gain = tables.dac_gain[2];
    check("dac_word_gain", std::fabs(tables.base(2, 512) / tables.f_bottom[2] - (1 + 0.25 * gain)) < 1e-12);
}

// plain probes at -20 and +10 ps with 0.2 and 0.15 fC beyond 25 ua, and a pump of twice the current at
// pump_v3; boosted probes at -50 and +40 ps with 1 fC beyond and 0.5 fC short of 100 ua
void test_charge()
{
    std::map<std::string, double> entries = budget_entries();
    for (int k = 0; k < 4; ++k) {
        std::string point = std::to_string(k);
        entries["icp_up" + point] = entries["icp_down" + point] = k == 3 ? 50e-6 : 25e-6;
    }
    entries["charge0"] = -0.3e-15;
    entries["charge1"] = 0.4e-15;
    entries["charge_boost0"] = -4e-15;
    entries["charge_boost1"] = 3.5e-15;
    Tables tables = make_tables(entries);
    double rest = tables.vrest, v3 = entries["pump_v3"];
    auto near = [](double got, double want) { return std::fabs(got - want) < 1e-21; };
    auto charge = [&](double width, bool boost, double vprop) {
        return tables.comparison_charge(width, boost, vprop);
    };

    check("charge_probes", near(charge(-20e-12, false, rest), -0.3e-15) && near(charge(10e-12, false, rest), 0.4e-15),
          number(charge(-20e-12, false, rest)) + " " + number(charge(10e-12, false, rest)));
    check("charge_between", near(charge(-5e-12, false, rest), 0.05e-15), number(charge(-5e-12, false, rest)));
    check("charge_beyond", near(charge(-200e-12, false, rest), -4.8e-15) && near(charge(1e-9, false, rest), 25.15e-15),
          number(charge(-200e-12, false, rest)) + " " + number(charge(1e-9, false, rest)));
    check("charge_vprop", near(charge(-20e-12, false, v3), -0.6e-15) && near(charge(10e-12, false, v3), 0.8e-15),
          number(charge(-20e-12, false, v3)));
    check("charge_boost", near(charge(-50e-12, true, rest), -4e-15) && near(charge(40e-12, true, rest), 3.5e-15) &&
                              near(charge(-5e-12, true, rest), -0.25e-15),
          number(charge(-5e-12, true, rest)));
    check("charge_extra", near(tables.extra_charge(-20e-12, false, rest), 0.2e-15) &&
                              near(tables.extra_charge(0.0, true, rest), 1e-15 - 1.5e-15 * 5.0 / 9.0),
          number(tables.extra_charge(0.0, true, rest)));

    // a swapped sign, probes on one side of zero, a missing or garbled entry
    auto refused = [&](const std::string& name, double value) {
        std::map<std::string, double> changed = entries;
        changed[name] = value;
        return throws([&] { make_tables(changed); });
    };
    check("charge_swapped", refused("charge0", 0.5e-15) && refused("charge_boost1", -5e-15));
    check("charge_width_swapped", refused("charge_width0", 20e-12) && refused("charge_boost_width1", -40e-12));
    std::map<std::string, double> missing = entries;
    missing.erase("charge_boost1");
    check("charge_missing", throws([&] { make_tables(missing); }));
    check("charge_garbled", !loads_with("charge0", "-0.3fC") && !loads_with("charge_width1", "nan"));
    check("charge_signed", loads_with("charge1", "-1e-17"));

    // currents scaled after loading scale the whole charge, as the logic testbench's pump cases do
    for (auto* currents : {&tables.plain.up, &tables.plain.down})
        for (double& current : *currents)
            current *= 0.5;
    check("charge_scaled", near(charge(-20e-12, false, rest), -0.15e-15) && near(charge(-5e-12, false, rest), 0.025e-15),
          number(charge(-20e-12, false, rest)));
}

// first-order response 1 / (1 + j f / f3), sampled at the reference rate
std::complex<double> first_order(double f3, double frequency, double amplitude, double delay)
{
    const double period = 4e-9;
    std::complex<double> gain = 1.0 / std::complex<double>(1.0, frequency / f3);
    std::vector<double> grid, offsets;
    for (int k = 0; k < 2500; ++k) {
        double t = 1e-6 + k * period;
        double phase = 2 * M_PI * frequency * (t - 1e-6);
        grid.push_back(t);
        offsets.push_back(delay + amplitude * std::abs(gain) * std::sin(phase + std::arg(gain)));
    }
    return lock_in(grid, offsets, amplitude, frequency, 1e-6);
}

void test_transfer()
{
    // 2 ps through a 5 MHz pole, measured at 2, 5 and 10 MHz over whole cycles
    for (double frequency : {2e6, 5e6, 10e6}) {
        std::complex<double> want = 1.0 / std::complex<double>(1.0, frequency / 5e6);
        std::complex<double> got = first_order(5e6, frequency, 2e-12, 30e-12);
        check("lock_in", std::abs(got - want) < 1e-3, number(std::abs(got)) + " " + number(std::arg(got)));
    }

    std::vector<Point> response;
    for (double frequency = 0.5e6; frequency < 40e6; frequency *= 1.25)
        response.push_back({frequency, -10 * std::log10(1 + std::pow(frequency / 4.5e6, 2))});
    double found = bandwidth(response);
    check("bandwidth_first_order", std::fabs(found / 4.5e6 - 1) < 0.02, number(found));
    check("peaking_flat", peaking(response) == 0.0);

    // a peaked response with the peak between the first and the last point
    std::vector<Point> peaked = {{1e6, 0.2}, {2e6, 1.5}, {3e6, 2.4}, {4e6, 1.0}, {6e6, -2.0}, {8e6, -4.0}};
    double peaked_bandwidth = bandwidth(peaked);
    check("bandwidth_peaked", peaked_bandwidth > 6e6 && peaked_bandwidth < 8e6, number(peaked_bandwidth));
    check("peaking_peaked", std::fabs(peaking(peaked) - 2.4) < 1e-12);
    std::reverse(peaked.begin() + 1, peaked.begin() + 4);
    check("peaking_order", std::fabs(peaking(peaked) - 2.4) < 1e-12);

    check("bandwidth_never_falls", throws([] { bandwidth({{1e6, 0.0}, {2e6, -1.0}}); }));
    check("bandwidth_low_start", throws([] { bandwidth({{1e6, -4.0}, {2e6, -6.0}}); }));
    check("bandwidth_empty", throws([] { bandwidth({}); }) && throws([] { peaking({}); }));
    check("lock_in_short", throws([] { lock_in({0, 1}, {0, 1}, 2e-12, 1e6, 0); }));
}

}

// the integral path alone in tracking: a bang-bang step on every rising reference edge and the word,
// with a first-order sigma-delta on the fraction, moved on the falling edge as the code register does
struct TrackingController : Controller {
    int band_code = 0x7f;
    int ratio = 4;
    long accumulator = 0;
    long step = 1;
    long residue = 0;
    int word = 0;
    bool late = false;
    void set_reset(bool) override {}
    void set_late(bool value) override { late = value; }
    void set_write(bool, int, int) override {}
    void ref_edge(bool level, double) override
    {
        const long one_code = 1 << 10;
        if (level) {
            accumulator += late ? step : -step;
            accumulator = std::clamp(accumulator, 0L, 1023 * one_code);
            return;
        }
        long sum = residue + accumulator % one_code;
        word = std::min(1023L, accumulator / one_code + sum / one_code);
        residue = sum % one_code;
    }
    void fb_edge(bool, double) override {}
    int read_data() override { return 0; }
    Outputs outputs() override
    {
        Outputs out;
        out.band_code = band_code;
        out.ratio = ratio;
        out.dac = word;
        out.cp_en = true;
        out.park = false;
        out.div_rst = false;
        return out;
    }
};

struct GapSwing {
    double peak_to_peak;
    double worst;
    int slips;
    int last_word;
};

// a dac table with the 511 to 512 step widened to `gap` lsb, and a reference that puts the lock
// in the middle of the gap at n = 20 in band 4, with vprop at rest
GapSwing gap_swing(double gap)
{
    std::map<std::string, double> entries = budget_entries();
    double lsb = 100e-6 / 1023.0;
    entries["idac_w511"] = 511.5 * lsb - gap * lsb / 2;
    entries["idac_w512"] = 511.5 * lsb + gap * lsb / 2;
    Tables tables = make_tables(entries);
    const int band = 4;
    entries["fref"] = (tables.freq(band, 511, tables.vrest) + tables.freq(band, 512, tables.vrest)) / 40;
    tables = make_tables(entries);

    TrackingController controller;
    controller.band_code = 0x7f >> band;
    controller.accumulator = (511L << 10) + 512;
    controller.word = 511;
    Loop loop(tables, controller);
    loop.run_until(6e-6);

    GapSwing swing{0.0, 0.0, 0, loop.phase.back().dac};
    double low = 1.0, high = -1.0;
    for (const Sample& sample : loop.phase) {
        if (sample.time < 2e-6)
            continue;
        low = std::min(low, sample.error);
        high = std::max(high, sample.error);
        swing.worst = std::max(swing.worst, std::fabs(sample.error));
        swing.slips += std::fabs(sample.error) > 0.5 / loop.reference.frequency;
    }
    swing.peak_to_peak = high - low;
    return swing;
}

// dynamic 511 to 512 steps at tt, each a seed's static step from the idac bench's mismatch case plus
// twice the dithered carry's mean error of -1.83 lsb (run h-dac-tt-3): seed 1, the worst seed, folds
// back by 72.7 lsb, and seed 10 has the widest gap, 53.8 lsb
const double dac_fold_lsb = -72.72 - 2 * 1.83;
const double dac_gap_lsb = 53.81 - 2 * 1.83;

// design review R38: a channel inside the 511 to 512 gap toggles a whole carry every few cycles
void test_dac_gap()
{
    GapSwing fine = gap_swing(2.0);
    GapSwing wide = gap_swing(dac_gap_lsb);
    GapSwing fold = gap_swing(dac_fold_lsb);
    for (auto [name, gap, swing] : {std::make_tuple("gap", 2.0, fine), std::make_tuple("gap", dac_gap_lsb, wide),
                                    std::make_tuple("fold", dac_fold_lsb, fold)})
        std::printf("dac %s %.2f lsb: %.2f ps peak to peak, worst %.2f ps\n", name, gap,
                    swing.peak_to_peak * 1e12, swing.worst * 1e12);
    check("dac_gap_fine_locked", fine.slips == 0 && fine.worst < 10e-12, number(fine.worst));
    check("dac_gap_wide_locked", wide.slips == 0 && wide.worst < 100e-12, number(wide.worst));
    check("dac_gap_wide_swings", wide.peak_to_peak > 5 * fine.peak_to_peak,
          number(wide.peak_to_peak) + " against " + number(fine.peak_to_peak));
    // a step that folds back leaves no channel toggling across it, and the word walks out of the fold
    check("dac_fold_leaves", fold.slips == 0 && fold.last_word < 511, std::to_string(fold.last_word));
}

int main()
{
    Tables tables = budget_tables();
    test_rc(tables);
    test_rest_node(tables);
    test_ring_edge(tables);
    test_divider();
    test_loop_divider(tables);
    test_bbpd(tables);
    test_reference();
    test_loop_reference(tables);
    test_pfd_enable(tables);
    test_pump_and_dac();
    test_charge();
    test_transfer();
    test_tables();
    test_dac_gap();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
