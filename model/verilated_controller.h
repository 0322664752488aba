#pragma once

#include <memory>

#include "controller.h"

class VerilatedContext;
class Viliq_ctrl;

namespace iliq {

class VerilatedController : public Controller {
public:
    VerilatedController();
    ~VerilatedController() override;

    void set_reset(bool asserted) override;
    void set_late(bool late) override;
    void set_write(bool enable, int addr, int data) override;
    void ref_edge(bool level, double time) override;
    void fb_edge(bool level, double time) override;
    int read_data() override;
    Outputs outputs() override;

private:
    void settle(double time);

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Viliq_ctrl> top;
};

}
