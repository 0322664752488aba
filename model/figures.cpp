#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.h"
#include "transfer.h"
#include "verilated_controller.h"

using namespace iliq;

namespace {

struct Run {
    VerilatedController controller;
    Loop loop;

    explicit Run(const Tables& tables) : loop(tables, controller) {}
};

// reference delayed by `delay` from t = 0, so the whole train moves and no edge is lost
std::unique_ptr<Run> start(const Tables& tables, int ratio, double delay)
{
    auto run = std::make_unique<Run>(tables);
    run->loop.reference.phase_step = delay;
    run->loop.reference.phase_step_time = 0.0;
    run->loop.write(0, ratio);
    return run;
}

struct LockResult {
    double worst = 0.0;
    int unlocked = 0;
};

LockResult lock_times(const Tables& tables, int phases, double stop)
{
    LockResult result;
    double period = 1.0 / tables.fref;
    for (int ratio = 0; ratio <= 4; ++ratio) {
        double channel_worst = 0.0;
        int channel_unlocked = 0;
        for (int phase = 0; phase < phases; ++phase) {
            auto run = start(tables, ratio, phase * period / phases);
            run->loop.run_until(stop);
            double time = run->loop.lock_time(10e-12);
            if (time < 0 || run->loop.state().cal_fail) {
                ++channel_unlocked;
                time = stop;
            }
            channel_worst = std::max(channel_worst, time);
        }
        std::fprintf(stderr, "lock N = %d: worst %.3f us over %d start phases, %d not within 10 ps by %.1f us\n",
                     16 + ratio, channel_worst * 1e6, phases, channel_unlocked, stop * 1e6);
        result.worst = std::max(result.worst, channel_worst);
        result.unlocked += channel_unlocked;
    }
    return result;
}

struct Transfer {
    double bandwidth;
    double peaking_db;
};

// feedback phase against the reference's, by lock-in over whole modulation cycles
std::complex<double> tone(Run& run, double amplitude, double frequency)
{
    Loop& loop = run.loop;
    double period = 1.0 / loop.reference.frequency;
    double cycle = 1.0 / frequency;
    double begin = std::ceil(loop.now() / period) * period;
    int settle_cycles = int(std::ceil(std::max(0.6e-6, 2 * cycle) / cycle));
    int measure_cycles = int(std::ceil(std::max(1.0e-6, 2 * cycle) / cycle));
    double from = begin + settle_cycles * cycle;
    double to = from + measure_cycles * cycle;

    loop.reference.modulation_amplitude = amplitude;
    loop.reference.modulation_frequency = frequency;
    loop.reference.modulation_start = begin;
    loop.reference.modulation_stop = to;
    std::size_t first = loop.fb_rises.size();
    loop.run_until(to);

    std::vector<double> grid, offsets;
    for (std::size_t k = first; k < loop.fb_rises.size(); ++k) {
        double t = loop.fb_rises[k];
        double nearest = std::round(t / period) * period;
        if (nearest < from || nearest >= to)
            continue;
        grid.push_back(nearest);
        offsets.push_back(t - nearest);
    }
    loop.reference.modulation_amplitude = 0.0;
    return lock_in(grid, offsets, amplitude, frequency, begin);
}

Transfer jitter_transfer(const Tables& tables, int ratio, double amplitude)
{
    const double tones[] = {0.2e6, 0.4e6, 0.7e6, 1e6,   1.5e6, 2e6,   2.5e6, 3e6,  3.5e6,
                            4e6,   4.5e6, 5e6,   5.5e6, 6e6,   7e6,   8e6,   9e6,  10e6,
                            12e6,  14e6,  17e6,  20e6,  25e6,  30e6,  40e6,  50e6, 60e6};
    auto run = start(tables, ratio, 0.0);
    Loop& loop = run->loop;
    while (!loop.state().lock && loop.now() < 10e-6)
        loop.run_until(loop.now() + 0.5e-6);
    if (!loop.state().lock)
        throw std::runtime_error("N = " + std::to_string(16 + ratio) + " not locked at 10 us");
    loop.run_until(loop.now() + 0.5e-6);

    std::vector<Point> response;
    for (double frequency : tones) {
        double db = 20 * std::log10(std::abs(tone(*run, amplitude, frequency)));
        std::fprintf(stderr, "transfer N = %d: %5.2f MHz %7.3f dB%s\n", 16 + ratio, frequency * 1e-6, db,
                     loop.state().lock ? "" : ", lock lost");
        response.push_back({frequency, db});
        if (db < -6.0 && response.size() > 2)
            break;
    }
    return {bandwidth(response), peaking(response)};
}

// band changes that no transistor run has shown clean: a code that is not a thermometer code, or a
// move of more bands at once than `checked`, and ring cycles shorter than half the fastest table point
int runts_after(const Loop& loop, std::size_t first_change, double shortest_allowed, int checked)
{
    int count = loop.bad_band_codes;
    for (std::size_t k = std::max<std::size_t>(first_change, 1); k < loop.changes.size(); ++k)
        if (std::abs(loop.changes[k].band - loop.changes[k - 1].band) > checked)
            ++count;
    if (loop.shortest_cycle < shortest_allowed)
        ++count;
    return count;
}

int mode_change_runts(const Tables& tables, int checked)
{
    double fastest = tables.freq(7, 1023, tables.entries.at("pump_v3"));
    int total = 0;
    for (int ratio = 0; ratio <= 4; ++ratio) {
        auto run = start(tables, ratio, 0.0);
        Loop& loop = run->loop;
        while (!loop.state().lock && loop.now() < 10e-6)
            loop.run_until(loop.now() + 0.5e-6);
        int band = loop.band();
        int neighbour = band > 0 ? band - 1 : band + 1;
        std::size_t first = loop.changes.size();
        int bad_before = loop.bad_band_codes;

        // every pair of modes: 0 normal, 1 integral-hold, 2 band-override
        struct Step {
            int mode, band;
        };
        const Step steps[] = {{1, band}, {2, band}, {1, band}, {0, band},      {2, band},
                              {0, band}, {2, neighbour}, {1, neighbour}, {0, neighbour}};
        for (const Step& step : steps) {
            loop.write(1, step.band);
            loop.write(0, ratio | step.mode << 4);
            loop.run_until(loop.now() + 3e-6);
        }
        int count = runts_after(loop, first, 0.5 / fastest, checked) - bad_before;
        std::fprintf(stderr, "mode changes N = %d: band %d and %d, %d runt events, %s at the end\n",
                     16 + ratio, band, neighbour, count,
                     loop.state().lock ? "locked" : (loop.state().cal_fail ? "cal_fail" : "not locked"));
        total += count;
    }
    return total;
}

}

