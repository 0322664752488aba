#include "tables.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace iliq {

namespace {

const int dac_table_words[] = {0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 511, 512, 768, 1023};
const int pump_points = 4;
const char* const pump_kinds[] = {"icp_up", "icp_down", "icp_both", "icp_boost_up", "icp_boost_down",
                                  "icp_boost_both"};
const int charge_points = 2;

bool starts(const std::string& name, const std::string& prefix)
{
    return name.compare(0, prefix.size(), prefix) == 0;
}

// offsets, node voltages, the pump's mismatch and the dac at word 0 may be zero or negative
bool is_signed(const std::string& name)
{
    return name == "pfd_offset" || name == "bbpd_offset" || name == "vrest" || name == "vlow" ||
           name == "idac_w0" || starts(name, "pump_v") || starts(name, "icp_both") ||
           starts(name, "icp_boost_both") || starts(name, "charge");
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t k = upper - x.begin();
    double share = (at - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + share * (y[k] - y[k - 1]);
}

}

std::vector<std::string> table_names()
{
    std::vector<std::string> names = {"fref",      "vrest",      "vlow",        "vrest_r",
                                      "vrest_c",   "r",          "c",           "pfd_reset",
                                      "pfd_offset", "bbpd_offset", "trim_step"};
    for (const char* kind : {"f_bottom", "f_top", "f_trim"})
        for (int band = 0; band < 8; ++band)
            names.push_back(kind + std::to_string(band));
    for (int word : dac_table_words)
        names.push_back("idac_w" + std::to_string(word));
    for (int k = 0; k < pump_points; ++k)
        names.push_back("pump_v" + std::to_string(k));
    for (const char* kind : pump_kinds)
        for (int k = 0; k < pump_points; ++k)
            names.push_back(kind + std::to_string(k));
    for (const char* kind : {"charge", "charge_boost"})
        for (int k = 0; k < charge_points; ++k) {
            names.push_back(kind + std::string("_width") + std::to_string(k));
            names.push_back(kind + std::to_string(k));
        }
    return names;
}

std::map<std::string, double> budget_entries()
{
    std::map<std::string, double> entries = {
        {"fref", 250e6}, {"vrest", 0.35},       {"vlow", 0.338},       {"r", 3.3e3},
        {"c", 0.8e-12},  {"pfd_reset", 40e-12}, {"pfd_offset", 0.0},   {"bbpd_offset", 0.0},
        {"trim_step", 0.04}, {"vrest_r", 100.0},  {"vrest_c", 6e-12},
    };

    // 10% band steps from 2.8 GHz, a span of 1.7 steps from word 0 at vlow to the full word at vrest
    double trim = 1.0;
    double gain = std::pow(1.10, 1.7) / (1.0 + trim * (0.35 - 0.338)) - 1.0;
    for (int band = 0; band < 8; ++band) {
        double bottom = 2.8e9 * std::pow(1.10, band);
        entries["f_bottom" + std::to_string(band)] = bottom;
        entries["f_top" + std::to_string(band)] = bottom * (1.0 + gain);
        entries["f_trim" + std::to_string(band)] = bottom * (1.0 + trim * 0.04);
    }
    for (int word : dac_table_words)
        entries["idac_w" + std::to_string(word)] = 100e-6 * word / 1023.0;

    const double volts[] = {0.338, 0.35, 0.40, 0.45};
    for (int k = 0; k < pump_points; ++k) {
        std::string point = std::to_string(k);
        entries["pump_v" + point] = volts[k];
        entries["icp_up" + point] = 25e-6;
        entries["icp_down" + point] = 25e-6;
        entries["icp_both" + point] = 0.0;
        entries["icp_boost_up" + point] = 100e-6;
        entries["icp_boost_down" + point] = 100e-6;
        entries["icp_boost_both" + point] = 0.0;
    }

    // comparisons that carry the one-sided current over their net width and nothing more
    const double widths[] = {-20e-12, 10e-12}, boosted_widths[] = {-50e-12, 40e-12};
    for (int k = 0; k < charge_points; ++k) {
        std::string point = std::to_string(k);
        entries["charge_width" + point] = widths[k];
        entries["charge" + point] = 25e-6 * widths[k];
        entries["charge_boost_width" + point] = boosted_widths[k];
        entries["charge_boost" + point] = 100e-6 * boosted_widths[k];
    }
    return entries;
}

Tables make_tables(const std::map<std::string, double>& entries)
{
    std::vector<std::string> names = table_names();
    std::string missing, unknown, bad;
    for (const std::string& name : names)
        if (!entries.count(name))
            missing += " " + name;
    for (const auto& entry : entries) {
        if (std::find(names.begin(), names.end(), entry.first) == names.end())
            unknown += " " + entry.first;
        else if (!std::isfinite(entry.second))
            bad += " " + entry.first + " (not finite)";
        else if (!is_signed(entry.first) && entry.second <= 0)
            bad += " " + entry.first + " (not positive)";
    }
    if (!missing.empty())
        throw std::runtime_error("tables: missing" + missing);
    if (!unknown.empty())
        throw std::runtime_error("tables: unknown" + unknown);
    if (!bad.empty())
        throw std::runtime_error("tables: bad" + bad);

    Tables tables;
    tables.entries = entries;
    auto at = [&](const std::string& name) { return entries.at(name); };
    tables.fref = at("fref");
    tables.vrest = at("vrest");
    tables.vlow = at("vlow");
    tables.r = at("r");
    tables.c = at("c");
    tables.vrest_r = at("vrest_r");
    tables.vrest_c = at("vrest_c");
    tables.pfd_reset = at("pfd_reset");
    tables.pfd_offset = at("pfd_offset");
    tables.bbpd_offset = at("bbpd_offset");

    double step = at("trim_step");
    for (int band = 0; band < 8; ++band) {
        std::string index = std::to_string(band);
        double bottom = at("f_bottom" + index);
        tables.f_bottom[band] = bottom;
        tables.dac_gain[band] = at("f_top" + index) / bottom - 1.0;
        tables.trim_gain[band] = (at("f_trim" + index) / bottom - 1.0) / step;
    }

    for (int word : dac_table_words) {
        tables.dac_words.push_back(word);
        tables.dac_current.push_back(at("idac_w" + std::to_string(word)));
    }
    if (tables.dac_current.back() <= tables.dac_current.front())
        throw std::runtime_error("tables: idac_w1023 is not above idac_w0");

    for (int k = 0; k < pump_points; ++k) {
        std::string point = std::to_string(k);
        tables.pump_v.push_back(at("pump_v" + point));
        if (k > 0 && tables.pump_v[k] <= tables.pump_v[k - 1])
            throw std::runtime_error("tables: pump_v" + point + " does not rise");
        tables.plain.up.push_back(at("icp_up" + point));
        tables.plain.down.push_back(at("icp_down" + point));
        tables.plain.both.push_back(at("icp_both" + point));
        tables.boosted.up.push_back(at("icp_boost_up" + point));
        tables.boosted.down.push_back(at("icp_boost_down" + point));
        tables.boosted.both.push_back(at("icp_boost_both" + point));
    }

    for (const char* kind : {"charge", "charge_boost"}) {
        Tables::Charge& table = kind == std::string("charge") ? tables.plain_charge : tables.boosted_charge;
        for (int k = 0; k < charge_points; ++k) {
            std::string point = std::to_string(k);
            table.width.push_back(at(kind + std::string("_width") + point));
            table.charge.push_back(at(kind + point));
        }
        // a pump whose charge falls as up leads, or whose probes do not straddle zero width, is a
        // garbled table and not a pump
        std::string name = kind;
        if (table.width.front() >= 0 || table.width.back() <= 0)
            throw std::runtime_error("tables: " + name + "_width0 and 1 do not straddle zero");
        if (table.charge.back() <= table.charge.front())
            throw std::runtime_error("tables: " + name + " does not rise with the width");

        bool boost = &table == &tables.boosted_charge;
        for (int k = 0; k < charge_points; ++k) {
            double w = table.width[k];
            table.beyond.push_back(table.charge[k] - tables.pump(w > 0, w < 0, boost, tables.vrest) * std::fabs(w));
        }
        table.rest_current = tables.pump(true, false, boost, tables.vrest) - tables.pump(false, true, boost, tables.vrest);
    }
    return tables;
}

Tables budget_tables()
{
    return make_tables(budget_entries());
}

double Tables::dac_fraction(int word) const
{
    std::vector<double> words(dac_words.begin(), dac_words.end());
    double current = interpolate(words, dac_current, word);
    return (current - dac_current.front()) / (dac_current.back() - dac_current.front());
}

double Tables::pump(bool up, bool down, bool boost, double vprop) const
{
    const Pump& table = boost ? boosted : plain;
    if (up && down)
        return 0.0;
    if (up)
        return interpolate(pump_v, table.up, vprop);
    if (down)
        return -interpolate(pump_v, table.down, vprop);
    return 0.0;
}

// q(w, v) = i(w, v) w + dq(w) s(v): the one-sided current i of the leading side over the net width w,
// and the table's charge beyond it at vrest, dq, held at its ends and scaled by the pump's current at
// vprop, s = (i_up(v) + i_down(v)) / (i_up(vrest) + i_down(vrest)) with the denominator as loaded
double Tables::comparison_charge(double width, bool boost, double vprop) const
{
    return pump(width > 0, width < 0, boost, vprop) * std::fabs(width) + extra_charge(width, boost, vprop);
}

double Tables::extra_charge(double width, bool boost, double vprop) const
{
    const Charge& table = boost ? boosted_charge : plain_charge;
    double scale = (pump(true, false, boost, vprop) - pump(false, true, boost, vprop)) / table.rest_current;
    return interpolate(table.width, table.beyond, width) * scale;
}

Tables load_tables(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read tables " + path);

    std::map<std::string, double> entries;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number) + ": ";
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        for (char& ch : line)
            if (ch == ',' || ch == '\t')
                ch = ' ';
        std::istringstream fields(line);
        std::string name, value, extra;
        if (!(fields >> name))
            continue;
        if (!(fields >> value))
            throw std::runtime_error(where + "no value for " + name);
        if (fields >> extra)
            throw std::runtime_error(where + "more than one value for " + name);

