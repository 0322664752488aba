#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace iliq {

struct Tables {
    double fref = 250e6;
    double vrest = 0.35;
    double vlow = 0.338;
    double r = 3.3e3;
    double c = 0.8e-12;
    // vrest's source resistance and capacitance, zero for an ideal vrest
    double vrest_r = 0.0;
    double vrest_c = 0.0;
    double pfd_reset = 40e-12;
    double pfd_offset = 0.0;
    double bbpd_offset = 0.0;

    // ring at word 0 and vlow, and its relative gains at full word and per volt of vprop
    std::array<double, 8> f_bottom{};
    std::array<double, 8> dac_gain{};
    std::array<double, 8> trim_gain{};

    // dac current at the listed words
    std::vector<int> dac_words;
    std::vector<double> dac_current;

    // pump current into vprop at the listed vprop points, plain and boosted; the both-on entries are the
    // pump's steady state, kept as measured but not used, since the overlap's charge is in the charge table
    struct Pump {
        std::vector<double> up, down, both;
    };
    std::vector<double> pump_v;
    Pump plain, boosted;

    // charge into vprop held at vrest in one comparison, against its net width (fb less ref edge); beyond
    // is the charge less the one-sided current over the width, and rest_current the sum of the up and
    // down currents at vrest, both as loaded, so that currents scaled afterwards scale the whole charge
    struct Charge {
        std::vector<double> width, charge, beyond;
        double rest_current = 0.0;
    };
    Charge plain_charge, boosted_charge;

    // every entry as read, by name
    std::map<std::string, double> entries;

    // share of the full-scale dac step at a word, from the dac table
    double dac_fraction(int word) const;
    double word_gain(int band, int word) const { return 1.0 + dac_gain.at(band) * dac_fraction(word); }
    double base(int band, int word) const { return f_bottom.at(band) * word_gain(band, word); }
    double freq(int band, int word, double vprop) const
    {
        return base(band, word) * (1.0 + trim_gain.at(band) * (vprop - vlow));
    }
    // one-sided current, and none while both sides are on
    double pump(bool up, bool down, bool boost, double vprop) const;
    // charge of a whole comparison, and what it adds to the one-sided current over the net width
    double comparison_charge(double width, bool boost, double vprop) const;
    double extra_charge(double width, bool boost, double vprop) const;
};

// names of every entry a table must hold
std::vector<std::string> table_names();

// entries of the loop budget at typical, written in the table's own form
std::map<std::string, double> budget_entries();

// refuses a missing, unknown, repeated or non-finite entry, and a non-positive one-way quantity
Tables make_tables(const std::map<std::string, double>& entries);

Tables budget_tables();

// one `name value` or `name,value` pair a line, # starts a comment
Tables load_tables(const std::string& path);

// band kept by the race, then the range rules, for a channel at rest
int expected_band(const Tables& tables, int ratio, int* moves = nullptr);

}