int main(int argc, char** argv)
{
    std::string tables_path;
    int phases = 16;
    int checked = 1;
    for (int k = 1; k + 1 < argc; k += 2) {
        std::string option = argv[k];
        if (option == "--tables")
            tables_path = argv[k + 1];
        else if (option == "--phases")
            phases = std::atoi(argv[k + 1]);
        else if (option == "--band-move-checked")
            checked = std::atoi(argv[k + 1]);
        else {
            std::fprintf(stderr, "usage: iliq-figures --tables FILE [--phases N] [--band-move-checked BANDS]\n");
            return 2;
        }
    }
    if (tables_path.empty() || phases < 1 || checked < 0 || argc % 2 == 0) {
        std::fprintf(stderr, "usage: iliq-figures --tables FILE [--phases N] [--band-move-checked BANDS]\n");
        return 2;
    }

    try {
        Tables tables = load_tables(tables_path);
        std::fprintf(stderr, "loop model on %s\n", tables_path.c_str());

        LockResult lock = lock_times(tables, phases, 5e-6);
        std::printf("lock_time_us = %.4f\n", lock.worst * 1e6);
        std::printf("unlocked_runs = %d\n", lock.unlocked);

        double low = 1e30, high = 0, peaking = 0;
        for (int ratio : {0, 4}) {
            Transfer transfer = jitter_transfer(tables, ratio, 2e-12);
            std::fprintf(stderr, "transfer N = %d: bandwidth %.3f MHz, peaking %.3f dB\n", 16 + ratio,
                         transfer.bandwidth * 1e-6, transfer.peaking_db);
            low = std::min(low, transfer.bandwidth);
            high = std::max(high, transfer.bandwidth);
            peaking = std::max(peaking, transfer.peaking_db);
        }
        std::printf("bandwidth_min_mhz = %.4f\n", low * 1e-6);
        std::printf("bandwidth_max_mhz = %.4f\n", high * 1e-6);
        std::printf("peaking_db = %.4f\n", peaking);

        std::printf("runt_pulses = %d\n", mode_change_runts(tables, checked));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "iliq-figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
