#pragma once

namespace iliq {

struct Outputs {
    int band_code = 0;
    int dac = 0;
    int ratio = 0;
    bool cp_en = false;
    bool cp_boost = false;
    bool park = true;
    bool div_rst = true;
    bool lock = false;
    bool lol = false;
    bool cal_fail = false;
};

// thermometer decode, -1 when the code is not all ones from bit 0
int decode_band(int code);

class Controller {
public:
    virtual ~Controller() = default;
    virtual void set_reset(bool asserted) = 0;
    virtual void set_late(bool late) = 0;
    virtual void set_write(bool enable, int addr, int data) = 0;
    virtual void ref_edge(bool level, double time) = 0;
    virtual void fb_edge(bool level, double time) = 0;
    virtual int read_data() = 0;
    virtual Outputs outputs() = 0;
};

}
