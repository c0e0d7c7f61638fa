#include "dco.hpp"

#include <cmath>

namespace nosgear {

Dco::Dco(const DcoTable& table, double start_ps, double jitter_ps, std::uint64_t seed)
    : table_(table), start_ps_(start_ps), jitter_(jitter_ps, seed)
{
    band_ = table_.lowest_band();
    period_ps_ = table_.period_ps(band_, 0);
}

void Dco::set_period(double t_ps, double period_ps)
{
    if (running_ && t_ps > anchor_ps_) {
        anchor_phase_ += (t_ps - anchor_ps_) / period_ps_;
        anchor_ps_ = t_ps;
    }
    period_ps_ = period_ps;
}

void Dco::set_codes(double t_ps, int band, int fine)
{
    band_ = band;
    fine_ = fine;
    set_period(t_ps, table_.period_ps(band, fine) / scale_);
}

void Dco::set_scale(double t_ps, double scale)
{
    scale_ = scale;
    set_period(t_ps, table_.period_ps(band_, fine_) / scale_);
}

void Dco::start(double t_ps)
{
    place_edge(t_ps + start_ps_);
}

void Dco::place_edge(double t_edge_ps)
{
    running_ = true;
    anchor_ps_ = t_edge_ps;
    anchor_phase_ = 0;
    next_index_ = 0;
    next_jitter_ps_ = 0;
}

void Dco::stop(double)
{
    running_ = false;
}

double Dco::next_edge_ps() const
{
    if (!running_)
        return std::numeric_limits<double>::infinity();
    return anchor_ps_ + (next_index_ - anchor_phase_) * period_ps_ + next_jitter_ps_;
}

// White period jitter: each cycle gets its own draw, and the edge taken becomes the new
// anchor, so the draws add up in the edge times.
double Dco::take_edge()
{
    const double t_ps = next_edge_ps();
    anchor_ps_ = t_ps;
    anchor_phase_ = double(next_index_);
    ++next_index_;
    next_jitter_ps_ = jitter_.draw();
    return t_ps;
}

}
