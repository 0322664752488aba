#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.h"
#include "verilated_controller.h"

using namespace iliq;

namespace {

Tables base_tables;
std::string tables_name;
double period;

int failures = 0, cases = 0;
std::vector<std::string> misses;

const int watchdog_cycles = 2000;
const double lock_limit = 2e-6;

enum State { bias, race_reset, race, close_reset, track, locked, hold, fail };
const char* const state_names[] = {"bias", "race_reset", "race", "close_reset", "track", "lock", "hold", "fail"};

void report(const std::string& name, const std::string& reason)
{
    ++cases;
    if (reason.empty()) {
        std::fprintf(stderr, "case %s: pass\n", name.c_str());
        return;
    }
    ++failures;
    misses.push_back(name);
    std::fprintf(stderr, "case %s: FAIL %s\n", name.c_str(), reason.c_str());
}

std::string format(const char* pattern, double value)
{
    char text[160];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

struct Flags {
    double time;
    bool lock, lol, cal_fail, boost;
};

// the logic behind the loop, with a view of the status register and a reset that the bench can pull
class Probe : public Controller {
public:
    void set_reset(bool asserted) override { inner.set_reset(asserted); }
    void set_late(bool late) override { inner.set_late(forcing ? forced : late); }
    void set_write(bool enable, int addr, int data) override { inner.set_write(enable, addr, data); }
    void fb_edge(bool level, double time) override { inner.fb_edge(level, time); }
    int read_data() override { return inner.read_data(); }
    Outputs outputs() override { return inner.outputs(); }

    void ref_edge(bool level, double time) override
    {
        inner.ref_edge(level, time);
        if (!level) {
            if (asserted && hold_left == 0) {
                asserted = false;
                released_at = time;
                inner.set_reset(false);
            }
            return;
        }

        status = inner.read_data();
        Outputs out = inner.outputs();
        if (forcing && !out.cp_en)
            opened = true;
        else if (forcing && opened && out.cp_en)
            forcing = false;
        if (flags.empty() || out.lock != flags.back().lock || out.lol != flags.back().lol ||
            out.cal_fail != flags.back().cal_fail)
            flags.push_back({time, out.lock, out.lol, out.cal_fail, out.cp_boost});

        int seen = (status >> 8) & 15;
        if (asserted && hold_left > 0) {
            --hold_left;
        } else if (armed && time >= arm_after && (reset_state < 0 || seen == reset_state)) {
            armed = false;
            asserted = true;
            asserted_at = time;
            state_at_reset = seen;
            inner.set_reset(true);
            in_reset = inner.outputs();
            hold_left = 3;
        }
    }

    // pull reset for three cycles at the first rising edge after `after` whose status shows `state`,
    // or at the first one when state is -1; status must be the address being read
    void arm(int state, double after)
    {
        armed = true;
        reset_state = state;
        arm_after = after;
    }

    // late held at `value` until the pump opens at the next close, as a decision left from before it
    void hold_late(bool value)
    {
        forcing = true;
        opened = false;
        forced = value;
        inner.set_late(value);
    }

    int status = 0;
    std::vector<Flags> flags;
    bool armed = false;
    bool asserted = false;
    double asserted_at = -1, released_at = -1;
    int state_at_reset = -1;
    Outputs in_reset;

private:
    VerilatedController inner;
    int reset_state = -1;
    double arm_after = 0;
    int hold_left = 0;
    bool forcing = false, opened = false, forced = false;
};

struct Run {
    Tables tables;
    Probe probe;
    Loop loop;

    explicit Run(const Tables& tables_in) : tables(tables_in), loop(tables, probe) {}
};

std::unique_ptr<Run> start(const Tables& tables, int ratio)
{
    auto run = std::make_unique<Run>(tables);
    run->loop.read(3);
    run->loop.run_until((run->loop.reset_cycles + 1) * period);
    if (ratio)
        run->loop.write(0, ratio);
    return run;
}

std::unique_ptr<Run> channel(const Tables& tables, int ratio, double stop)
{
    auto run = start(tables, ratio);
    run->loop.run_until(stop);
    return run;
}

Tables scaled(double factor)
{
    Tables tables = base_tables;
    for (double& f : tables.f_bottom)
        f *= factor;
    return tables;
}

double rest_gain(const Tables& tables, int band)
{
    return 1.0 + tables.trim_gain[band] * (tables.vrest - tables.vlow);
}

// time of the first change of a flag after `from`, or -1
double lock_rise(const Probe& probe, double from)
{
    for (const Flags& flag : probe.flags)
        if (flag.time > from && flag.lock)
            return flag.time;
    return -1;
}

double lock_fall(const Probe& probe, double from)
{
    bool was = false;
    for (const Flags& flag : probe.flags) {
        if (flag.time > from && was && !flag.lock)
            return flag.time;
        was = flag.lock;
    }
    return -1;
}

double lol_rise(const Probe& probe, double from)
{
    for (const Flags& flag : probe.flags)
        if (flag.time > from && flag.lol)
            return flag.time;
    return -1;
}

double fail_rise(const Probe& probe, double from)
{
    for (const Flags& flag : probe.flags)
        if (flag.time > from && flag.cal_fail)
            return flag.time;
    return -1;
}

int lock_rises(const Probe& probe, double from)
{
    int count = 0;
    bool was = false;
    for (const Flags& flag : probe.flags) {
        if (flag.time > from && flag.lock && !was)
            ++count;
        was = flag.lock;
    }
    return count;
}

// from `from` to the first feedback edge of the run within 10 ps that lasts to the end, at least 32 edges
double settle_time(const Loop& loop, double from, double window = 10e-12)
{
    const std::size_t staying = 32;
    std::size_t first = loop.phase.size();
    while (first > 0 && loop.phase[first - 1].time > from && std::fabs(loop.phase[first - 1].error) <= window)
        --first;
    if (loop.phase.size() - first < staying)
        return -1;
    return loop.phase[first].time - from;
}

void dump(const Run& run)
{
    if (!std::getenv("ILIQ_MARKS"))
        return;
    for (const Mark& mark : run.loop.changes)
        std::fprintf(stderr, "    %9.3f ns band %d dac %4d div_rst %d lock %d cal_fail %d\n", mark.time * 1e9,
                     mark.band, mark.dac, mark.div_rst, mark.lock, mark.cal_fail);
    for (const Flags& flag : run.probe.flags)
        std::fprintf(stderr, "    %9.3f ns lock %d lol %d cal_fail %d\n", flag.time * 1e9, flag.lock, flag.lol,
                     flag.cal_fail);
}

std::string band_fault(const Loop& loop)
{
    if (loop.bad_band_codes)
        return "band code not thermometer " + std::to_string(loop.bad_band_codes) + " times";
    return "";
}

// lock held at the end, in the band expected, settled within the limit from `from`
std::string lock_fault(const Run& run, int ratio, int band, double from)
{
    const Loop& loop = run.loop;
    const Outputs& out = loop.state();
    double settle = settle_time(loop, from);
    double flag = lock_rise(run.probe, from);
    std::fprintf(stderr, "  n %d: band %d (expected %d), word %d, settled %.1f ns, lock flag %.1f ns\n",
                 16 + ratio, loop.band(), band, out.dac, settle * 1e9, flag < 0 ? -1.0 : (flag - from) * 1e9);

    std::string reason = band_fault(loop);
    if (!reason.empty())
        return reason;
    if (out.cal_fail)
        return "cal_fail";
    if (!out.lock)
        return "no lock";
    if (loop.divide_ratio() != 16 + ratio)
        return "ratio output " + std::to_string(out.ratio);
    if (band >= 0 && loop.band() != band)
        return "band " + std::to_string(loop.band()) + ", expected " + std::to_string(band);
    if (settle < 0 || settle > lock_limit)
        return format("settled %.1f ns after the start", settle * 1e9);
    if (flag < 0 || flag - from > lock_limit)
        return format("lock flag %.1f ns after the start", (flag - from) * 1e9);
    for (const Flags& entry : run.probe.flags)
        if (entry.time == flag && entry.boost)
            return "lock declared with cp_boost high";
    return "";
}

// the dac word that the first close in `band` after `from` started from, or -1
// the word on the code lines when the pump opens, at the first close after the move to the band
int close_word(const Loop& loop, int band, double from)
{
    for (const Mark& mark : loop.changes) {
        if (mark.time <= from || mark.band != band)
            continue;
        for (std::size_t k = 0; k < loop.closes.size(); ++k)
            if (loop.closes[k] >= mark.time)
                return loop.close_words[k];
        return -1;
    }
    return -1;
}

// calibration
void case_lock(int ratio)
{
    int moves = 0;
    int expected = expected_band(base_tables, ratio, &moves);
    auto run = channel(base_tables, ratio, 4e-6);
    report("lock_n" + std::to_string(16 + ratio), lock_fault(*run, ratio, expected, run->loop.release_time()));
}

// first race at band 7 with the k-th feedback edge `offset` from the k-th reference edge
int race_decision(double offset, std::string& reason)
{
    const int race_cycles = 8;
    const int n = 16;
    Tables tables = base_tables;

    // parked from the first reference edge on, ring edge m lands at anchor + m / f
    for (int attempt = 0; attempt < 6; ++attempt) {
        auto run = std::make_unique<Run>(tables);
        Loop& loop = run->loop;
        loop.run_until(60 * period);
        int race_band = -1;
        for (const Mark& mark : loop.changes)
            if (!loop.releases.empty() && mark.time <= loop.releases.front())
                race_band = mark.band;
        if (race_band != 7) {
            reason = "no race at band 7";
            return -1;
        }
        double release = loop.releases.front();
        double target = release + race_cycles * period + offset;

        std::vector<Sample> after;
        for (const Sample& sample : loop.phase)
            if (sample.time > release)
                after.push_back(sample);
        if (after.size() < race_cycles) {
            reason = "fewer than 8 feedback edges in the race";
            return -1;
        }
        const Sample& landed = after[race_cycles - 1];

        if (std::fabs(landed.time - target) < 1e-15) {
            run = std::make_unique<Run>(tables);
            run->loop.run_until(release + (race_cycles + 6) * period);
            if (run->loop.releases.empty() || std::fabs(run->loop.releases.front() - release) > 1e-15) {
                reason = "release moved";
                return -1;
            }
            return run->loop.band();
        }

        double gain = tables.word_gain(7, loop.state().dac);
        double f = tables.f_bottom[7] * gain;
        double anchor = landed.time - landed.ring_edge / f;
        double edge = double(landed.ring_edge);
        for (int step = 0; step < 1000; ++step) {
            f = edge / (target - anchor);
            double next = std::floor(f * (release - anchor)) + race_cycles * n;
            if (next == edge)
                break;
            edge = next;
        }
        tables.f_bottom[7] = edge / (target - anchor) / gain;
    }
    reason = "feedback edge not placed";
    return -1;
}

void case_race_edge()
{
    std::string reason_before, reason_after;
    int before = race_decision(-1e-12, reason_before);
    int after = race_decision(1e-12, reason_after);
    std::fprintf(stderr, "  band after the first race: %d with feedback 1 ps early, %d with 1 ps late\n",
                 before, after);

    std::string reason;
    if (!reason_before.empty() || !reason_after.empty())
        reason = reason_before.empty() ? reason_after : reason_before;
    else if (before != 6)
        reason = "feedback 1 ps first kept band " + std::to_string(before);
    else if (after != 7)
        reason = "reference 1 ps first gave band " + std::to_string(after);
    report("race_edge", reason);
}

// the channel sits between the band 5 bottom at vlow and at vrest, so the word pins at 0
void case_step_down()
{
    const int ratio = 2;
    const int kept = 5;
    double target = (16 + ratio) * base_tables.fref;
    double between = 1.0 + 0.8 * (rest_gain(base_tables, kept) - 1.0);
    Tables tables = scaled(target / between / base_tables.f_bottom[kept]);
    int moves = 0;
    int expected = expected_band(tables, ratio, &moves);

    auto run = channel(tables, ratio, 5e-6);
    dump(*run);
    int preload = close_word(run->loop, kept - 1, run->loop.release_time());
    std::fprintf(stderr, "  band moves after the close %d, word at the new close %d\n", run->loop.band_moves_after_close,
                 preload);

    std::string reason;
    if (expected != kept - 1 || moves != 1)
        reason = "tables do not set up the case";
    else
        reason = lock_fault(*run, ratio, kept - 1, run->loop.release_time());
    if (reason.empty() && run->loop.band_moves_after_close != 1)
        reason = std::to_string(run->loop.band_moves_after_close) + " band moves";
    if (reason.empty() && preload != 600)
        reason = "new close from word " + std::to_string(preload) + ", not the band step";
    report("step_down", reason);
}

// the band step register sets the preload of a move, so a wrong step still locks but a good one is faster
void case_step_register()
{
    const int ratio = 2;
    const int kept = 5;
    double target = (16 + ratio) * base_tables.fref;
    double between = 1.0 + 0.8 * (rest_gain(base_tables, kept) - 1.0);
    Tables tables = scaled(target / between / base_tables.f_bottom[kept]);

    auto run = start(tables, ratio);
    run->loop.write(5, 300);
    run->loop.run_until(5e-6);
    int step = run->loop.read(5);
    int preload = close_word(run->loop, kept - 1, run->loop.release_time());
    std::string reason = lock_fault(*run, ratio, kept - 1, run->loop.release_time());
    std::fprintf(stderr, "  band step read back %d, word at the new close %d\n", step, preload);
    if (reason.empty() && step != 300)
        reason = "band step read back " + std::to_string(step);
    if (reason.empty() && preload != 300)
        reason = "new close from word " + std::to_string(preload) + ", not the band step";
    if (reason.empty() && run->loop.band_moves_after_close != 1)
        reason = std::to_string(run->loop.band_moves_after_close) + " band moves";
    report("step_register", reason);
}

// channels placed over one band step, with the dac gain and the pump current off their budget
void case_placements(int gain_percent, int pump_percent)
{
    const int steps = 12;
    int late = 0, runs = 0;
    double worst = 0;
    std::string first;
    for (int ratio = 0; ratio <= 4; ++ratio)
        for (int k = 0; k < steps; ++k) {
            Tables tables = scaled(std::pow(1.10, -double(k) / steps));
            for (double& gain : tables.dac_gain)
                gain *= gain_percent / 100.0;
            for (auto* currents : {&tables.plain.up, &tables.plain.down, &tables.boosted.up, &tables.boosted.down})
                for (double& current : *currents)
                    current *= pump_percent / 100.0;

            auto run = channel(tables, ratio, 4e-6);
            const Loop& loop = run->loop;
            ++runs;
            double settle = settle_time(loop, loop.release_time());
            double flag = lock_rise(run->probe, loop.release_time());
            bool boosted = false;
            for (const Flags& entry : run->probe.flags)
                boosted = boosted || (entry.lock && entry.boost);
            bool locked = loop.state().lock && !loop.state().cal_fail && settle >= 0 && flag >= 0 && !boosted;
            double taken = locked ? std::max(settle, flag - loop.release_time()) : 0;
            worst = std::max(worst, taken);
            if (!locked || taken > lock_limit) {
                ++late;
                dump(*run);
                if (first.empty())
                    first = "n " + std::to_string(16 + ratio) + " placement " + std::to_string(k) +
                            (locked ? format(" at %.1f ns", taken * 1e9)
                             : boosted ? " lock with cp_boost high" : " not locked at 4 us");
            }
        }
    std::fprintf(stderr, "  dac gain %d%%, pump %d%% of budget: %d of %d placements late or unlocked, worst lock %.1f ns\n",
                 gain_percent, pump_percent, late, runs, worst * 1e9);
    std::string name = "placements_gain" + std::to_string(gain_percent);
    if (pump_percent != 100)
        name += "_pump" + std::to_string(pump_percent);
    report(name, late ? std::to_string(late) + " misses, first " + first : "");
}

// calibration that cannot succeed
void case_range(const std::string& name, int ratio, const Tables& tables)
{
    auto run = channel(tables, ratio, 12e-6);
    const Outputs& out = run->loop.state();
    std::fprintf(stderr, "  band %d, word %d, expected band %d\n", run->loop.band(), out.dac,
                 expected_band(tables, ratio));

    std::string reason = band_fault(run->loop);
    if (!out.cal_fail)
        reason = "no cal_fail";
    else if (lock_rise(run->probe, 0) >= 0)
        reason = "lock reported";
    else if (!out.park || out.cp_en || !out.div_rst)
        reason = "loop not parked in fail";
    report(name, reason);
}

// a word pinned at either end of the dac while the loop tracks never wraps through the dither; from the first
// sample at the pinned word after `from` to a band move or cal_fail the word stays within two coarse steps of it
std::string pinned_fault(const Run& run, int pinned, int band, double from)
{
    const Loop& loop = run.loop;
    double failed = fail_rise(run.probe, from);
    dump(run);

    int at_end = 0, worst = 0;
    for (const Sample& sample : loop.phase) {
        if (sample.time <= from)
            continue;
        if ((failed >= 0 && sample.time >= failed) || (at_end && sample.band != band))
            break;
        if (sample.band != band)
            continue;
        if (sample.dac == pinned)
            ++at_end;
        else if (at_end)
            worst = std::max(worst, std::abs(sample.dac - pinned));
    }
    std::fprintf(stderr, "  band %d: %d samples at word %d, then %d codes away at most\n", band, at_end, pinned, worst);

    std::string reason = band_fault(loop);
    if (reason.empty() && at_end < 16)
        reason = "word not pinned at " + std::to_string(pinned);
    else if (reason.empty() && worst > 16)
        reason = "word left " + std::to_string(pinned) + " by " + std::to_string(worst) + " codes";
    return reason;
}

// the word pins at 0 in band 5 before the band steps down
void case_dither_zero()
{
    double between = 1.0 + 0.8 * (rest_gain(base_tables, 5) - 1.0);
    auto run = channel(scaled(18 * base_tables.fref / between / base_tables.f_bottom[5]), 2, 5e-6);
    report("dither_zero", pinned_fault(*run, 0, 5, 0));
}

// locked near the top of band 7, then a 3% faster reference pins the word at the top code until cal_fail
void case_dither_top()
{
    auto run = channel(scaled(20 * base_tables.fref / (base_tables.base(7, 950) * rest_gain(base_tables, 7))), 4, 4e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock || loop.band() != 7) {
        report("dither_top", "no lock in band 7 before the step");
        return;
    }
    double stepped = loop.now();
    loop.reference.frequency_step = 0.03;
    loop.reference.frequency_step_time = stepped;
    loop.run_until(stepped + 12e-6);
    std::string reason = pinned_fault(*run, 1023, 7, stepped);
    if (reason.empty() && !loop.state().cal_fail)
        reason = "no cal_fail";
    report("dither_top", reason);
}

// as dither_top in band-override, where the word may stay at the top code after the loss until the watchdog;
// after the loss the step is back at the fine step, so the lock is placed at word 1000 to reach the top in time
void case_dither_top_override()
{
    auto run = start(scaled(20 * base_tables.fref / (base_tables.base(7, 1000) * rest_gain(base_tables, 7))), 0);
    Loop& loop = run->loop;
    loop.write(1, 7);
    loop.write(0, 0x24);
    loop.run_until(4e-6);
    if (!loop.state().lock || loop.band() != 7) {
        report("dither_top_override", "no lock in band 7 before the step");
        return;
    }
    double stepped = loop.now();
    loop.reference.frequency_step = 0.03;
    loop.reference.frequency_step_time = stepped;
    loop.run_until(stepped + 12e-6);
    std::string reason = pinned_fault(*run, 1023, 7, stepped);
    if (reason.empty() && lol_rise(run->probe, stepped) < 0)
        reason = "no lol";
    else if (reason.empty() && !loop.state().cal_fail)
        reason = "no cal_fail";
    report("dither_top_override", reason);
}

// in lock the dac carries the fraction, so it steps between neighbouring codes around the register's word
void case_dither_lock()
{
    auto run = channel(base_tables, 1, 4e-6);
    Loop& loop = run->loop;
    int word = loop.read(4);
    loop.run_until(loop.now() + 1e-6);
    int low = 1023, high = 0, changes = 0;
    std::size_t first = loop.phase.size() > 200 ? loop.phase.size() - 200 : 0;
    for (std::size_t k = first; k < loop.phase.size(); ++k) {
        low = std::min(low, loop.phase[k].dac);
        high = std::max(high, loop.phase[k].dac);
        if (k > first && loop.phase[k].dac != loop.phase[k - 1].dac)
            ++changes;
    }
    std::fprintf(stderr, "  register word %d, dac %d to %d over the last 200 cycles, %d changes\n", word, low, high,
                 changes);

    std::string reason;
    if (!loop.state().lock)
        reason = "no lock";
    else if (high - low > 2 || word < low - 1 || word > high)
        reason = "dac strays from the word";
    else if (changes < 20)
        reason = "no dither";
    report("dither_lock", reason);
}

// registers
void case_registers()
{
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.run_until(1e-6);
    int gain = loop.read(2);
    int step = loop.read(5);
    loop.write(2, 0x3147);
    loop.write(1, 5);
    loop.write(5, 0x1ff);
    loop.run_until(loop.now() + 5 * period);
    int gain_after = loop.read(2);
    int band_after = loop.read(1);
    int step_after = loop.read(5);
    std::fprintf(stderr, "  gain 0x%04x, step %d at reset, then 0x%04x, band %d, step %d\n", gain, step, gain_after,
                 band_after, step_after);

    std::string reason;
    if (gain != 0x6958)
        reason = "gain at reset";
    else if (step != 600)
        reason = "band step at reset";
    else if (gain_after != 0x3147 || band_after != 5 || step_after != 0x1ff)
        reason = "written fields not read back";
    report("registers", reason);
}

void case_refused()
{
    auto run = channel(base_tables, 1, 3e-6);
    Loop& loop = run->loop;
    int before = loop.read(0);
    std::size_t releases = loop.releases.size();
    loop.write(0, 5 | 0x100);
    loop.run_until(loop.now() + 3 * period);
    int after = loop.read(0);
    int status = loop.read(3);
    loop.write(3, 0);
    loop.run_until(loop.now() + 3 * period);
    int cleared = loop.read(3);
    std::fprintf(stderr, "  control 0x%04x before, 0x%04x after, status 0x%04x, then 0x%04x\n", before, after,
                 status, cleared);

    std::string reason;
    if ((before & 7) != 1)
        reason = "ratio 1 not written before the case";
    else if (after != before)
        reason = "control changed";
    else if (!(status & 8))
        reason = "ratio_refused not set";
    else if (cleared & 8)
        reason = "ratio_refused not cleared by a status write";
    else if (loop.state().ratio != 1 || loop.releases.size() != releases || !loop.state().lock)
        reason = "refused write acted on the loop";
    report("ratio_refused", reason);
}

// restart
void case_restart_lock()
{
    auto run = channel(base_tables, 0, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report("restart_from_lock", "no lock before the restart");
        return;
    }
    std::size_t releases = loop.releases.size();
    double written = loop.now();
    loop.write(0, 0x100);
    loop.run_until(written + 4e-6);
    int control = loop.read(0);

    std::string reason = lock_fault(*run, 0, expected_band(base_tables, 0), written);
    if (reason.empty() && loop.releases.size() <= releases + 1)
        reason = "no race after the restart";
    else if (reason.empty() && (control & 0x100))
        reason = "restart reads back set";
    report("restart_from_lock", reason);
}

void case_restart_fail()
{
    int band = expected_band(base_tables, 0);
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, 0);
    loop.write(0, 0x20);
    loop.run_until(12e-6);
    if (!loop.state().cal_fail) {
        report("restart_from_fail", "no cal_fail before the restart");
        return;
    }
    double written = loop.now();
    loop.write(1, band);
    loop.write(0, 0x120);
    loop.run_until(written + 4e-6);
    report("restart_from_fail", lock_fault(*run, 0, band, written));
}

// the watchdog starts again at a restart late in a failing calibration
void case_restart_late()
{
    int band = expected_band(base_tables, 0);
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, 0);
    loop.write(0, 0x20);
    loop.run_until(1e-6);
    if (loop.releases.empty() || lock_rise(run->probe, 0) >= 0) {
        report("restart_late", "band 0 not forced");
        return;
    }

