#include "loop.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace iliq {

namespace {
constexpr double pi = 3.14159265358979323846;
}

int decode_band(int code)
{
    code &= 0x7f;
    if (code & (code + 1))
        return -1;
    int ones = 0;
    while (code) {
        ones += code & 1;
        code >>= 1;
    }
    return 7 - ones;
}

double RcNode::voltage(double v0, double current, double dt) const
{
    double vinf = vrest + current * r;
    return vinf + (v0 - vinf) * std::exp(-dt / tau());
}

double RcNode::area(double v0, double current, double dt, double vref) const
{
    double vinf = vrest + current * r;
    return (vinf - vref) * dt - (v0 - vinf) * tau() * std::expm1(-dt / tau());
}

// the two nodes' distances from their final values, each a sum of the two modes
RcNode::Modes RcNode::modes(NodeState start, double current) const
{
    double a = 1.0 / (r * c), b = 1.0 / (r * cs), g = 1.0 / (rs * cs);
    double half = 0.5 * (a + b + g);
    // the slow rate from the product, since the difference loses it when rs is small
    double fast = -(half + std::sqrt(half * half - a * g));
    double slow = a * g / fast;

    double rest_inf = vrest + current * rs;
    double prop = start.vprop - (rest_inf + current * r);
    double rest = start.vrest - rest_inf;
    double prop_rate = -a * prop + a * rest;
    double rest_rate = b * prop - (b + g) * rest;

    Modes m{fast, slow, 0, 0, 0, 0};
    m.prop_fast = (prop_rate - slow * prop) / (fast - slow);
    m.prop_slow = prop - m.prop_fast;
    m.rest_fast = (rest_rate - slow * rest) / (fast - slow);
    m.rest_slow = rest - m.rest_fast;
    return m;
}

NodeState RcNode::settle(NodeState start, double current, double dt) const
{
    if (ideal())
        return {voltage(start.vprop, current, dt), vrest};
    Modes m = modes(start, current);
    double fast = std::exp(m.fast * dt), slow = std::exp(m.slow * dt);
    double rest_inf = vrest + current * rs;
    return {rest_inf + current * r + m.prop_fast * fast + m.prop_slow * slow,
            rest_inf + m.rest_fast * fast + m.rest_slow * slow};
}

double RcNode::area(NodeState start, double current, double dt, double vref) const
{
    if (ideal())
        return area(start.vprop, current, dt, vref);
    Modes m = modes(start, current);
    return (target(current) - vref) * dt + m.prop_fast * std::expm1(m.fast * dt) / m.fast +
           m.prop_slow * std::expm1(m.slow * dt) / m.slow;
}

double RcNode::held_rest(double start, double held, double dt) const
{
    if (ideal())
        return vrest;
    double parallel = r * rs / (r + rs);
    double vinf = (vrest * r + held * rs) / (r + rs);
    return vinf + (start - vinf) * std::exp(-dt / (parallel * cs));
}

double Ring::cycles(double base, const RcNode& node, NodeState start, double current, double dt,
                    bool clamped) const
{
    if (clamped)
        return base * (1.0 + gain() * (start.vprop - tables->vlow)) * dt;
    return base * (dt + gain() * node.area(start, current, dt, tables->vlow));
}

double Ring::time_to(double base, const RcNode& node, NodeState start, double current, double want,
                     bool clamped) const
{
    double f0 = base * (1.0 + gain() * (start.vprop - tables->vlow));
    if (f0 <= 0)
        throw std::runtime_error("ring stopped");
    double dt = want / f0;
    if (clamped)
        return dt;

    // newton on a monotonic phase, the rate follows the rc node
    for (int step = 0; step < 60; ++step) {
        double v = node.settle(start, current, dt).vprop;
        double rate = base * (1.0 + gain() * (v - tables->vlow));
        double miss = cycles(base, node, start, current, dt, false) - want;
        double next = dt - miss / rate;
        if (next <= 0)
            next = dt / 2;
        if (std::fabs(next - dt) < 1e-21) {
            dt = next;
            break;
        }
        dt = next;
    }
    return dt;
}

int Divider::edge(int n)
{
    if (held)
        return 0;
    ++count;
    if (count >= n) {
        count = 0;
        out = true;
        return 1;
    }
    if (count == n / 2 && out) {
        out = false;
        return -1;
    }
    return 0;
}

bool Divider::hold()
{
    held = true;
    count = 0;
    bool fell = out;
    out = false;
    return fell;
}

