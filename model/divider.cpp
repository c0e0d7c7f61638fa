#include "divider.hpp"

#include <cmath>
#include <limits>

namespace nosgear {

// DIVIDED CLOCK RECORD

void DividedClock::add(const Transition& transition)
{
    transitions_.push_back(transition);
}

bool DividedClock::level_at(double t_ps) const
{
    bool level = false;
    for (const auto& transition : transitions_) {
        if (transition.t_ps > t_ps)
            break;
        level = transition.level;
    }
    return level;
}

double DividedClock::nearest_transition_ps(double t_ps) const
{
    double nearest = std::numeric_limits<double>::infinity();
    for (const auto& transition : transitions_)
        nearest = std::min(nearest, std::abs(transition.t_ps - t_ps));
    return nearest;
}

std::optional<double> DividedClock::nearest_rise_ps(double t_ps) const
{
    std::optional<double> nearest;
    for (const auto& transition : transitions_)
        if (transition.level && (!nearest || std::abs(transition.t_ps - t_ps) < std::abs(*nearest - t_ps)))
            nearest = transition.t_ps;
    return nearest;
}

// The last transition before the cut is kept, because it still sets the level after it.
void DividedClock::forget_before(double t_ps)
{
    while (transitions_.size() > 1 && transitions_[1].t_ps < t_ps)
        transitions_.pop_front();
}

// DIVIDER

Divider::Divider(double delay_ps, int restart_cycles) : delay_ps_(delay_ps), restart_cycles_(restart_cycles) {}

// The count in progress takes the new modulus. The logic writes it just after a divided
// edge, long before the count ends.
void Divider::set_modulus(int modulus)
{
    modulus_ = modulus;
}

void Divider::hold(double t_ps)
{
    if (holding_)
        return;
    holding_ = true;
    started_ = false;
    count_ = 0;
    if (high_) {
        high_ = false;
        hold_transition_ = Transition{t_ps, false};
    }
}

void Divider::release()
{
    holding_ = false;
    started_ = false;
    count_ = 0;
}

void Divider::place_count(long edges_before_rise)
{
    holding_ = false;
    started_ = true;
    high_ = false;
    count_ = int(((modulus_ - 1 - edges_before_rise) % modulus_ + modulus_) % modulus_);
}

std::optional<Transition> Divider::take_hold_transition()
{
    auto transition = hold_transition_;
    hold_transition_.reset();
    return transition;
}

// div rises when a count ends and falls halfway through the next one.
std::optional<Transition> Divider::take_ck_edge(double t_ps)
{
    if (holding_)
        return std::nullopt;
    ++count_;

    const int end = started_ ? modulus_ : restart_cycles_;
    if (count_ >= end) {
        started_ = true;
        count_ = 0;
        high_ = true;
        return Transition{t_ps + delay_ps_, true};
    }
    if (started_ && high_ && count_ >= modulus_ / 2) {
        high_ = false;
        return Transition{t_ps + delay_ps_, false};
    }
    return std::nullopt;
}

}