    // the close comes about 28 cycles after the entry that starts the watchdog
    loop.run_until(loop.releases.front() + (watchdog_cycles - 180) * period);
    double written = loop.now();
    bool failed_before = loop.state().cal_fail;
    loop.write(1, band);
    loop.write(0, 0x120);
    loop.run_until(written + 4e-6);
    std::string reason = loop.state().cal_fail ? "cal_fail" : "";
    if (reason.empty() && (failed_before || fail_rise(run->probe, 0) >= 0))
        reason = "cal_fail before the restart took effect";
    if (reason.empty())
        reason = lock_fault(*run, 0, band, written);
    report("restart_late", reason);
}

// a ratio that no band reaches, written after lock
void case_unreachable_ratio(const Tables& tables)
{
    auto run = channel(tables, 0, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report("unreachable_ratio", "no lock at n 16 before the write");
        return;
    }
    double written = loop.now();
    loop.write(0, 4);
    loop.run_until(written + 12e-6);
    const Outputs& out = loop.state();
    double failed = fail_rise(run->probe, written);
    std::fprintf(stderr, "  band %d, word %d, cal_fail %.1f ns after the write\n", loop.band(), out.dac,
                 failed < 0 ? -1.0 : (failed - written) * 1e9);

    std::string reason = band_fault(loop);
    if (!out.cal_fail)
        reason = "no cal_fail";
    else if (lock_rise(run->probe, written + 4 * period) >= 0)
        reason = "lock reported";
    else if (failed - written > (watchdog_cycles + 40) * period)
        reason = "cal_fail later than the watchdog";
    report("unreachable_ratio", reason);
}