double Reference::nominal(std::int64_t index) const
{
    double half = 0.5 / frequency;
    if (!(frequency_step_time < never))
        return index * half;
    auto first = std::int64_t(std::ceil(frequency_step_time / half));
    if (index < first)
        return index * half;
    return first * half + (index - first) * half / (1.0 + frequency_step);
}

double Reference::delay(double t) const
{
    double shift = t >= phase_step_time ? phase_step : 0.0;
    if (modulation_amplitude != 0.0 && t >= modulation_start && t < modulation_stop)
        shift += modulation_amplitude *
                 std::sin(2 * pi * modulation_frequency * (t - modulation_start));
    return shift;
}

double Reference::edge(std::int64_t index) const
{
    double t = nominal(index);
    return t + delay(t);
}

std::int64_t Reference::index_at(double t) const
{
    double half = 0.5 / frequency;
    std::int64_t index = std::int64_t(std::floor(t / half));
    if (frequency_step_time < never) {
        auto first = std::int64_t(std::ceil(frequency_step_time / half));
        if (t >= first * half)
            index = first + std::int64_t(std::floor((t - first * half) * (1.0 + frequency_step) / half));
    }
    while (edge(index) > t)
        --index;
    while (edge(index + 1) <= t)
        ++index;
    return index;
}

double Reference::nearest_rise(double t) const
{
    std::int64_t index = index_at(t);
    if (index % 2 != 0)
        --index;
    double before = edge(index), after = edge(index + 2);
    return t - before <= after - t ? before : after;
}

Loop::Loop(const Tables& tables_in, Controller& controller_in)
    : tables(tables_in), controller(controller_in),
      node{tables_in.r, tables_in.c, tables_in.vrest, tables_in.vrest_r, tables_in.vrest_c},
      ring{&tables}, bbpd{&reference, tables_in.bbpd_offset}, vprop(tables_in.vlow),
      vrest(tables_in.vrest)
{
    reference.frequency = tables_in.fref;
    controller.set_reset(true);
    controller.set_late(false);
    controller.set_write(false, 0, 0);
    take_outputs();
}

void Loop::write(int addr, int data)
{
    writes.push_back({addr, data});
}

int Loop::read(int addr)
{
    read_addr = addr;
    controller.set_write(false, read_addr, 0);
    run_until(time + 2.0 / tables.fref);
    return controller.read_data();
}

double Loop::current() const
{
    if (out.park || !out.cp_en)
        return 0.0;
    return tables.pump(up, down, out.cp_boost, vprop);
}

// both sides on: reset after the pfd's delay. The pfd's offset is not added here, since the charge table
// measured the real pfd and already holds it.
void Loop::compare()
{
    if (!up || !down || up_clear >= 0 || down_clear >= 0)
        return;
    up_clear = down_clear = time + tables.pfd_reset;
}

// the comparison's charge beyond its one-sided current lands on the node's capacitor as it ends
void Loop::clear_pfd(bool up_side)
{
    (up_side ? up : down) = false;
    (up_side ? up_clear : down_clear) = -1;
    (up_side ? up_end : down_end) = time;
    if (up || down)
        return;
    double width = down_since - up_since;
    pulses.push_back({std::min(up_since, down_since), width});
    if (!out.park && out.cp_en)
        vprop += tables.extra_charge(width, out.cp_boost, vprop) / node.c;
}

void Loop::advance(double t)
{
    double dt = t - time;
    if (dt <= 0)
        return;
    double base = tables.base(current_band, out.dac);
    double amps = current();
    ring.band = current_band;
    NodeState state{vprop, vrest};
    ring_fraction += ring.cycles(base, node, state, amps, dt, out.park);
    ring_fraction = std::min(ring_fraction, 1.0);
    if (out.park) {
        vrest = node.held_rest(vrest, vprop, dt);
    } else {
        state = node.settle(state, amps, dt);
        vprop = state.vprop;
        vrest = state.vrest;
    }
    time = t;
}

void Loop::scale_ring(double factor)
{
    for (double& f : tables.f_bottom)
        f *= factor;
}

