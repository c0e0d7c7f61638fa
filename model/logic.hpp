#pragma once

#include <cstdint>
#include <memory>

class VerilatedContext;
class Vnosgear_core;

namespace nosgear {

// The Verilated nosgear_core. Inputs set here are taken at the next clock edge.
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool asserted);
    void rise();                   // reference rising edge: logic update
    void fall(bool early);         // falling edge: the detector flop hands over its decision
    void set_div(bool level);

    void write(int address, int data);     // for the next rising edge only
    void preset(int band, int fine_sixteenths);

    int band() const;
    int fine_code() const;
    int fine_ones() const;         // ones in the thermometer, equal to fine_code
    int modulus() const;
    bool en() const;
    bool restart() const;
    bool lock() const;
    bool gear() const;
    bool rail() const;
    bool cal_fail() const;
    bool reg_error() const;
    int state() const;
    int band_step() const;         // band step estimate of the filter
    int gain_scale() const;        // the filter's gain scale in force, 1/64
    int restart_offset_ps() const; // the searches' restart offset at the N in force

private:
    void eval();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vnosgear_core> core_;
};

}
