#include "transfer.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace iliq {

namespace {
constexpr double pi = 3.14159265358979323846;
}

std::complex<double> lock_in(const std::vector<double>& grid, const std::vector<double>& offsets,
                             double amplitude, double frequency, double start)
{
    if (grid.size() != offsets.size() || grid.size() < 16)
        throw std::runtime_error("lock-in needs at least 16 edges");

    double mean = 0;
    for (double offset : offsets)
        mean += offset / offsets.size();
    std::complex<double> output = 0, input = 0;
    for (std::size_t k = 0; k < grid.size(); ++k) {
        double phase = 2 * pi * frequency * (grid[k] - start);
        std::complex<double> turn = std::polar(1.0, -phase);
        output += (offsets[k] - mean) * turn;
        input += amplitude * std::sin(phase) * turn;
    }
    if (std::abs(input) == 0)
        throw std::runtime_error("lock-in has no input");
    return output / input;
}

double bandwidth(const std::vector<Point>& response)
{
    const double edge = -10 * std::log10(2.0);
    for (std::size_t k = 0; k < response.size(); ++k) {
        if (response[k].db >= edge)
            continue;
        if (k == 0)
            throw std::runtime_error("response already below -3 dB at the first point");
        const Point& before = response[k - 1];
        const Point& after = response[k];
        double share = (before.db - edge) / (before.db - after.db);
        return std::exp(std::log(before.frequency) +
                        share * (std::log(after.frequency) - std::log(before.frequency)));
    }
    throw std::runtime_error("response does not fall to -3 dB");
}

double peaking(const std::vector<Point>& response)
{
    if (response.empty())
        throw std::runtime_error("no response");
    double highest = 0;
    for (const Point& point : response)
        highest = std::max(highest, point.db);
    return highest;
}

}