void Loop::run_until(double t_end)
{
    double period = 1.0 / tables.fref;
    double t_release = (reset_cycles + 0.25) * period;

    while (time < t_end) {
        double t_ref = reference.edge(ref_next);
        double base = tables.base(current_band, out.dac);
        ring.band = current_band;
        double t_ring = time + ring.time_to(base, node, NodeState{vprop, vrest}, current(),
                                            std::max(1.0 - ring_fraction, 0.0), out.park);

        double t_next = std::min({t_ref, t_ring, t_end});
        if (in_reset)
            t_next = std::min(t_next, t_release);
        if (up_clear >= 0)
            t_next = std::min(t_next, up_clear);
        if (down_clear >= 0)
            t_next = std::min(t_next, down_clear);

        if (t_next == t_end && t_next < t_ring && t_next < t_ref) {
            advance(t_end);
            break;
        }

        advance(t_next);
        if (up_clear >= 0 && t_next == up_clear) {
            clear_pfd(true);
        } else if (down_clear >= 0 && t_next == down_clear) {
            clear_pfd(false);
        } else if (in_reset && t_next == t_release) {
            in_reset = false;
            reset_release = time;
            controller.set_reset(false);
            take_outputs();
        } else if (t_next == t_ring) {
            ring_fraction = 0.0;
            on_ring();
        } else if (t_next == t_ref) {
            ++ref_next;
            on_ref(!ref_level);
        }
    }
}

void Loop::on_ring()
{
    ++ring_edges;
    if (last_ring_edge >= 0)
        shortest_cycle = std::min(shortest_cycle, time - last_ring_edge);
    last_ring_edge = time;
    int edge = divider.edge(16 + out.ratio);
    if (edge)
        on_fb(edge > 0);
}

void Loop::on_ref(bool level)
{
    ref_level = level;
    if (!level) {
        controller.ref_edge(false, time);
        take_outputs();
        return;
    }

    // the pfd is held in reset while cp_en is low, and cp_en changes only after this edge
    bool enabled = out.cp_en;
    ++ref_count;
    ref_rises.push_back(time);
    // the logic synchronises rst_n, so writes wait a few cycles after the release
    bool writing = !writes.empty() && !in_reset && ref_count > reset_cycles + 4;
    if (writing)
        controller.set_write(true, writes.front().addr, writes.front().data);
    controller.ref_edge(true, time);
    if (writing) {
        writes.pop_front();
        controller.set_write(false, read_addr, 0);
    }

    if (enabled && !up) {
        up = true;
        up_since = time;
        compare();
    }
    take_outputs();
}

void Loop::on_fb(bool level)
{
    if (!level) {
        controller.fb_edge(false, time);
        take_outputs();
        return;
    }

    bool enabled = out.cp_en;
    fb_rises.push_back(time);
    double error = time - reference.nearest_rise(time);
    phase.push_back({time, error, vprop, current_band, out.dac, ring_edges, out.cp_boost});

    // the bbpd flop settles after the edge, so the logic sees the new late from the next edge on
    controller.fb_edge(true, time);
    controller.set_late(bbpd.late(time));

    if (enabled && !down) {
        down = true;
        down_since = time;
        compare();
    }
    take_outputs();
}

void Loop::take_outputs()
{
    Outputs previous = out;
    out = controller.outputs();

    if (out.div_rst && !divider.held && divider.hold()) {
        controller.fb_edge(false, time);
        out = controller.outputs();
    }
    if (!out.div_rst && divider.held) {
        divider.release();
        if (!in_reset)
            releases.push_back(time);
    }

    int band = decode_band(out.band_code);
    if (band < 0)
        ++bad_band_codes;
    else if (band != current_band) {
        if (closed)
            ++band_moves_after_close;
        current_band = band;
    }
    if (out.cp_en && !previous.cp_en) {
        closed = true;
        closes.push_back(time);
        close_words.push_back(out.dac);
    }
    if (!out.cp_en) {
        up = down = false;
        up_clear = down_clear = -1;
    }

    if (out.park)
        vprop = tables.vlow;

    if (changes.empty() || out.band_code != previous.band_code || out.div_rst != previous.div_rst ||
        out.lock != previous.lock || out.cal_fail != previous.cal_fail)
        changes.push_back({time, current_band, out.dac, out.div_rst, out.lock, out.cal_fail});
}

double Loop::lock_time(double window) const
{
    const int staying = 32;
    if (phase.size() < staying || reset_release < 0)
        return -1;
    std::size_t first = phase.size();
    while (first > 0 && std::fabs(phase[first - 1].error) <= window)
        --first;
    if (phase.size() - first < staying)
        return -1;
    return phase[first].time - reset_release;
}

}
