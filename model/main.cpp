#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <string>

#include "loop.h"
#include "verilated_controller.h"

using namespace iliq;

int main(int argc, char** argv)
{
    int ratio = 0;
    double stop = 4e-6;
    std::string tables_path, trace_path;
    Reference reference;
    for (int k = 1; k < argc; ++k) {
        std::string option = argv[k];
        if (k + 1 >= argc) {
            std::fprintf(stderr, "usage: iliq-loop [--ratio R] [--time S] [--tables FILE] [--trace FILE]\n"
                                 "    [--modulation S --modulation-frequency HZ --modulation-start S]\n"
                                 "    [--phase-step S --phase-step-time S]\n"
                                 "    [--frequency-step FRACTION --frequency-step-time S]\n");
            return 2;
        }
        const char* value = argv[++k];
        if (option == "--ratio")
            ratio = std::atoi(value);
        else if (option == "--time")
            stop = std::atof(value);
        else if (option == "--tables")
            tables_path = value;
        else if (option == "--trace")
            trace_path = value;
        else if (option == "--modulation")
            reference.modulation_amplitude = std::atof(value);
        else if (option == "--modulation-frequency")
            reference.modulation_frequency = std::atof(value);
        else if (option == "--modulation-start")
            reference.modulation_start = std::atof(value);
        else if (option == "--phase-step")
            reference.phase_step = std::atof(value);
        else if (option == "--phase-step-time")
            reference.phase_step_time = std::atof(value);
        else if (option == "--frequency-step")
            reference.frequency_step = std::atof(value);
        else if (option == "--frequency-step-time")
            reference.frequency_step_time = std::atof(value);
        else {
            std::fprintf(stderr, "unknown option %s\n", option.c_str());
            return 2;
        }
    }

    Tables tables;
    try {
        tables = tables_path.empty() ? budget_tables() : load_tables(tables_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }
    std::fprintf(stderr, "tables: %s\n", tables_path.empty() ? "budget, not measured" : tables_path.c_str());

    VerilatedController controller;
    Loop loop(tables, controller);
    reference.frequency = tables.fref;
    loop.reference = reference;
    loop.write(0, ratio);
    loop.run_until(stop);

    if (!trace_path.empty()) {
        std::ofstream trace(trace_path);
        trace << "time_ns,error_ps,vprop,band,dac\n";
        for (const Sample& sample : loop.phase)
            trace << sample.time * 1e9 << ',' << sample.error * 1e12 << ',' << sample.vprop << ','
                  << sample.band << ',' << sample.dac << '\n';
    }

    const Outputs& out = loop.state();
    double lock_time = loop.lock_time();
    std::printf("divide_ratio = %d\n", loop.divide_ratio());
    std::printf("lock_time_ns = %.3f\n", lock_time < 0 ? -1.0 : lock_time * 1e9);
    std::printf("band = %d\n", loop.band());
    std::printf("word = %d\n", out.dac);
    std::printf("final_error_ps = %.3f\n", loop.phase.empty() ? 0.0 : loop.phase.back().error * 1e12);
    std::printf("vprop = %.5f\n", loop.voltage());
    std::printf("lock = %d\nlol = %d\ncal_fail = %d\n", out.lock, out.lol, out.cal_fail);
    return 0;
}
