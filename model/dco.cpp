#include "dco.hpp"

#include <cmath>

namespace nosgear {

namespace {

// Corners of the flicker processes, spaced over the offsets that a run can resolve
constexpr double flicker_lowest_hz = 1e3;
constexpr double flicker_highest_hz = 1e8;
constexpr int flicker_per_decade = 2;

}

Dco::Dco(const DcoTable& table, double jitter_ps, std::uint64_t seed)
    : Dco(table, DcoNoise{jitter_ps, 0, 250, 0}, seed, 0)
{
}

Dco::Dco(const DcoTable& table, const DcoNoise& noise, std::uint64_t white_seed, std::uint64_t flicker_seed)
    : table_(table),
      jitter_(noise.jitter_ps, white_seed),
      white_ps_(noise.white_ps),
      white_period_ps_(noise.white_period_ps),
      flicker_(noise.flicker_hm1, flicker_lowest_hz, flicker_highest_hz, flicker_per_decade, flicker_seed)
{
    band_ = table_.lowest_band();
    period_ps_ = table_.period_ps(band_, 0);
}

// The phase so far is kept at the old period, and the new one acts from t_ps.
void Dco::set_period(double t_ps)
{
    if (running_ && t_ps > anchor_ps_) {
        anchor_phase_ += (t_ps - anchor_ps_) / period_ps_;
        anchor_ps_ = t_ps;
    }
    period_ps_ = table_.period_ps(band_, fine_) / scale_ / (1 + flicker_y_);
}

void Dco::set_codes(double t_ps, int band, int fine)
{
    band_ = band;
    fine_ = fine;
    set_period(t_ps);
}

void Dco::set_scale(double t_ps, double scale)
{
    scale_ = scale;
    set_period(t_ps);
}

void Dco::step_flicker(double t_ps, double dt_ps)
{
    flicker_y_ = flicker_.step(dt_ps * 1e-12);
    set_period(t_ps);
}

void Dco::start(double t_ps, double delay_ps)
{
    place_edge(t_ps + delay_ps);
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
// anchor, so the draws add up in the edge times. White FM has a period variance in
// proportion to the period.
double Dco::take_edge()
{
    const double t_ps = next_edge_ps();
    anchor_ps_ = t_ps;
    anchor_phase_ = double(next_index_);
    ++next_index_;
    if (white_ps_ == 0) {
        next_jitter_ps_ = jitter_.draw();
    } else {
        const double white_variance = white_ps_ * white_ps_ * period_ps_ / white_period_ps_;
        next_jitter_ps_ = jitter_.draw(std::sqrt(jitter_.rms() * jitter_.rms() + white_variance));
    }
    return t_ps;
}

}