// a mode change restarts the watchdog even where it starts no calibration
void case_watchdog_mode()
{
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, 0);
    loop.write(0, 0x20);
    loop.run_until(1e-6);
    if (loop.releases.empty() || lock_rise(run->probe, 0) >= 0) {
        report("watchdog_mode_change", "band 0 not forced");
        return;
    }
    loop.run_until(loop.releases.front() + 1500 * period);
    double written = loop.now();
    std::size_t releases = loop.releases.size();
    loop.write(0, 0x10);
    loop.run_until(written + 12e-6);
    double failed = fail_rise(run->probe, 0);
    std::fprintf(stderr, "  cal_fail %.0f cycles after the change into hold\n",
                 failed < 0 ? -1.0 : (failed - written) / period);

    std::string reason;
    if (failed < 0)
        reason = "no cal_fail";
    else if (loop.releases.size() != releases)
        reason = "the change into hold recalibrated";
    else if (std::fabs((failed - written) / period - watchdog_cycles) > 6)
        reason = format("cal_fail %.0f cycles after the change", (failed - written) / period);
    report("watchdog_mode_change", reason);
}

// band override
void case_override_lock()
{
    const int ratio = 3;
    int band = expected_band(base_tables, ratio);
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, band);
    loop.write(0, 0x20 | ratio);
    loop.run_until(4e-6);
    std::string reason = lock_fault(*run, ratio, band, loop.release_time());
    if (reason.empty() && loop.releases.size() != 1)
        reason = std::to_string(loop.releases.size()) + " divider releases, a race was run";
    report("override_lock", reason);
}

