#pragma once

#include <complex>
#include <vector>

namespace iliq {

// feedback edge offsets from the reference grid against a sinusoidal reference delay of the
// given amplitude, started at `start`; edges are taken at their grid times
std::complex<double> lock_in(const std::vector<double>& grid, const std::vector<double>& offsets,
                             double amplitude, double frequency, double start);

struct Point {
    double frequency;
    double db;
};

// first fall below -3.01 dB, interpolated in log frequency; throws when there is none
double bandwidth(const std::vector<Point>& response);

// highest gain in dB, never below 0 since the response starts at 0 dB
double peaking(const std::vector<Point>& response);

}
