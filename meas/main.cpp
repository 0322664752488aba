#include "measure.hpp"
#include "wave.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace iliq;

namespace {

struct Swing {
    double low;
    double high;
    double min_freq;
};

struct Arguments {
    std::map<std::string, std::string> options;
    std::string file;

    bool has(const std::string& name) const { return options.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw MeasError("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string& value = text(name);
        double result;
        auto [stop, status] = std::from_chars(value.data(), value.data() + value.size(), result);
        if (status != std::errc() || stop != value.data() + value.size() || !std::isfinite(result))
            throw MeasError("--" + name + " is not a number: " + value);
        return result;
    }

    int integer(const std::string& name) const
    {
        const std::string& value = text(name);
        int result;
        auto [stop, status] = std::from_chars(value.data(), value.data() + value.size(), result);
        if (status != std::errc() || stop != value.data() + value.size())
            throw MeasError("--" + name + " is not an integer: " + value);
        return result;
    }

    Window window() const
    {
        Window span = whole_file();
        if (has("from"))
            span.from = number("from");
        if (has("to"))
            span.to = number("to");
        if (!(span.to > span.from))
            throw MeasError("--to must be later than --from");
        return span;
    }

    Swing swing() const
    {
        Swing levels{number("low"), number("high"), number("min-freq")};
        if (!(levels.high > levels.low))
            throw MeasError("--high must be above --low");
        if (!(levels.min_freq > 0.0))
            throw MeasError("--min-freq must be positive");
        return levels;
    }
};

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed, bool file_needed = true)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            std::string name = word.substr(2);
            if (!allowed.count(name))
                throw MeasError("unknown option " + word);
            if (i + 1 >= argc)
                throw MeasError(word + " needs a value");
            if (!arguments.options.emplace(name, argv[++i]).second)
                throw MeasError(word + " given twice");
        } else if (file_needed && arguments.file.empty()) {
            arguments.file = word;
        } else if (file_needed) {
            throw MeasError("more than one file: " + word);
        } else {
            throw MeasError("no file is read: " + word);
        }
    }
    if (file_needed && arguments.file.empty())
        throw MeasError("no wrdata file given");
    return arguments;
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::size_t start = 0;
    for (;;) {
        std::size_t comma = text.find(',', start);
        items.push_back(text.substr(start, comma - start));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return items;
}

// a comma list of numbers in ps, each also kept as written for figure names
struct Phases {
    std::vector<std::string> names;
    std::vector<double> times;
};

Phases phases_of(const Arguments& arguments, const std::string& option)
{
    Phases phases;
    for (const std::string& item : split_list(arguments.text(option))) {
        double value;
        auto [stop, status] = std::from_chars(item.data(), item.data() + item.size(), value);
        if (item.empty() || status != std::errc() || stop != item.data() + item.size() || !std::isfinite(value))
            throw MeasError("--" + option + " holds a value that is not a number: '" + item + "'");
        std::string bare = item[0] == '-' || item[0] == '+' ? item.substr(1) : item;
        phases.names.push_back((value < 0.0 ? "m" : "p") + bare);
        phases.times.push_back(value * 1e-12);
    }
    return phases;
}

void print(const char* name, double value)
{
    std::printf("%s = %.9g\n", name, value);
}

void print(const char* name, int value)
{
    std::printf("%s = %d\n", name, value);
}

std::vector<double> edges_of(const Table& table, const std::string& column, double level,
                             Window window)
{
    return rising_crossings(table.time(), table.column(column), level, window);
}

// one number a line, scaled; a blank, garbled or non-finite line fails
std::vector<double> read_numbers(const std::string& path, double scale)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("cannot read " + path);
    std::vector<double> numbers;
    std::string line;
    int row = 0;
    while (std::getline(in, line)) {
        ++row;
        double value;
        auto [stop, status] = std::from_chars(line.data(), line.data() + line.size(), value);
        if (status != std::errc() || stop != line.data() + line.size() || !std::isfinite(value))
            throw MeasError(path + " line " + std::to_string(row) + " is not a number: '" + line + "'");
        numbers.push_back(value * scale);
    }
    if (numbers.empty())
        throw MeasError(path + " holds no numbers");
    return numbers;
}

