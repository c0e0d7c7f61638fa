#pragma once

#include <deque>
#include <optional>

namespace nosgear {

struct Transition {
    double t_ps;
    bool level;
};

// The divided clock as seen by the detector: its recent transitions in time order.
class DividedClock {
public:
    void add(const Transition& transition);
    bool level_at(double t_ps) const;
    double nearest_transition_ps(double t_ps) const;       // distance, infinite when there is none
    std::optional<double> nearest_rise_ps(double t_ps) const;
    void forget_before(double t_ps);

private:
    std::deque<Transition> transitions_;
};

// Counts DCO rising edges. The divided edge leaves delay_ps after the ck edge that ends a count.
class Divider {
public:
    Divider(double delay_ps, int restart_cycles);

    void set_modulus(int modulus);
    void hold(double t_ps);            // restart high: start state, div low
    void release();                    // restart low: the first div edge on the restart_cycles-th ck edge after this
    void place_count(long edges_before_rise);   // running, with a div rise on the ck edge after that many

    // Feeds one ck rising edge and returns the div transition it causes, if any.
    std::optional<Transition> take_ck_edge(double t_ps);
    std::optional<Transition> take_hold_transition();

    int modulus() const { return modulus_; }
    bool holding() const { return holding_; }

private:
    double delay_ps_;
    int restart_cycles_;
    int modulus_ = 16;

    bool holding_ = true;
    bool started_ = false;             // first div edge after a release has come
    bool high_ = false;
    int count_ = 0;                    // ck edges since the last div rise or the release
    std::optional<Transition> hold_transition_;
};

}
