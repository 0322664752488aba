#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace iliq {

struct MeasError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    std::size_t find(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

Table read_wrdata(const std::string& path);

struct Window {
    double from;
    double to;
};

Window whole_file();

std::vector<double> rising_crossings(const std::vector<double>& time,
                                     const std::vector<double>& signal,
                                     double level, Window window);

}
