#pragma once

#include <cstdint>
#include <deque>
#include <limits>
#include <vector>

#include "controller.h"
#include "tables.h"

namespace iliq {

struct NodeState {
    double vprop, vrest;
};

// parallel r to vrest and c to ground, driven by a constant current between events; vrest is a
// second node with its source's resistance rs to the open-circuit level and cs to ground, and
// rs = 0 holds it ideal
struct RcNode {
    double r, c, vrest;
    double rs = 0.0, cs = 0.0;

    double tau() const { return r * c; }
    bool ideal() const { return rs <= 0.0; }
    double target(double current) const { return vrest + current * (r + rs); }
    double voltage(double v0, double current, double dt) const;
    // integral of (v - vref) over dt
    double area(double v0, double current, double dt, double vref) const;

    NodeState settle(NodeState start, double current, double dt) const;
    double area(NodeState start, double current, double dt, double vref) const;
    // vrest while vprop is held at `held` by the park switch
    double held_rest(double start, double held, double dt) const;

private:
    struct Modes {
        double fast, slow;
        double prop_fast, prop_slow, rest_fast, rest_slow;
    };
    Modes modes(NodeState start, double current) const;
};

// ring cycles over dt with f linear in v on the rc node
struct Ring {
    const Tables* tables;
    int band = 0;

    double gain() const { return tables->trim_gain.at(band); }

    double cycles(double base, const RcNode& node, NodeState start, double current, double dt,
                  bool clamped) const;
    // time to add `cycles` ring cycles
    double time_to(double base, const RcNode& node, NodeState start, double current, double cycles,
                   bool clamped) const;

    // with vrest at the node's open-circuit level
    double cycles(double base, const RcNode& node, double v0, double current, double dt,
                  bool clamped) const
    {
        return cycles(base, node, NodeState{v0, node.vrest}, current, dt, clamped);
    }
    double time_to(double base, const RcNode& node, double v0, double current, double want,
                   bool clamped) const
    {
        return time_to(base, node, NodeState{v0, node.vrest}, current, want, clamped);
    }
};

struct Divider {
    int count = 0;
    bool out = false;
    bool held = true;

    // +1 rising, -1 falling, 0 none
    int edge(int n);
    // returns true when the output falls
    bool hold();
    void release() { held = false; }
};

// edge k of the reference is rising when k is even, and every shift below delays it
struct Reference {
    static constexpr double never = std::numeric_limits<double>::infinity();

    double frequency = 250e6;

    // sinusoidal phase modulation, amplitude in seconds peak
    double modulation_amplitude = 0.0;
    double modulation_frequency = 0.0;
    double modulation_start = 0.0;
    double modulation_stop = never;

    double phase_step = 0.0;
    double phase_step_time = never;

    // relative, so 0.02 raises the frequency by 2%
    double frequency_step = 0.0;
    double frequency_step_time = never;

    double edge(std::int64_t index) const;
    // index of the last edge at or before t
    std::int64_t index_at(double t) const;
    bool high(double t) const { return index_at(t) % 2 == 0; }
    double nearest_rise(double t) const;

private:
    double nominal(std::int64_t index) const;
    double delay(double t) const;
};

// samples the reference level, so late means the reference rose first
struct Bbpd {
    const Reference* reference;
    double offset;

    bool late(double t_fb) const { return reference->high(t_fb + offset); }
};

// one comparison of the pfd, width positive when up led
struct Pulse {
    double start;
    double width;
};

struct Sample {
    double time;
    double error;
    double vprop;
    int band;
    int dac;
    std::int64_t ring_edge;
    bool boost;
};

struct Mark {
    double time;
    int band;
    int dac;
    bool div_rst;
    bool lock;
    bool cal_fail;
};

class Loop {
public:
    Loop(const Tables& tables, Controller& controller);

    void run_until(double t_end);
    void write(int addr, int data);
    // read data is registered, so the address is held for two reference cycles
    int read(int addr);

    double now() const { return time; }
    double release_time() const { return reset_release; }
    const Outputs& state() const { return out; }
    int band() const { return current_band; }
    double voltage() const { return vprop; }
    double rest_voltage() const { return vrest; }
    int divide_ratio() const { return 16 + out.ratio; }

    // drift of every band's frequency during a run, as temperature or supply would move it
    void scale_ring(double factor);

    // last fb sample that starts a run within `window` to the end, or -1
    double lock_time(double window = 10e-12) const;

    std::vector<Sample> phase;
    std::vector<Mark> changes;
    std::vector<double> fb_rises;
    std::vector<double> ref_rises;
    std::vector<double> releases;
    // times at which cp_en rose
    std::vector<double> closes;
    std::vector<int> close_words;
    std::vector<Pulse> pulses;
    Reference reference;
    int band_moves_after_close = 0;
    int bad_band_codes = 0;
    int reset_cycles = 4;
    double shortest_cycle = 1.0;

private:
    void advance(double t);
    void on_ref(bool level);
    void on_fb(bool level);
    void on_ring();
    void take_outputs();
    void compare();
    void clear_pfd(bool up_side);
    double current() const;

    Tables tables;
    Controller& controller;
    RcNode node;
    Ring ring;
    Divider divider;
    Bbpd bbpd;

    double time = 0.0;
    double vprop;
    double vrest;
    double ring_fraction = 0.0;
    std::int64_t ring_edges = 0;
    double last_ring_edge = -1.0;
    std::int64_t ref_count = 0;
    std::int64_t ref_next = 2;
    bool ref_level = false;
    bool in_reset = true;
    double reset_release = -1.0;

    bool up = false, down = false;
    double up_since = 0.0, down_since = 0.0;
    double up_clear = -1.0, down_clear = -1.0;
    double up_end = 0.0, down_end = 0.0;

    Outputs out;
    int current_band = 7;
    bool closed = false;

    struct Write {
        int addr, data;
    };
    std::deque<Write> writes;
    int read_addr = 0;
};

}
