#pragma once

#include "fit.hpp"
#include "noise.hpp"

#include <limits>

namespace nosgear {

struct DcoNoise {
    double jitter_ps = 0;          // white period jitter, rms a cycle whatever the period
    double white_ps = 0;           // white FM, rms period jitter at white_period_ps
    double white_period_ps = 250;
    double flicker_hm1 = 0;        // flicker FM, S_y(f) = hm1 / f
};

// Ring oscillator. Its phase is integrated in cycles, so a period change in the middle of a
// cycle moves only the part of the cycle that is left.
class Dco {
public:
    Dco(const DcoTable& table, double jitter_ps, std::uint64_t seed);
    Dco(const DcoTable& table, const DcoNoise& noise, std::uint64_t white_seed, std::uint64_t flicker_seed);

    void set_codes(double t_ps, int band, int fine);
    void set_scale(double t_ps, double scale);     // multiplies every frequency

    // Flicker FM, drawn anew for each stretch of dt_ps from t_ps
    bool flicker_on() const { return flicker_.on(); }
    void step_flicker(double t_ps, double dt_ps);
    void start(double t_ps, double delay_ps);      // en rises, first edge delay_ps later
    void stop(double t_ps);                        // en falls, the ring holds still

    // Runs the ring with its next rising edge at t_edge_ps, for a start already in progress.
    void place_edge(double t_edge_ps);

    bool running() const { return running_; }
    double period_ps() const { return period_ps_; }
    double next_edge_ps() const;
    double take_edge();                           // returns the time of the edge taken

private:
    void set_period(double t_ps);

    const DcoTable& table_;
    WhiteNoise jitter_;
    double white_ps_ = 0;
    double white_period_ps_ = 250;
    FlickerNoise flicker_;
    double flicker_y_ = 0;         // fractional frequency

    int band_ = 0;
    int fine_ = 0;
    double scale_ = 1;
    double period_ps_ = 0;

    bool running_ = false;
    double anchor_ps_ = 0;         // phase is anchor_phase_ at anchor_ps_
    double anchor_phase_ = 0;      // cycles, edges at whole numbers
    long next_index_ = 0;
    double next_jitter_ps_ = 0;
};

}
