#pragma once

#include "detector.hpp"
#include "dco.hpp"
#include "divider.hpp"
#include "fit.hpp"
#include "logic.hpp"
#include "reference.hpp"

#include <cstdint>
#include <deque>
#include <optional>
#include <vector>

namespace nosgear {

struct LoopSettings {
    ReferenceSettings reference;
    DcoNoise dco;
    double bbpd_noise_ps = 0;      // detector input noise, rms
    double restart_offset_ps = 0;  // added to the ring's start delay at every aligned restart
    double logic_delay_ps = 0;     // logic clock edge to its outputs at the ring and divider
    std::uint64_t seed = 1;
};

struct Cycle {
    long cycle;
    double t_ps;                   // reference rising edge at the detector
    double error_ps;               // NaN when no divided edge lies within a reference period
    bool early;
    int band;
    int fine;
    int modulus;
    bool lock;
    bool gear;
    bool rail;
    bool cal_fail;
    bool reg_error;
    int state;
    int band_step;                 // the logic's band step estimate, fine LSB
};

// The closed loop, advanced one reference cycle at a time.
class Loop {
public:
    Loop(const Fit& fit, const DcoTable& table, const LoopSettings& settings);

    // Inputs for the next rising edge
    void write(int address, int data) { logic_.write(address, data); }
    void preset(int band, int fine_sixteenths) { logic_.preset(band, fine_sixteenths); }
    void set_reset(bool asserted);         // acts a quarter period before the next rising edge
    void set_dco_scale(double scale) { dco_scale_ = scale; }    // acts at the next rising edge
    void set_drift(double ppm_per_us) { drift_ppm_per_us_ = ppm_per_us; }

    // Ring and divider held at fixed codes and modulus, counting, with the divided edge
    // error_ps late at the rising edge of cycle, until follow_logic(). The ring's new edges
    // start where the run has got to, so a later cycle than the next one must be named.
    void force_ring(int band, int fine, int modulus, long cycle, double error_ps);
    void follow_logic();

    const Cycle& step();

    long next_cycle() const { return next_edge_.cycle; }
    double next_rise_ps() const { return next_edge_.rise_ps; }
    double period_ps() const { return reference_.period_ps(); }
    const std::vector<Cycle>& history() const { return history_; }
    long metastable_cycles() const { return detector_.metastable_cycles(); }
    const Logic& logic() const { return logic_; }

private:
    void advance_to(double horizon_ps);
    void apply(const Transition& transition);
    void take_ring_scale(double t_ps);
    void take_outputs(double t_ps);

    const Fit& fit_;
    StartTable start_;
    double restart_offset_ps_;
    double logic_delay_ps_;
    Reference reference_;
    Dco dco_;
    Divider divider_;
    Detector detector_;
    Logic logic_;
    DividedClock divided_;
    std::deque<Transition> pending_;
    ReferenceEdge next_edge_;
    double now_ps_;                // every event up to here has been applied

    bool forced_ = false;
    int band_ = -1;
    int fine_ = -1;
    double dco_scale_ = 1;
    double drift_ppm_per_us_ = 0;
    double applied_scale_ = 1;

    std::vector<Cycle> history_;
};

// First cycle from `from` that starts a run of `run` cycles with |error| <= window_ps.
std::optional<long> settle_cycle(const std::vector<Cycle>& history, long from, double window_ps = 10, int run = 32);

}
