#include "logic.hpp"

#include "Vnosgear_core.h"
#include "Vnosgear_core___024root.h"
#include "verilated.h"

namespace nosgear {

Logic::Logic() : context_(std::make_unique<VerilatedContext>())
{
    core_ = std::make_unique<Vnosgear_core>(context_.get());
    core_->clk = 0;
    core_->rst_n = 0;
    core_->div = 0;
    core_->early = 0;
    core_->reg_write = 0;
    core_->reg_address = 0;
    core_->reg_data = 0;
    core_->preset_load = 0;
    core_->preset_band = 0;
    core_->preset_fine = 0;
    eval();
}

Logic::~Logic()
{
    core_->final();
}

void Logic::eval()
{
    core_->eval();
}

void Logic::set_reset(bool asserted)
{
    core_->rst_n = !asserted;
    eval();
}

void Logic::rise()
{
    core_->clk = 1;
    eval();
    core_->reg_write = 0;
    core_->preset_load = 0;
}

void Logic::fall(bool early)
{
    core_->clk = 0;
    core_->early = early;
    eval();
}

void Logic::set_div(bool level)
{
    core_->div = level;
    eval();
}

void Logic::write(int address, int data)
{
    core_->reg_write = 1;
    core_->reg_address = address;
    core_->reg_data = data;
}

void Logic::preset(int band, int fine_sixteenths)
{
    core_->preset_load = 1;
    core_->preset_band = band;
    core_->preset_fine = fine_sixteenths;
}

int Logic::band() const { return core_->band; }
int Logic::fine_code() const { return core_->fine_code; }
bool Logic::en() const { return core_->en; }
bool Logic::restart() const { return core_->restart; }
bool Logic::lock() const { return core_->lock; }
bool Logic::gear() const { return core_->gear; }
bool Logic::rail() const { return core_->rail; }

int Logic::fine_ones() const
{
    int ones = 0;
    for (int word = 0; word < 6; ++word)
        ones += __builtin_popcount(core_->fine[word]);
    return ones;
}

// N = 8 + p0 + 2 p1 + 4 p2 with ext low, and 16 with ext high and p = 0.
int Logic::modulus() const
{
    if (core_->ext)
        return 16;
    return 8 + (core_->p & 7);
}

bool Logic::cal_fail() const { return core_->cal_fail; }
bool Logic::reg_error() const { return core_->reg_error; }
int Logic::state() const { return core_->state; }
int Logic::band_step() const { return core_->rootp->nosgear_core__DOT__step_estimate; }
int Logic::gain_scale() const { return core_->rootp->nosgear_core__DOT__filter__DOT__scale; }
int Logic::restart_offset_ps() const { return core_->rootp->nosgear_core__DOT__sequencer__DOT__restart_offset; }

}