// a close from the dac register's preload: the stored word of a locked run, a boosted pull-in, and the
// word held within the dither while the fine step pulls the phase in
void case_preload_close()
{
    const int ratio = 3;
    int band = expected_band(base_tables, ratio);
    auto locked = start(base_tables, 0);
    locked->loop.write(1, band);
    locked->loop.write(0, 0x20 | ratio);
    locked->loop.run_until(4e-6);
    int stored = locked->loop.state().dac;

    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, band);
    loop.write(4, 0x8000 | stored);
    loop.write(0, 0x20 | ratio);
    loop.run_until(1e-6);
    if (loop.closes.empty()) {
        report("preload_close", "no close");
        return;
    }
    double close = loop.closes.front();
    run = start(base_tables, 0);
    Loop& again = run->loop;
    again.write(1, band);
    again.write(4, 0x8000 | stored);
    again.write(0, 0x20 | ratio);
    again.run_until(close + 2.5 * period);
    bool boosted = again.state().cp_boost;
    int furthest = 0;
    for (const Sample& sample : again.phase)
        if (sample.time > close)
            furthest = std::max(furthest, std::abs(sample.dac - stored));
    again.run_until(close + 20.5 * period);
    for (const Sample& sample : again.phase)
        if (sample.time > close)
            furthest = std::max(furthest, std::abs(sample.dac - stored));
    bool dropped = !again.state().cp_boost;
    again.run_until(close + 4e-6);
    std::fprintf(stderr, "  stored word %d, boost %d after two cycles and %d after twenty, word within %d codes\n",
                 stored, boosted, !dropped, furthest);

    std::string reason = lock_fault(*run, ratio, band, close);
    if (reason.empty() && !boosted)
        reason = "the pump was not boosted after the close";
    else if (reason.empty() && !dropped)
        reason = "the boost outlasted twenty cycles";
    else if (reason.empty() && furthest > 1)
        reason = "the word moved " + std::to_string(furthest) + " codes in the pull-in";
    report("preload_close", reason);
}

