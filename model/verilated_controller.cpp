#include "verilated_controller.h"

#include <cmath>

#include "Viliq_ctrl.h"
#include "verilated.h"

namespace iliq {

VerilatedController::VerilatedController()
    : context(std::make_unique<VerilatedContext>()), top(std::make_unique<Viliq_ctrl>(context.get()))
{
    top->ref_clk = 0;
    top->fb_clk = 0;
    top->late = 0;
    top->reg_we = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;

    // a falling rst_n, so the asynchronous resets act before the first clock
    top->rst_n = 1;
    top->eval();
    top->rst_n = 0;
    top->eval();
}

VerilatedController::~VerilatedController()
{
    top->final();
}

void VerilatedController::settle(double time)
{
    // verilator time in ps, only for messages from the logic
    std::uint64_t ps = std::uint64_t(std::llround(time * 1e12));
    if (ps > context->time())
        context->time(ps);
    top->eval();
}

void VerilatedController::set_reset(bool asserted)
{
    top->rst_n = !asserted;
    settle(0);
}

void VerilatedController::set_late(bool late)
{
    top->late = late;
    top->eval();
}

void VerilatedController::set_write(bool enable, int addr, int data)
{
    top->reg_we = enable;
    top->reg_addr = addr & 7;
    top->reg_wdata = data & 0xffff;
    top->eval();
}

void VerilatedController::ref_edge(bool level, double time)
{
    top->ref_clk = level;
    settle(time);
}

void VerilatedController::fb_edge(bool level, double time)
{
    top->fb_clk = level;
    settle(time);
}

int VerilatedController::read_data()
{
    return top->reg_rdata;
}

Outputs VerilatedController::outputs()
{
    Outputs out;
    out.band_code = top->band;
    out.dac = top->dac;
    out.ratio = top->ratio;
    out.cp_en = top->cp_en;
    out.cp_boost = top->cp_boost;
    out.park = top->park;
    out.div_rst = top->div_rst;
    out.lock = top->lock;
    out.lol = top->lol;
    out.cal_fail = top->cal_fail;
    return out;
}

}