// time average of a column by the trapezoidal rule, with the window's ends interpolated
double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to,
                   const std::string& command)
{
    if (!(to > from))
        throw MeasError(command + ": a window ends before it starts");
    if (time.size() < 2 || from < time.front() || to > time.back())
        throw MeasError(command + ": a window lies outside the file");
    auto at = [&](std::size_t i, double t) {
        double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return value[i - 1] + share * (value[i] - value[i - 1]);
    };
    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double start = std::max(time[i - 1], from);
        double stop = std::min(time[i], to);
        if (!(stop > start))
            continue;
        area += (stop - start) * (at(i, start) + at(i, stop)) / 2.0;
    }
    return area / (to - from);
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw MeasError("no command given");
    const std::string command = argv[1];

    if (command == "runts") {
        Arguments arguments = parse(argc, argv, {"low", "high", "min-freq", "from"});
        Swing swing = arguments.swing();
        Window window = arguments.window();
        Table table = read_wrdata(arguments.file);
        int runts = 0;
        for (std::size_t i = 1; i < table.columns.size(); ++i) {
            check_edge_rate(table.time(), table.columns[i], swing.low, swing.high, window.from,
                            swing.min_freq, table.names[i]);
            runts += count_runts(table.time(), table.columns[i], swing.low, swing.high, window.from);
        }
        print("runt_pulses", runts);
        return 0;
    }

    if (command == "freq") {
        Arguments arguments = parse(argc, argv, {"column", "level", "from", "to"});
        Window window = arguments.window();
        double level = arguments.number("level");
        Table table = read_wrdata(arguments.file);
        print("freq_ghz", frequency(edges_of(table, arguments.text("column"), level, window)) * 1e-9);
        return 0;
    }

    if (command == "period-jitter") {
        Arguments arguments = parse(argc, argv, {"column", "columns", "level", "from", "to"});
        if (arguments.has("column") == arguments.has("columns"))
            throw MeasError("period-jitter needs exactly one of --column and --columns");
        Window window = arguments.window();
        double level = arguments.number("level");
        Table table = read_wrdata(arguments.file);
        if (arguments.has("column")) {
            PeriodStats stats = period_stats(edges_of(table, arguments.text("column"), level, window));
            print("period_jitter_pp_ps", stats.peak_to_peak * 1e12);
            print("period_mean_ps", stats.mean * 1e12);
            return 0;
        }

        // every column is read before the worst is picked, so a bad name anywhere fails
        std::vector<PeriodStats> columns;
        for (const std::string& name : split_list(arguments.text("columns"))) {
            if (name.empty())
                throw MeasError("--columns holds an empty name");
            columns.push_back(period_stats(edges_of(table, name, level, window)));
        }
        std::size_t worst = 0;
        for (std::size_t i = 1; i < columns.size(); ++i)
            if (columns[i].peak_to_peak > columns[worst].peak_to_peak)
                worst = i;
        print("period_jitter_pp_ps", columns[worst].peak_to_peak * 1e12);
        print("period_mean_ps", columns[worst].mean * 1e12);
        print("period_jitter_worst_column", static_cast<int>(worst));
        return 0;
    }

    if (command == "quadrature") {
        Arguments arguments = parse(argc, argv, {"columns", "level", "low", "high", "min-freq", "from"});
        std::vector<std::string> names = split_list(arguments.text("columns"));
        if (names.size() != 4)
            throw MeasError("--columns needs four names");
        Swing swing = arguments.swing();
        Window window = arguments.window();
        double level = arguments.number("level");
        Table table = read_wrdata(arguments.file);
        for (const std::string& name : names) {
            std::size_t index = table.find(name);
            check_edge_rate(table.time(), table.columns[index], swing.low, swing.high, window.from,
                            swing.min_freq, table.names[index]);
        }

        std::vector<double> reference = edges_of(table, names[0], level, window);
        std::array<double, 4> phases{};
        for (std::size_t i = 1; i < 4; ++i)
            phases[i] = mean_phase_deg(reference, edges_of(table, names[i], level, window));
        print("quadrature_deg", worst_quadrature_error(phases));
        return 0;
    }

    if (command == "spur") {
        Arguments arguments = parse(argc, argv, {"column", "level", "fref", "from", "to"});
        Window window = arguments.window();
        double level = arguments.number("level");
        double fref = arguments.number("fref");
        if (!(fref > 0.0))
            throw MeasError("--fref must be positive");
        Table table = read_wrdata(arguments.file);
        print("ref_spur_dbc", spur_dbc(edges_of(table, arguments.text("column"), level, window), fref));
        return 0;
    }

    if (command == "lock") {
        Arguments arguments = parse(argc, argv, {"ref", "fb", "clk", "ratio", "level", "from", "hold-by"});
        Window window = arguments.window();
        double level = arguments.number("level");
        int ratio = arguments.integer("ratio");
        if (ratio < 1)
            throw MeasError("--ratio must be positive");
        Table table = read_wrdata(arguments.file);
        if (arguments.has("hold-by")) {
            HoldResult hold = hold_figures(edges_of(table, arguments.text("ref"), level, window),
                                           edges_of(table, arguments.text("fb"), level, window),
                                           edges_of(table, arguments.text("clk"), level, window),
                                           ratio, 10e-12, arguments.integer("hold-by"));
            print("comparisons", static_cast<int>(hold.errors.size()));
            print("phase_error_first_ps", hold.errors.front() * 1e12);
            print("correction_sign", correction_sign(hold.errors));
            if (hold.hold_comparison > 0)
                print("hold_comparison", hold.hold_comparison);
            // a trace still short of its judged ten prints no lock figures
            if (hold.complete) {
                print("lock_error_ps", hold.lock_error * 1e12);
                print("count_error", hold.count_error);
                print("lock_slope_ps_per_cycle", hold.slope * 1e12);
                print("hold_missed", hold.missed ? 1 : 0);
                if (hold.missed)
                    std::fprintf(stderr, "lock: no hold of ten comparisons within the first %s, so every "
                                         "comparison is judged\n", arguments.text("hold-by").c_str());
            }
            return 0;
        }
        LockResult lock = lock_figures(edges_of(table, arguments.text("ref"), level, window),
                                       edges_of(table, arguments.text("fb"), level, window),
                                       edges_of(table, arguments.text("clk"), level, window),
                                       ratio, 10e-12);
        print("lock_error_ps", lock.lock_error * 1e12);
        print("count_error", lock.count_error);
        print("correction_sign", lock.correction_sign);
        print("phase_error_first_ps", lock.first_error * 1e12);
        // an unsettled trace still gives its lock error, which the row then judges
        if (lock.settled)
            print("settle_cycles", lock.settle_cycles);
        return 0;
    }

    if (command == "step-compare") {
        Arguments arguments = parse(argc, argv, {"ref", "fb", "level", "from", "model"});
        Window window = arguments.window();
        double level = arguments.number("level");
        Table table = read_wrdata(arguments.file);
        std::vector<double> transistors = phase_errors(edges_of(table, arguments.text("ref"), level, window),
                                                       edges_of(table, arguments.text("fb"), level, window));
        std::vector<double> model = read_numbers(arguments.text("model"), 1e-12);
        StepError step = step_error(transistors, model);
        print("step_error_pct", step.percent);
        print("step_worst_comparison", static_cast<int>(step.worst));
        print("step_ps", step.step * 1e12);
        print("step_comparisons", static_cast<int>(transistors.size()));
        return 0;
    }

    if (command == "phase-trace") {
        Arguments arguments = parse(argc, argv, {"ref", "fb", "level", "from"});
        Window window = arguments.window();
        double level = arguments.number("level");
        Table table = read_wrdata(arguments.file);
        std::vector<double> errors = phase_errors(edges_of(table, arguments.text("ref"), level, window),
                                                  edges_of(table, arguments.text("fb"), level, window));
        if (errors.empty())
            throw MeasError("phase-trace: no fb edge within the ref edges");
        for (std::size_t k = 0; k < errors.size(); ++k)
            print(("phase_error_ps_" + std::to_string(k)).c_str(), errors[k] * 1e12);
        return 0;
    }

    if (command == "bbpd-sweep") {
        Arguments arguments = parse(argc, argv, {"ref", "fb", "late", "supply", "level", "vdd", "phases"});
        double level = arguments.number("level");
        double vdd = arguments.number("vdd");
        Phases phases = phases_of(arguments, "phases");
        Table table = read_wrdata(arguments.file);
        std::vector<BbpdPoint> points = bbpd_points(table.time(), table.column(arguments.text("ref")),
                                                    table.column(arguments.text("fb")),
                                                    table.column(arguments.text("late")), phases.times, level);
        double power = mean_power(table.time(), table.column(arguments.text("supply")), vdd);
        BbpdSweep sweep = bbpd_sweep(points, 5e-12);
        for (std::size_t k = 0; k < points.size(); ++k)
            print(("late_" + phases.names[k] + "ps").c_str(), static_cast<int>(points[k].late));
        for (std::size_t k = 0; k < points.size(); ++k)
            print(("pin_phase_" + phases.names[k] + "ps").c_str(), points[k].pin_phase * 1e12);
        print("wrong_signs", sweep.wrong_signs);
        print("clk_to_late_ps", sweep.clk_to_late * 1e12);
        print("skew_ps", sweep.skew * 1e12);
        print("bbpd_power_uw", power * 1e6);
        return 0;
    }

    if (command == "bbpd-flip") {
        Arguments arguments = parse(argc, argv, {"ref", "fb", "late", "level", "phases", "preset"});
        double level = arguments.number("level");
        double preset = arguments.number("preset") * 1e-12;
        Phases phases = phases_of(arguments, "phases");
        Table table = read_wrdata(arguments.file);
        std::vector<BbpdPoint> points = bbpd_points(table.time(), table.column(arguments.text("ref")),
                                                    table.column(arguments.text("fb")),
                                                    table.column(arguments.text("late")), phases.times, level);
        FlipBracket bracket = flip_bracket(points, preset);
        print("flip_low_ps", bracket.low * 1e12);
        print("flip_high_ps", bracket.high * 1e12);
        print("flip_ps", (bracket.low + bracket.high) / 2 * 1e12);
        return 0;
    }

    if (command == "bbpd-offset") {
        Arguments arguments = parse(argc, argv, {"after-early", "after-late"}, false);
        double early = arguments.number("after-early");
        double late = arguments.number("after-late");
        print("offset_ps", (early + late) / 2);
        print("hysteresis_ps", early - late);
        return 0;
    }

    if (command == "dither-mean") {
        Arguments arguments = parse(argc, argv, {"column", "lsb", "windows"});
        double lsb = arguments.number("lsb");
        if (!(lsb > 0.0))
            throw MeasError("--lsb must be positive");
        std::vector<double> times;
        for (const std::string& item : split_list(arguments.text("windows"))) {
            double value;
            auto [stop, status] = std::from_chars(item.data(), item.data() + item.size(), value);
            if (item.empty() || status != std::errc() || stop != item.data() + item.size() || !std::isfinite(value))
                throw MeasError("--windows holds a value that is not a number: '" + item + "'");
            times.push_back(value);
        }
        if (times.size() % 6 != 0)
            throw MeasError("--windows needs six times a toggle");
        Table table = read_wrdata(arguments.file);
        const std::vector<double>& current = table.column(arguments.text("column"));
        std::vector<double> errors;
        for (std::size_t k = 0; k < times.size(); k += 6) {
            double toggled = window_mean(table.time(), current, times[k], times[k + 1], command);
            double first = window_mean(table.time(), current, times[k + 2], times[k + 3], command);
            double second = window_mean(table.time(), current, times[k + 4], times[k + 5], command);
            errors.push_back((toggled - (first + second) / 2.0) / lsb);
        }
        for (std::size_t k = 0; k < errors.size(); ++k)
            print(("dither_error_" + std::to_string(k + 1) + "_lsb").c_str(), errors[k]);
        print("dither_mean_error_lsb", worst_magnitude(errors));
        return 0;
    }

    if (command == "power") {
        Arguments arguments = parse(argc, argv, {"column", "vdd", "from", "to"});
        double vdd = arguments.number("vdd");
        double from = arguments.number("from");
        double to = arguments.number("to");
        if (!(vdd > 0.0))
            throw MeasError("--vdd must be positive");
        Table table = read_wrdata(arguments.file);
        double current = window_mean(table.time(), table.column(arguments.text("column")), from, to, command);
        // a supply source's own current is negative when the block draws, so a sign slip shows here
        if (!(current > 0.0))
            throw MeasError("power: the mean current is not positive, so the column is not the current drawn");
        print("power_mw", vdd * current * 1e3);
        return 0;
    }

    throw MeasError("unknown command " + command);
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "iliq-meas: %s\n", error.what());
        return 1;
    }
}