// the word that an override at `band` settles to at `ratio`, as a locked run would store it
int locked_word(int ratio, int band)
{
    auto run = start(base_tables, 0);
    run->loop.write(1, band);
    run->loop.write(0, 0x20 | ratio);
    run->loop.run_until(4e-6);
    return run->loop.state().lock ? run->loop.read(4) : -1;
}

// a close in band-override from a stored word `offset` codes off the settled one
void case_stored_word(int offset)
{
    const int ratio = 3;
    std::string name = "stored_word_off" + std::to_string(offset);
    int band = expected_band(base_tables, ratio);
    int settled = locked_word(ratio, band);
    if (settled < 0) {
        report(name, "no lock in band-override");
        return;
    }
    int stored = settled + offset <= 1023 ? settled + offset : settled - offset;

    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, band);
    loop.write(4, 0x8000 | stored);
    loop.write(0, 0x20 | ratio);
    loop.run_until(4e-6);
    if (loop.closes.empty()) {
        report(name, "no close");
        return;
    }
    double close = loop.closes.front();
    int from = loop.close_words.front();
    std::fprintf(stderr, "  settled word %d, stored word %d, close from %d, word at the end %d\n", settled, stored,
                 from, loop.read(4));

    std::string reason = lock_fault(*run, ratio, band, close);
    if (reason.empty() && from != stored)
        reason = "close from word " + std::to_string(from) + ", not the stored word";
    else if (reason.empty() && loop.releases.size() != 1)
        reason = "a race was run";
    report(name, reason);
}

// a close from a stored word with late left low and then high from before it: the first decision the
// accumulator takes must be the close's own, so the boost lasts as long either way
void case_stale_late()
{
    const int ratio = 3;
    int band = expected_band(base_tables, ratio);
    int stored = locked_word(ratio, band);
    if (stored < 0) {
        report("stale_late", "no lock in band-override");
        return;
    }

    int boosted[2] = {-1, -1};
    for (int late = 0; late < 2; ++late) {
        auto run = start(base_tables, 0);
        Loop& loop = run->loop;
        loop.write(1, band);
        loop.write(4, 0x8000 | stored);
        loop.write(0, 0x20 | ratio);
        loop.run_until(4e-6);
        if (!loop.state().lock) {
            report("stale_late", "no lock at the first close");
            return;
        }

        double written = loop.now();
        run->probe.hold_late(late);
        loop.write(4, 0x8000 | stored);
        loop.write(0, 0x120 | ratio);
        loop.run_until(written + 3e-6);
        auto close = std::upper_bound(loop.closes.begin(), loop.closes.end(), written);
        if (close == loop.closes.end()) {
            report("stale_late", "no close after the restart");
            return;
        }

        // comparisons from the close to the first one without the boost
        std::string errors;
        int count = 0;
        bool ended = false;
        for (const Sample& sample : loop.phase) {
            if (sample.time <= *close || ended)
                continue;
            if (errors.size() < 60)
                errors += format(" %.1f", sample.error * 1e12);
            if (sample.boost)
                ++count;
            else
                ended = true;
        }
        boosted[late] = ended ? count : -1;
        std::fprintf(stderr, "  late %s before the close from word %d: boost for %d comparisons, errors (ps)%s\n",
                     late ? "high" : "low", stored, count, errors.c_str());
    }

    std::string reason;
    if (boosted[0] < 0 || boosted[1] < 0)
        reason = "the boost did not end";
    else if (boosted[0] == 0 && boosted[1] == 0)
        reason = "no boost after the close";
    else if (boosted[0] != boosted[1])
        reason = "boost for " + std::to_string(boosted[0]) + " comparisons with late low before the close and "
                 + std::to_string(boosted[1]) + " with it high";
    report("stale_late", reason);
}

