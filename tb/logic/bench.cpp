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
double period;

int failures = 0, cases = 0;

void report(const std::string& name, const std::string& reason)
{
    ++cases;
    if (reason.empty())
        std::fprintf(stderr, "case %s: pass\n", name.c_str());
    else {
        ++failures;
        std::fprintf(stderr, "case %s: FAIL %s\n", name.c_str(), reason.c_str());
    }
}

std::string format(const char* pattern, double value)
{
    char text[128];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

struct Run {
    Tables tables;
    VerilatedController controller;
    Loop loop;

    explicit Run(const Tables& tables_in) : tables(tables_in), loop(tables, controller) {}
};

std::unique_ptr<Run> channel(const Tables& tables, int ratio, double stop)
{
    auto run = std::make_unique<Run>(tables);
    run->loop.write(0, ratio);
    run->loop.run_until(stop);
    return run;
}

// band range by scaling every band bottom
Tables scaled(double factor)
{
    Tables tables = base_tables;
    for (double& f : tables.f_bottom)
        f *= factor;
    return tables;
}

bool lock_seen(const Loop& loop, double from)
{
    for (const Mark& mark : loop.changes)
        if (mark.time >= from && mark.lock)
            return true;
    return false;
}

bool lock_dropped(const Loop& loop, double from)
{
    for (const Mark& mark : loop.changes)
        if (mark.time >= from && !mark.lock)
            return true;
    return false;
}

bool phase_settled(const Loop& loop, int count, double window = 10e-12)
{
    if (int(loop.phase.size()) < count)
        return false;
    for (std::size_t k = loop.phase.size() - count; k < loop.phase.size(); ++k)
        if (std::fabs(loop.phase[k].error) > window)
            return false;
    return true;
}

void dump(const Loop& loop)
{
    if (!std::getenv("ILIQ_MARKS"))
        return;
    for (const Mark& mark : loop.changes)
        std::fprintf(stderr, "    %9.3f ns band %d dac %4d div_rst %d lock %d cal_fail %d\n", mark.time * 1e9,
                     mark.band, mark.dac, mark.div_rst, mark.lock, mark.cal_fail);
}

std::string common_faults(const Loop& loop)
{
    if (loop.bad_band_codes)
        return "band code not thermometer " + std::to_string(loop.bad_band_codes) + " times";
    return "";
}

void case_lock(int ratio)
{
    Tables tables = base_tables;
    int moves = 0;
    int expected = expected_band(tables, ratio, &moves);
    auto run = channel(tables, ratio, 4e-6);
    Loop& loop = run->loop;
    const Outputs& out = loop.state();
    double lock_time = loop.lock_time();

    std::fprintf(stderr, "  ratio n %d: band %d (expected %d), word %d, lock time %.1f ns, moves %d\n",
                 16 + ratio, loop.band(), expected, out.dac, lock_time * 1e9, loop.band_moves_after_close);

    std::string reason = common_faults(loop);
    if (!out.lock)
        reason = "no lock";
    else if (out.cal_fail)
        reason = "cal_fail";
    else if (loop.divide_ratio() != 16 + ratio)
        reason = "ratio output " + std::to_string(out.ratio);
    else if (loop.band() != expected)
        reason = "band " + std::to_string(loop.band()) + ", expected " + std::to_string(expected);
    else if (lock_time < 0 || lock_time >= 2e-6)
        reason = format("lock time %.1f ns", lock_time * 1e9);
    report("lock_n" + std::to_string(16 + ratio), reason);
}

// first race at band 7 with the k-th feedback edge `offset` from the k-th reference edge
int race_decision(double offset, std::string& reason)
{
    const int race = 8;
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
        double target = release + race * period + offset;

        std::vector<Sample> after;
        for (const Sample& sample : loop.phase)
            if (sample.time > release)
                after.push_back(sample);
        if (after.size() < race) {
            reason = "fewer than 8 feedback edges in the race";
            return -1;
        }
        const Sample& landed = after[race - 1];

        if (std::fabs(landed.time - target) < 1e-15) {
            run = std::make_unique<Run>(tables);
            run->loop.run_until(release + (race + 6) * period);
            if (run->loop.releases.empty() || std::fabs(run->loop.releases.front() - release) > 1e-15) {
                reason = "release moved";
                return -1;
            }
            return run->loop.band();
        }

        double f = tables.base(7, loop.state().dac);
        double anchor = landed.time - landed.ring_edge / f;
        double edge = double(landed.ring_edge);
        for (int step = 0; step < 1000; ++step) {
            f = edge / (target - anchor);
            double next = std::floor(f * (release - anchor)) + race * n;
            if (next == edge)
                break;
            edge = next;
        }
        tables.f_bottom[7] = edge / (target - anchor) / tables.word_gain(loop.state().dac);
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

void case_step_down()
{
    const int ratio = 2;
    const int kept = 5;
    const Tables& base = base_tables;
    // the channel sits between the bottom at vlow and the bottom at vrest (1.2 % apart). the race
    // resolves one ring cycle in 8 n (0.7 % at n = 18), so the channel is placed 0.95 % up.
    double target = (16 + ratio) * base.fref;
    Tables tables = scaled(target / 1.0095 / base.f_bottom[kept]);
    int moves = 0;
    int expected = expected_band(tables, ratio, &moves);

    auto run = channel(tables, ratio, 5e-6);
    Loop& loop = run->loop;
    const Outputs& out = loop.state();
    dump(loop);
    std::fprintf(stderr, "  band %d (expected %d), word %d, band moves after close %d\n", loop.band(),
                 expected, out.dac, loop.band_moves_after_close);

    std::string reason = common_faults(loop);
    if (expected != kept - 1 || moves != 1)
        reason = "tables do not set up the case";
    else if (!out.lock || out.cal_fail)
        reason = out.cal_fail ? "cal_fail" : "no lock";
    else if (loop.band() != kept - 1)
        reason = "band " + std::to_string(loop.band());
    else if (loop.band_moves_after_close != 1)
        reason = std::to_string(loop.band_moves_after_close) + " band moves";
    report("step_down", reason);
}

void case_range(const std::string& name, int ratio, const Tables& tables)
{
    auto run = channel(tables, ratio, 12e-6);
    Loop& loop = run->loop;
    const Outputs& out = loop.state();
    std::fprintf(stderr, "  %s: band %d, word %d, expected band %d\n", name.c_str(), loop.band(),
                 out.dac, expected_band(tables, ratio));

    std::string reason = common_faults(loop);
    if (!out.cal_fail)
        reason = "no cal_fail";
    else if (lock_seen(loop, 0))
        reason = "lock reported";
    report(name, reason);
}

void case_unreachable()
{
    auto run = channel(base_tables, 0, 3e-6);
    Loop& loop = run->loop;
    if (!loop.state().lock) {
        report("unreachable_override", "no lock before the override");
        return;
    }

    double written = loop.now();
    loop.write(1, 0);
    loop.write(0, 0x20);
    loop.run_until(written + 12e-6);
    const Outputs& out = loop.state();
    dump(loop);
    std::fprintf(stderr, "  band %d, word %d, cal_fail %d, lock %d\n", loop.band(), out.dac,
                 out.cal_fail, out.lock);

    std::string reason = common_faults(loop);
    if (!out.cal_fail)
        reason = "no cal_fail";
    else if (out.lock)
        reason = "lock reported";
    else if (loop.band() != 0)
        reason = "override band not applied";
    report("unreachable_override", reason);
}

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

    std::string reason = common_faults(loop);
    if (lock_dropped(loop, written))
        reason = "lock dropped in hold";
    else if (loop.releases.size() != releases || loop.band() != band || loop.state().park)
        reason = "recalibrated on entering hold";

    int held_word = loop.state().dac;
    double changed = loop.now();
    loop.write(0, 0x11);
    loop.run_until(changed + 5e-6);
    const Outputs& out = loop.state();
    Tables tables = base_tables;
    int expected = expected_band(tables, 1);

    int word_steps = 0;
    for (std::size_t k = 1; k < loop.phase.size(); ++k)
        if (loop.phase[k].time > changed && loop.phase[k].dac != loop.phase[k - 1].dac)
            ++word_steps;
    std::fprintf(stderr, "  hold word %d, after the ratio write band %d (expected %d), word %d, %d word steps\n",
                 held_word, loop.band(), expected, out.dac, word_steps);

    if (!reason.empty()) {
        report("integral_hold", reason);
        return;
    }
    if (loop.releases.size() == releases)
        reason = "ratio write in hold did not recalibrate";
    else if (!out.lock || out.cal_fail)
        reason = out.cal_fail ? "cal_fail after the ratio write" : "no lock after the ratio write";
    else if (loop.divide_ratio() != 17 || loop.band() != expected)
        reason = "ended at n = " + std::to_string(loop.divide_ratio()) + ", band " + std::to_string(loop.band());
    else if (word_steps < 8)
        reason = "accumulator frozen";
    else if (!phase_settled(loop, 64))
        reason = "phase not within 10 ps";
    report("integral_hold", reason);
}

void case_refused()
{
    auto run = channel(base_tables, 1, 1e-6);
    Loop& loop = run->loop;
    int before = loop.read(0);
    loop.write(0, 5);
    loop.run_until(loop.now() + 3 * period);
    int after = loop.read(0);
    int status = loop.read(3);
    std::fprintf(stderr, "  control 0x%04x before, 0x%04x after, status 0x%04x\n", before, after, status);

    std::string reason;
    if ((before & 7) != 1)
        reason = "ratio 1 not written before the case";
    else if (after != before)
        reason = "control changed";
    else if (!(status & 8))
        reason = "ratio_refused not set";
    else if (loop.state().ratio != 1)
        reason = "ratio output changed";
    report("ratio_refused", reason);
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
    period = 1.0 / base_tables.fref;
    std::fprintf(stderr, "tables: %s\n", argc > 1 ? argv[1] : "budget");

    for (int ratio = 0; ratio <= 4; ++ratio)
        case_lock(ratio);
    case_race_edge();
    case_step_down();

    const Tables& base = base_tables;
    double rest = 1.0 + base.kvco_rel * (base.vrest - base.vlow);
    case_range("range_low", 0, scaled(16 * base.fref * 1.05 / base.f_bottom[0]));
    case_range("range_high", 4, scaled(20 * base.fref / 1.05 / (base.base(7, 1023) * rest)));

    case_unreachable();
    case_hold();
    case_refused();

    std::printf("failures = %d\ncases = %d\n", failures, cases);
    return failures ? 1 : 0;
}
