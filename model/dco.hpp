#pragma once

#include "fit.hpp"
#include "noise.hpp"

#include <limits>

namespace nosgear {

// Ring oscillator. Its phase is integrated in cycles, so a period change in the middle of a
// cycle moves only the part of the cycle that is left.
class Dco {
public:
    Dco(const DcoTable& table, double start_ps, double jitter_ps, std::uint64_t seed);

    void set_codes(double t_ps, int band, int fine);
    void set_scale(double t_ps, double scale);     // multiplies every frequency
    void start(double t_ps);                       // en rises
    void stop(double t_ps);                        // en falls, the ring holds still

    // Runs the ring with its next rising edge at t_edge_ps, for a start already in progress.
    void place_edge(double t_edge_ps);

    bool running() const { return running_; }
    double period_ps() const { return period_ps_; }
    double next_edge_ps() const;
    double take_edge();                           // returns the time of the edge taken

private:
    void set_period(double t_ps, double period_ps);

    const DcoTable& table_;
    double start_ps_;
    WhiteNoise jitter_;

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
