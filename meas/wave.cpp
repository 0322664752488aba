#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

namespace iliq {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string bare(const std::string& name)
{
    std::string text = lower(name);
    if (text.size() > 3 && text.compare(0, 2, "v(") == 0 && text.back() == ')')
        return text.substr(2, text.size() - 3);
    return text;
}

std::string leaf(const std::string& name)
{
    std::string text = bare(name);
    return text.substr(text.rfind('.') + 1);
}

std::size_t unique_match(const Table& table, const std::string& name,
                         std::string (*key)(const std::string&))
{
    std::size_t match = 0;
    for (std::size_t i = 1; i < table.names.size(); ++i) {
        if (key(table.names[i]) != key(name))
            continue;
        if (match != 0)
            throw MeasError(table.path + ": column " + name + " is ambiguous");
        match = i;
    }
    return match;
}

bool parse_number(const char* begin, const char* end, double& value)
{
    auto [stop, status] = std::from_chars(begin, end, value);
    return status == std::errc() && stop == end && std::isfinite(value);
}

}

Table read_wrdata(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("cannot open " + path);

    Table table;
    table.path = path;
    std::string line;
    while (table.names.empty() && std::getline(in, line))
        table.names = split(line);
    double number;
    if (table.names.size() < 2
        || parse_number(table.names[0].data(), table.names[0].data() + table.names[0].size(), number))
        throw MeasError(path + ": no header of vector names (set wr_vecnames)");
    table.columns.resize(table.names.size());

    std::size_t line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        const char* cursor = line.data();
        const char* end = cursor + line.size();
        std::size_t field = 0;
        for (;;) {
            while (cursor < end && std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (cursor == end)
                break;
            const char* start = cursor;
            while (cursor < end && !std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (field == table.names.size())
                throw MeasError(path + ":" + std::to_string(line_number) + ": more fields than names");
            double value;
            if (!parse_number(start, cursor, value))
                throw MeasError(path + ":" + std::to_string(line_number) + ": not a number: "
                                + std::string(start, cursor));
            table.columns[field++].push_back(value);
        }
        if (field == 0)
            continue;
        if (field != table.names.size())
            throw MeasError(path + ":" + std::to_string(line_number) + ": "
                            + std::to_string(field) + " fields for "
                            + std::to_string(table.names.size()) + " names");
        // ngspice writes a time point again while it iterates at a breakpoint: the last row of a
        // repeated time stands, and only a time that goes back is an error
        const auto& time = table.columns.front();
        if (time.size() > 1 && time.back() == time[time.size() - 2]) {
            for (auto& column : table.columns)
                column.erase(column.end() - 2);
        } else if (time.size() > 1 && !(time.back() > time[time.size() - 2])) {
            throw MeasError(path + ":" + std::to_string(line_number) + ": time does not rise");
        }
    }
    if (table.time().size() < 2)
        throw MeasError(path + ": fewer than two rows of data");
    return table;
}

std::size_t Table::find(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (std::size_t i = 1; i < names.size(); ++i)
        if (lower(names[i]) == wanted)
            return i;

    // p0 also finds v(p0) and v(xdut.p0) when no other column ends the same way
    std::size_t match = unique_match(*this, name, bare);
    if (match == 0 && name.find('.') == std::string::npos)
        match = unique_match(*this, name, leaf);
    if (match == 0)
        throw MeasError(path + ": no column " + name);
    return match;
}

const std::vector<double>& Table::column(const std::string& name) const
{
    return columns[find(name)];
}

Window whole_file()
{
    return {-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
}

std::vector<double> rising_crossings(const std::vector<double>& time,
                                     const std::vector<double>& signal,
                                     double level, Window window)
{
    std::vector<double> crossings;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (!(signal[i - 1] < level && signal[i] >= level))
            continue;
        double fraction = (level - signal[i - 1]) / (signal[i] - signal[i - 1]);
        double at = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (at >= window.from && at <= window.to)
            crossings.push_back(at);
    }
    return crossings;
}

}
