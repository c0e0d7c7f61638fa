#include "logic.hpp"

#include "Vnosgear_core.h"
#include "verilated.h"

#include <type_traits>

namespace nosgear {

namespace {

// The status ports came with the start-up sequencer. Where the Verilated logic lacks one,
// the model reads a fixed value instead of failing to build.
template <typename Core, typename = void>
struct HasCalFail : std::false_type {};
template <typename Core>
struct HasCalFail<Core, std::void_t<decltype(std::declval<Core&>().cal_fail)>> : std::true_type {};

template <typename Core, typename = void>
struct HasRegError : std::false_type {};
template <typename Core>
struct HasRegError<Core, std::void_t<decltype(std::declval<Core&>().reg_error)>> : std::true_type {};

template <typename Core, typename = void>
struct HasState : std::false_type {};
template <typename Core>
struct HasState<Core, std::void_t<decltype(std::declval<Core&>().state)>> : std::true_type {};

template <typename Core>
bool read_cal_fail(const Core& core)
{
    if constexpr (HasCalFail<Core>::value)
        return core.cal_fail;
    else
        return false;
}

template <typename Core>
bool read_reg_error(const Core& core)
{
    if constexpr (HasRegError<Core>::value)
        return core.reg_error;
    else
        return false;
}

template <typename Core>
int read_state(const Core& core)
{
    if constexpr (HasState<Core>::value)
        return core.state;
    else
        return -1;
}

}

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

bool Logic::cal_fail() const { return read_cal_fail(*core_); }
bool Logic::reg_error() const { return read_reg_error(*core_); }
int Logic::state() const { return read_state(*core_); }

}
