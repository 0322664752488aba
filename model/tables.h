#pragma once

#include <array>
#include <set>
#include <string>

namespace iliq {

// defaults are the loop budget at typical, not measurements
struct Tables {
    double fref = 250e6;
    std::array<double, 8> f_bottom{};
    double g_dac = 0.0;
    double kvco_rel = 1.0;
    double vrest = 0.35;
    double vlow = 0.338;
    double icp = 25e-6;
    double boost = 4.0;
    double r = 4.5e3;
    double c = 0.8e-12;
    double pfd_reset = 40e-12;
    double bbpd_offset = 0.0;

    std::set<std::string> measured;

    double word_gain(int word) const { return 1.0 + g_dac * word / 1023.0; }
    double base(int band, int word) const { return f_bottom.at(band) * word_gain(word); }
    double freq(int band, int word, double vprop) const
    {
        return base(band, word) * (1.0 + kvco_rel * (vprop - vlow));
    }
    bool set(const std::string& name, double value);
};

Tables budget_tables();

// one `name value` or `name,value` pair a line, # starts a comment
Tables load_tables(const std::string& path);

// band kept by the race, then the range rules, for a channel at rest
int expected_band(const Tables& tables, int ratio, int* moves = nullptr);

}