        // strtod reads nan and inf, which the table check then refuses by name
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0')
            throw std::runtime_error(where + "not a number: " + value);
        if (!entries.emplace(name, parsed).second)
            throw std::runtime_error(where + name + " given twice");
    }
    try {
        return make_tables(entries);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

int expected_band(const Tables& tables, int ratio, int* moves)
{
    double target = (16 + ratio) * tables.fref;
    int count = 0;

    int band = 7;
    while (band >= 0 && tables.base(band, 0) >= target)
        --band;
    if (band < 0) {
        if (moves)
            *moves = 0;
        return -1;
    }

    // word at rest, outside 0 to 1023 when the band cannot reach the target
    auto word_at_rest = [&](int b) {
        double rest = 1.0 + tables.trim_gain[b] * (tables.vrest - tables.vlow);
        double fraction = (target / (tables.f_bottom[b] * rest) - 1.0) / tables.dac_gain[b];
        if (fraction <= 0 || fraction >= 1)
            return fraction * 1023.0;
        int low = 0, high = 1023;
        while (high - low > 1) {
            int middle = (low + high) / 2;
            (tables.dac_fraction(middle) < fraction ? low : high) = middle;
        }
        return double(low);
    };
    double word = word_at_rest(band);
    if (word < 0 || word > 1023) {
        band += word < 0 ? -1 : 1;
        ++count;
    } else if (word < 48 || word > 1023 - 48) {
        band += word < 48 ? -1 : 1;
        ++count;
    }
    if (count && band >= 0 && band <= 7) {
        word = word_at_rest(band);
        if (word < 0 || word > 1023)
            band = word < 0 ? -1 : 8;
    }
    if (moves)
        *moves = count;
    return band > 7 ? 8 : band;
}

}