// a word stored for an override is left alone by a close after a race in normal mode
void case_stale_stored_word()
{
    const int ratio = 2;
    int band = expected_band(base_tables, ratio);
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(4, 0x8000 | 900);
    loop.write(0, ratio);
    loop.run_until(4e-6);
    if (loop.closes.empty()) {
        report("stale_stored_word", "no close");
        return;
    }
    double close = loop.closes.front();
    int from = loop.close_words.front();
    int climbed = 0;
    for (const Sample& sample : loop.phase)
        if (sample.time > close && sample.time < close + 12 * period)
            climbed = std::max(climbed, sample.dac - from);
    std::fprintf(stderr, "  close from word %d, %d codes up in the first 12 cycles\n", from, climbed);

    std::string reason = lock_fault(*run, ratio, band, loop.release_time());
    if (reason.empty() && from != 0)
        reason = "close after the race from word " + std::to_string(from);
    else if (reason.empty() && climbed < 24)
        reason = "close not in the coarse gear";
    report("stale_stored_word", reason);
}

// a slow drift of the ring after lock carries the word into the edge margin, and the loop calibrates again
void case_drift_after_lock()
{
    const int ratio = 2;
    const int kept = 4;
    double target = (16 + ratio) * base_tables.fref;
    Tables tables = scaled(target / (base_tables.base(kept, 100) * rest_gain(base_tables, kept)));
    auto run = channel(tables, ratio, 4e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock || loop.band() != kept) {
        report("drift_after_lock", "no lock in band " + std::to_string(kept) + " before the drift");
        return;
    }

    // temperature and supply together raise the ring by 1.2% over 400 us, in steps of 1 ppm
    double start_drift = loop.now();
    std::size_t releases = loop.releases.size();
    int locked_word = loop.read(4);
    const double total = 0.012, span = 400e-6;
    int steps = int(total / 1e-6);
    for (int k = 0; k < steps; ++k) {
        loop.run_until(start_drift + span * (k + 1) / steps);
        loop.scale_ring(1.0 + 1e-6);
    }
    loop.run_until(loop.now() + 4e-6);

    double lost = lol_rise(run->probe, start_drift);
    double dropped = lock_fall(run->probe, start_drift);
    int word_at_loss = -1;
    for (const Sample& sample : loop.phase)
        if (lost >= 0 && sample.time < lost)
            word_at_loss = sample.dac;
    dump(*run);
    std::fprintf(stderr, "  word %d at lock, lol %.1f us into the drift at word %d, band %d at the end, races %d\n",
                 locked_word, lost < 0 ? -1.0 : (lost - start_drift) * 1e6, word_at_loss, loop.band(),
                 int(loop.releases.size() - releases));

    std::string reason;
    if (lost < 0)
        reason = "no lol";
    else if (dropped < 0 || std::fabs(dropped - lost) > period / 2)
        reason = "lock did not drop with lol";
    else if (word_at_loss < 32 || word_at_loss > 48)
        reason = "lol at word " + std::to_string(word_at_loss) + ", not at the edge margin";
    else if (fail_rise(run->probe, start_drift) >= 0)
        reason = "cal_fail";
    else if (loop.releases.size() < releases + 2)
        reason = "no race after the loss";
    else
        reason = lock_fault(*run, ratio, kept - 1, lost);
    report("drift_after_lock", reason);
}

// an override whose channel settles inside the edge margin keeps its lock
void case_override_in_margin()
{
    const int ratio = 1;
    const int band = 5;
    double target = (16 + ratio) * base_tables.fref;
    Tables tables = scaled(target / (base_tables.base(band, 995) * rest_gain(base_tables, band)));
    auto run = start(tables, 0);
    Loop& loop = run->loop;
    loop.write(1, band);
    loop.write(0, 0x20 | ratio);
    loop.run_until(12e-6);
    int word = loop.read(4);
    std::fprintf(stderr, "  word %d, lol %d, lock rises %d\n", word, loop.state().lol, lock_rises(run->probe, 0));

    std::string reason = lock_fault(*run, ratio, band, loop.release_time());
    if (reason.empty() && word <= 1023 - 48)
        reason = "settled at word " + std::to_string(word) + ", outside the edge margin";
    else if (reason.empty() && (loop.state().lol || lol_rise(run->probe, 0) >= 0))
        reason = "lol";
    else if (reason.empty() && lock_rises(run->probe, 0) != 1)
        reason = "lock declared " + std::to_string(lock_rises(run->probe, 0)) + " times";
    report("override_in_margin", reason);
}

// a hold whose frozen word leaves a steady error of one sign keeps lock
void case_hold_one_sign()
{
    auto run = channel(base_tables, 0, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report("hold_one_sign", "no lock before the hold");
        return;
    }
    loop.write(0, 0x10);
    double stepped = loop.now() + 20 * period;
    loop.reference.frequency_step = 0.0005;
    loop.reference.frequency_step_time = stepped;
    loop.run_until(stepped + 12e-6);

    int longest = 0, length = 0;
    bool last = false;
    for (const Sample& sample : loop.phase) {
        if (sample.time <= stepped)
            continue;
        bool sign = sample.error > 0;
        length = (length && sign == last) ? length + 1 : 1;
        last = sign;
        longest = std::max(longest, length);
    }
    std::fprintf(stderr, "  longest run of one sign %d cycles, lol %d, lock %d, cal_fail %d\n", longest,
                 loop.state().lol, loop.state().lock, loop.state().cal_fail);

    std::string reason;
    if (longest < 1000)
        reason = "no steady error of one sign";
    else if (lol_rise(run->probe, stepped) >= 0)
        reason = "lol";
    else if (lock_fall(run->probe, stepped) >= 0 || !loop.state().lock)
        reason = "lock dropped";
    else if (fail_rise(run->probe, stepped) >= 0)
        reason = "cal_fail";
    report("hold_one_sign", reason);
}

// band 0 is far below the channel, so the loop slips a cycle every few reference cycles
void case_unreachable(const std::string& name, int ratio)
{
    auto run = channel(base_tables, ratio, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report(name, "no lock before the override");
        return;
    }

    double written = loop.now();
    loop.write(1, 0);
    loop.write(0, 0x20 | ratio);
    loop.run_until(written + 12e-6);
    const Outputs& out = loop.state();
    double failed = fail_rise(run->probe, written);
    dump(*run);
    std::fprintf(stderr, "  band %d, word %d, cal_fail %.1f ns after the write, lock %d\n", loop.band(), out.dac,
                 failed < 0 ? -1.0 : (failed - written) * 1e9, out.lock);

    std::string reason = band_fault(loop);
    if (!out.cal_fail)
        reason = "no cal_fail";
    else if (lock_rise(run->probe, written + 4 * period) >= 0)
        reason = "lock declared in band 0";
    else if (loop.band() != 0)
        reason = "override band not applied";
    else if (failed - written > (watchdog_cycles + 40) * period)
        reason = "cal_fail later than the watchdog";
    report(name, reason);
}

