#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.h"
#include "verilated_controller.h"

using namespace iliq;

namespace {

struct Options {
    std::string tables_path;
    int ratio = 4;
    int band = -1;
    int word = -1;
    double error = -30e-12;
    int cycles = 20;
    double ring_frequency = 0.0;
};

struct Run {
    VerilatedController controller;
    Loop loop;

    explicit Run(const Tables& tables) : loop(tables, controller) {}
};

// the loop bench's register script: gain with no bias wait, the band, the preload and the close in
// band-override at the ratio
std::unique_ptr<Run> start(const Tables& tables, const Options& options, double shift, double shift_time)
{
    auto run = std::make_unique<Run>(tables);
    Loop& loop = run->loop;
    loop.reference.frequency = tables.fref;
    loop.reference.phase_step = shift;
    loop.reference.phase_step_time = shift_time;
    loop.write(2, 0x0958);
    loop.write(1, options.band);
    loop.write(4, 0x8000 | options.word);
    loop.write(0, (2 << 4) | options.ratio);
    return run;
}

// the close's release, where cp_en rose, or -1
double release_of(const Loop& loop)
{
    return loop.closes.empty() ? -1.0 : loop.closes.front();
}

std::vector<double> errors_after(const Loop& loop, double release)
{
    std::vector<double> errors;
    for (const Sample& sample : loop.phase)
        if (sample.time > release)
            errors.push_back(sample.error);
    return errors;
}

// comparisons from the first after the release while the pump was still boosted at the feedback edge
int boosted_after(const Loop& loop, double release)
{
    int count = 0;
    for (const Sample& sample : loop.phase)
        if (sample.time > release) {
            if (!sample.boost)
                break;
            ++count;
        }
    return count;
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; k += 2) {
        std::string option = argv[k];
        if (k + 1 >= argc)
            throw std::runtime_error(option + " needs a value");
        const char* value = argv[k + 1];
        if (option == "--tables")
            options.tables_path = value;
        else if (option == "--ratio")
            options.ratio = std::atoi(value);
        else if (option == "--band")
            options.band = std::atoi(value);
        else if (option == "--word")
            options.word = std::atoi(value);
        else if (option == "--error-ps")
            options.error = std::atof(value) * 1e-12;
        else if (option == "--cycles")
            options.cycles = std::atoi(value);
        else if (option == "--ring-ghz")
            options.ring_frequency = std::atof(value) * 1e9;
        else
            throw std::runtime_error("unknown option " + option);
    }
    if (options.tables_path.empty())
        throw std::runtime_error("--tables is required");
    if (options.ratio < 0 || options.ratio > 4)
        throw std::runtime_error("--ratio must lie in 0 to 4");
    if (options.band < 0 || options.band > 7 || options.word < 0 || options.word > 1023)
        throw std::runtime_error("--band 0 to 7 and --word 0 to 1023 are required");
    if (options.cycles < 3)
        throw std::runtime_error("--cycles must be at least 3");
    if (options.ring_frequency < 0.0 || !std::isfinite(options.ring_frequency))
        throw std::runtime_error("--ring-ghz must be positive");
    return options;
}

}

// the loop bench's close in the model: the same registers, and the reference edges from the one after the
// release on delayed so that the first comparison reads the error aimed at; prints one error a line (ps)
int main(int argc, char** argv)
{
    try {
        Options options = parse(argc, argv);
        Tables tables = load_tables(options.tables_path);
        // the ring at the preset as the transistors ran it, with vprop at rest
        if (options.ring_frequency > 0.0)
            tables.f_bottom.at(options.band) *=
                options.ring_frequency / tables.freq(options.band, options.word, tables.vrest);

        double period = 1.0 / tables.fref;
        double ring_period = 1.0 / tables.freq(options.band, options.word, tables.vrest);

        auto natural = start(tables, options, 0.0, Reference::never);
        natural->loop.run_until(400e-9);
        double release = release_of(natural->loop);
        if (release < 0)
            throw std::runtime_error("no close within 400 ns");
        std::vector<double> errors = errors_after(natural->loop, release);
        if (errors.empty())
            throw std::runtime_error("no comparison after the close");

        // the shift starts in the reference's low half after the release, as in the transistors, so the first
        // feedback edge stays where it was and the first error follows the shift
        double shift_time = (std::floor(release / period + 1e-6) + 0.75) * period;
        double horizon = release + (options.cycles + 6) * period;
        double shift = errors.front() - options.error;
        std::vector<double> best;
        int boosted = 0;
        for (int attempt = 0; attempt < 3; ++attempt) {
            auto run = start(tables, options, shift, shift_time);
            run->loop.run_until(horizon + std::fabs(shift));
            double placed = release_of(run->loop);
            if (placed < 0)
                break;
            std::vector<double> trace = errors_after(run->loop, placed);
            if (trace.empty())
                break;
            double miss = trace.front() - options.error;
            if (best.empty() || std::fabs(miss) < std::fabs(best.front() - options.error)) {
                best = trace;
                boosted = boosted_after(run->loop, placed);
            }
            if (std::fabs(miss) <= 0.1e-12)
                break;
            shift += miss;
        }
        if (best.size() < static_cast<std::size_t>(options.cycles))
            throw std::runtime_error("the placed run gave " + std::to_string(best.size()) + " comparisons, need " +
                                     std::to_string(options.cycles));
        if (std::fabs(best.front() - options.error) > 2e-12)
            throw std::runtime_error("the shift did not put the first comparison within 2 ps of the error aimed at (natural " +
                                     std::to_string(errors.front() * 1e12) + " ps, placed " +
                                     std::to_string(best.front() * 1e12) + " ps)");

        std::fprintf(stderr, "model: natural first error %.2f ps, shift %.2f ps, ring %.6f GHz at band %d word %d\n",
                     errors.front() * 1e12, shift * 1e12, 1e-9 / ring_period, options.band, options.word);
        std::fprintf(stderr, "model: pump boosted for the first %d comparisons of the close\n", boosted);
        for (int k = 0; k < options.cycles; ++k)
            std::printf("%.4f\n", best[k] * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "iliq-step: %s\n", error.what());
        return 1;
    }
}
