#include "tables.h"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace iliq {

Tables budget_tables()
{
    Tables tables;
    for (int band = 0; band < 8; ++band)
        tables.f_bottom[band] = 2.8e9 * std::pow(1.10, band);

    // band span from word 0 at vlow to the full word at vrest is 1.7 band steps
    double span = std::pow(1.10, 1.7);
    tables.g_dac = span / (1.0 + tables.kvco_rel * (tables.vrest - tables.vlow)) - 1.0;
    return tables;
}

bool Tables::set(const std::string& name, double value)
{
    if (name.size() == 9 && name.compare(0, 8, "f_bottom") == 0 && name[8] >= '0' && name[8] <= '7') {
        f_bottom[name[8] - '0'] = value;
        return true;
    }
    struct Field {
        const char* name;
        double Tables::*member;
    };
    static const Field fields[] = {
        {"fref", &Tables::fref}, {"g_dac", &Tables::g_dac}, {"kvco_rel", &Tables::kvco_rel},
        {"vrest", &Tables::vrest}, {"vlow", &Tables::vlow}, {"icp", &Tables::icp},
        {"boost", &Tables::boost}, {"r", &Tables::r}, {"c", &Tables::c},
        {"pfd_reset", &Tables::pfd_reset}, {"bbpd_offset", &Tables::bbpd_offset},
    };
    for (const Field& field : fields)
        if (name == field.name) {
            this->*field.member = value;
            return true;
        }
    return false;
}

Tables load_tables(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read tables " + path);

    Tables tables = budget_tables();
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        for (char& ch : line)
            if (ch == ',' || ch == '\t')
                ch = ' ';
        std::istringstream fields(line);
        std::string name, value;
        if (!(fields >> name))
            continue;
        if (!(fields >> value))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": no value");
        std::size_t used = 0;
        double number_value = std::stod(value, &used);
        if (used != value.size() || !tables.set(name, number_value))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": bad entry " + name);
        tables.measured.insert(name);
    }
    return tables;
}

int expected_band(const Tables& tables, int ratio, int* moves)
{
    double target = (16 + ratio) * tables.fref;
    double rest = 1.0 + tables.kvco_rel * (tables.vrest - tables.vlow);
    int count = 0;

    int band = 7;
    while (band >= 0 && tables.base(band, 0) >= target)
        --band;
    if (band < 0) {
        if (moves)
            *moves = 0;
        return -1;
    }

    auto word_at_rest = [&](int b) {
        return (target / (tables.f_bottom[b] * rest) - 1.0) * 1023.0 / tables.g_dac;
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