// a step in override mode is lost in the fine gear, and the watchdog from the loss ends it
void case_override_step()
{
    const int ratio = 0;
    int band = expected_band(base_tables, ratio);
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, band);
    loop.write(0, 0x20);
    loop.run_until(3e-6);
    if (!loop.state().lock) {
        report("override_step", "no lock before the step");
        return;
    }
    double stepped = loop.now() + 10 * period;
    loop.reference.frequency_step = 0.06;
    loop.reference.frequency_step_time = stepped;
    loop.run_until(stepped + 12e-6);

    double lost = lol_rise(run->probe, stepped);
    double failed = fail_rise(run->probe, stepped);
    double cycle = period / 1.06;
    std::fprintf(stderr, "  lol %.1f ns after the step, cal_fail %.0f cycles after the lol\n",
                 lost < 0 ? -1.0 : (lost - stepped) * 1e9, lost < 0 || failed < 0 ? -1.0 : (failed - lost) / cycle);

    std::string reason;
    if (lost < 0)
        reason = "no lol";
    else if (failed < 0)
        reason = "no cal_fail";
    else if (lock_rise(run->probe, lost) >= 0 && lock_rise(run->probe, lost) < failed)
        reason = "lock declared again";
    else if (std::fabs((failed - lost) / cycle - watchdog_cycles) > 4)
        reason = format("cal_fail %.0f cycles after the lol", (failed - lost) / cycle);
    report("override_step", reason);
}

// loss of lock in normal mode, its clear, and a new lock in the coarse gear
void case_lost(const std::string& name, double phase_step, double frequency_step)
{
    const int ratio = 0;
    auto run = channel(base_tables, ratio, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report(name, "no lock before the step");
        return;
    }
    double stepped = loop.now() + 10 * period;
    if (phase_step != 0) {
        loop.reference.phase_step = phase_step;
        loop.reference.phase_step_time = stepped;
    } else {
        loop.reference.frequency_step = frequency_step;
        loop.reference.frequency_step_time = stepped;
    }
    loop.run_until(stepped + 4e-6);

    double lost = lol_rise(run->probe, stepped);
    double dropped = lock_fall(run->probe, stepped);
    double regained = lock_rise(run->probe, stepped);
    bool lol_kept = loop.state().lol;
    dump(*run);
    std::fprintf(stderr, "  lol %.1f ns after the step, lock again %.1f ns after it, word %d\n",
                 lost < 0 ? -1.0 : (lost - stepped) * 1e9, regained < 0 ? -1.0 : (regained - stepped) * 1e9,
                 loop.state().dac);

    loop.write(3, 0);
    loop.run_until(loop.now() + 4 * period);
    bool lol_after = loop.state().lol;

    std::string reason;
    if (lost < 0)
        reason = "no lol";
    else if (dropped < 0 || std::fabs(dropped - lost) > period / 2)
        reason = "lock did not drop with lol";
    else if (regained < 0 || !loop.state().lock)
        reason = "no lock after the loss";
    else if (regained - lost > lock_limit)
        reason = format("lock %.1f ns after the loss", (regained - lost) * 1e9);
    else if (settle_time(loop, lost) < 0)
        reason = "phase not within 10 ps at the end";
    else if (loop.state().cal_fail)
        reason = "cal_fail";
    else if (!lol_kept)
        reason = "lol cleared before the status write";
    else if (lol_after)
        reason = "lol not cleared by the status write";
    report(name, reason);
}

// integral-hold
void case_hold()
{
    auto run = channel(base_tables, 0, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report("integral_hold", "no lock before the hold");
        return;
    }

    int band = loop.band();
    std::size_t releases = loop.releases.size();
    double written = loop.now();
    loop.write(0, 0x10);
    loop.run_until(written + 2e-6);
    int status = loop.read(3);

    int held_word = loop.state().dac;
    int moved = 0;
    for (const Sample& sample : loop.phase)
        if (sample.time > written + 4 * period && sample.dac != held_word)
            ++moved;

    std::string reason = band_fault(loop);
    if (lock_fall(run->probe, written) >= 0)
        reason = "lock dropped in hold";
    else if (loop.releases.size() != releases || loop.band() != band || loop.state().park)
        reason = "recalibrated on entering hold";
    else if (((status >> 8) & 15) != hold)
        reason = "state " + std::to_string((status >> 8) & 15) + " in hold";
    else if (moved)
        reason = "word moved in hold";

    double changed = loop.now();
    loop.write(0, 0x11);
    loop.run_until(changed + 4e-6);
    int expected = expected_band(base_tables, 1);
    int steps = 0;
    for (std::size_t k = 1; k < loop.phase.size(); ++k)
        if (loop.phase[k].time > changed && loop.phase[k].dac != loop.phase[k - 1].dac)
            ++steps;
    std::fprintf(stderr, "  hold word %d, after the ratio write %d word steps\n", held_word, steps);

    if (reason.empty() && loop.releases.size() == releases)
        reason = "ratio write in hold did not recalibrate";
    if (reason.empty() && steps < 8)
        reason = "accumulator frozen before the new lock";
    if (reason.empty())
        reason = lock_fault(*run, 1, expected, changed);
    report("integral_hold", reason);
}

// a small drift in hold is held by the proportional path with one sign of late and the count right
void case_hold_drift_small()
{
    auto run = channel(base_tables, 0, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report("hold_drift_small", "no lock before the hold");
        return;
    }
    loop.write(0, 0x10);
    double stepped = loop.now() + 20 * period;
    loop.reference.frequency_step = 0.001;
    loop.reference.frequency_step_time = stepped;
    loop.run_until(stepped + 12e-6);

    int rises = lock_rises(run->probe, stepped);
    double fall = lock_fall(run->probe, stepped);
    std::fprintf(stderr, "  lock rises %d, lock falls at %.1f ns, lol %d, cal_fail %d, final error %.1f ps\n", rises,
                 fall < 0 ? -1.0 : (fall - stepped) * 1e9, loop.state().lol, loop.state().cal_fail,
                 loop.phase.back().error * 1e12);

    std::string reason;
    if (rises)
        reason = "lock declared again in hold";
    else if (loop.state().cal_fail)
        reason = "cal_fail";
    else if (!loop.state().lock || loop.state().lol)
        reason = "lock lost on a drift that the proportional path holds";
    report("hold_drift_small", reason);
}

// a drift beyond the proportional path slips, and a frozen hold must not be declared locked again
void case_hold_drift()
{
    auto run = channel(base_tables, 0, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report("hold_drift", "no lock before the hold");
        return;
    }
    loop.write(0, 0x10);
    double stepped = loop.now() + 20 * period;
    loop.reference.frequency_step = 0.15;
    loop.reference.frequency_step_time = stepped;
    loop.run_until(stepped);
    int held_word = loop.state().dac;
    int held_band = loop.band();
    loop.run_until(stepped + 12e-6);
    int moved = 0;
    for (const Sample& sample : loop.phase)
        if (sample.time > stepped && (sample.dac != held_word || sample.band != held_band))
            ++moved;

    double lost = lol_rise(run->probe, stepped);
    double failed = fail_rise(run->probe, stepped);
    double cycle = period / 1.15;
    std::fprintf(stderr, "  lol %.1f ns after the step, cal_fail %.0f cycles after the lol\n",
                 lost < 0 ? -1.0 : (lost - stepped) * 1e9, lost < 0 || failed < 0 ? -1.0 : (failed - lost) / cycle);

    std::string reason;
    if (lost < 0)
        reason = "no lol";
    else if (lock_rises(run->probe, stepped))
        reason = "lock declared again in hold";
    else if (moved)
        reason = "word or band moved in hold after the loss";
    else if (failed < 0)
        reason = "no cal_fail";
    else if (std::fabs((failed - lost) / cycle - watchdog_cycles) > 4)
        reason = format("cal_fail %.0f cycles after the lol", (failed - lost) / cycle);
    report("hold_drift", reason);
}

// mode changes from lock, mode 3 acting as 0
void case_mode(int from, int to)
{
    const int ratio = 1;
    int band = expected_band(base_tables, ratio);
    auto effective = [](int mode) { return mode == 3 ? 0 : mode; };
    std::string name = "mode_" + std::to_string(from) + "_to_" + std::to_string(to);

    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    loop.write(1, band);
    loop.write(0, (from << 4) | ratio);
    loop.run_until(4e-6);
    if (!loop.state().lock) {
        report(name, "no lock before the change");
        return;
    }

    std::size_t releases = loop.releases.size();
    double written = loop.now();
    loop.write(0, (to << 4) | ratio);
    loop.run_until(written + 4e-6);
    int status = loop.read(3);
    int state = (status >> 8) & 15;
    bool recalibrated = loop.releases.size() != releases;
    bool expect_recal = effective(to) != effective(from) && effective(to) != 1;

    std::string reason;
    if (recalibrated != expect_recal)
        reason = expect_recal ? "no recalibration" : "recalibrated";
    else if (!expect_recal && lock_fall(run->probe, written) >= 0)
        reason = "lock dropped";
    else if (effective(to) == 1 && state != hold)
        reason = "state " + std::to_string(state) + " in hold";
    if (reason.empty())
        reason = lock_fault(*run, ratio, band, expect_recal ? written : loop.release_time());
    report(name, reason);
}

// reset pulled in each state, then a normal start from the release
void case_reset(int state)
{
    std::string name = std::string("reset_in_") + state_names[state];
    const int ratio = 0;
    int band = expected_band(base_tables, ratio);
    auto run = start(base_tables, 0);
    Loop& loop = run->loop;
    Probe& probe = run->probe;

    if (state == hold) {
        loop.run_until(3e-6);
        loop.write(0, 0x10);
    } else if (state == fail) {
        loop.write(1, 0);
        loop.write(0, 0x20);
    }
    probe.arm(state, loop.release_time() + 8 * period);
    loop.run_until(state == fail ? 14e-6 : 6e-6);
    loop.run_until(loop.now() + 8 * period);

    if (probe.asserted_at < 0 || probe.released_at < 0) {
        report(name, "state never reached");
        return;
    }
    const Outputs& held = probe.in_reset;
    double from = probe.released_at;
    loop.run_until(from + 4e-6);
    std::fprintf(stderr, "  reset at %.1f ns in state %d, released at %.1f ns\n", probe.asserted_at * 1e9,
                 probe.state_at_reset, from * 1e9);

    std::string reason;
    if (probe.state_at_reset != state)
        reason = "reset in state " + std::to_string(probe.state_at_reset);
    else if (held.band_code != 0 || held.dac != 0 || held.ratio != 0 || held.cp_en || held.cp_boost || !held.park ||
             !held.div_rst || held.lock || held.lol || held.cal_fail)
        reason = "outputs not at their reset values during reset";
    if (reason.empty())
        reason = lock_fault(*run, ratio, band, from);
    report(name, reason);
}

}

int main(int argc, char** argv)
{
    try {
        base_tables = argc > 1 ? load_tables(argv[1]) : budget_tables();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }
    tables_name = argc > 1 ? argv[1] : "budget";
    period = 1.0 / base_tables.fref;
    std::fprintf(stderr, "tables: %s\n", tables_name.c_str());

    for (int ratio = 0; ratio <= 4; ++ratio)
        case_lock(ratio);
    case_race_edge();
    case_step_down();
    case_step_register();
    for (int percent : {80, 100, 120})
        case_placements(percent, 100);
    case_placements(100, 76);

    const Tables& base = base_tables;
    case_range("range_low", 0, scaled(16 * base.fref * 1.05 / base.f_bottom[0]));
    case_range("range_high", 4, scaled(20 * base.fref / 1.05 / (base.base(7, 1023) * rest_gain(base, 7))));

    case_unreachable_ratio(scaled(20 * base.fref / 1.05 / (base.base(7, 1023) * rest_gain(base, 7))));

    case_dither_zero();
    case_dither_top();
    case_dither_top_override();
    case_dither_lock();

    case_registers();
    case_refused();
    case_watchdog_mode();

    case_restart_lock();
    case_restart_fail();
    case_restart_late();

    case_override_lock();
    case_preload_close();
    case_stored_word(13);
    case_stored_word(600);
    case_stale_stored_word();
    case_stale_late();
    case_override_in_margin();
    case_unreachable("unreachable_override", 0);
    case_unreachable("override_slipping", 4);
    case_override_step();

    case_lost("lol_phase_step", 1.5 * period, 0);
    case_lost("lol_frequency_step", 0, 0.02);

    case_hold();
    case_hold_drift_small();
    case_hold_drift();
    case_hold_one_sign();
    case_drift_after_lock();

    for (int from = 0; from < 4; ++from)
        for (int to = 0; to < 4; ++to)
            if (from != to)
                case_mode(from, to);

    for (int state = bias; state <= fail; ++state)
        case_reset(state);

    for (const std::string& miss : misses)
        std::fprintf(stderr, "miss: %s\n", miss.c_str());
    std::printf("failures = %d\ncases = %d\n", failures, cases);
    return failures ? 1 : 0;
}
