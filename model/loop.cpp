#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace nosgear {

namespace {

// Each source gets a seed of its own from the run's seed: reference 0, DCO white 1,
// detector 2, DCO flicker 3.
std::uint64_t block_seed(std::uint64_t seed, int block)
{
    return seed * 4 + std::uint64_t(block);
}

}

Loop::Loop(const Fit& fit, const DcoTable& table, const LoopSettings& settings)
    : fit_(fit),
      start_(fit.dco_start),
      restart_offset_ps_(settings.restart_offset_ps),
      logic_delay_ps_(settings.logic_delay_ps),
      reference_(settings.reference, block_seed(settings.seed, 0)),
      dco_(table, settings.dco, block_seed(settings.seed, 1), block_seed(settings.seed, 3)),
      divider_(fit.divider_delay_ps, fit.divider_restart_cycles.value_or(1)),
      detector_(fit.bbpd_offset_ps, fit.bbpd_window_ps, settings.bbpd_noise_ps, block_seed(settings.seed, 2))
{
    // The outputs must settle before the falling edge, where the detector hands over.
    if (!(logic_delay_ps_ >= 0 && logic_delay_ps_ < period_ps() / 2))
        throw std::runtime_error("logic_delay_ps must be at least 0 and below half the reference period (" +
                                 std::to_string(period_ps() / 2) + " ps)");

    next_edge_ = reference_.next();
    now_ps_ = next_edge_.rise_ps - period_ps();
    logic_.set_reset(true);
}

void Loop::set_reset(bool asserted)
{
    advance_to(next_edge_.rise_ps - period_ps() / 4);
    logic_.set_reset(asserted);
}

// RING PLACEMENT

void Loop::force_ring(int band, int fine, int modulus, long cycle, double error_ps)
{
    forced_ = true;
    band_ = band;
    fine_ = fine;

    const double start_ps = now_ps_;
    pending_.clear();
    dco_.set_codes(start_ps, band, fine);
    divider_.set_modulus(modulus);

    const double rise_ps = cycle * period_ps() + fit_.refrx_delay_ps + detector_.offset_ps() + error_ps;
    const double ck_ps = rise_ps - fit_.divider_delay_ps;
    const long before = long(std::floor((ck_ps - start_ps) / dco_.period_ps()));
    if (before < 0)
        throw std::runtime_error("the placed divided edge lies before the start of the run");

    dco_.place_edge(ck_ps - before * dco_.period_ps());
    divider_.place_count(before);
}

void Loop::follow_logic()
{
    forced_ = false;
}

// EVENTS

void Loop::apply(const Transition& transition)
{
    divided_.add(transition);
    logic_.set_div(transition.level);
}

// Every ck edge and divided transition up to the horizon, in time order. A divided transition
// lags its ck edge, so it can wait in pending_ past one horizon.
void Loop::advance_to(double horizon_ps)
{
    while (dco_.next_edge_ps() <= horizon_ps) {
        const double t_ps = dco_.take_edge();
        if (const auto transition = divider_.take_ck_edge(t_ps))
            pending_.push_back(*transition);
    }
    while (!pending_.empty() && pending_.front().t_ps <= horizon_ps) {
        apply(pending_.front());
        pending_.pop_front();
    }
    now_ps_ = std::max(now_ps_, horizon_ps);
}

// Flicker, DCO scale and drift act at the rising edge, whatever the logic's delay.
void Loop::take_ring_scale(double t_ps)
{
    if (dco_.flicker_on())
        dco_.step_flicker(t_ps, period_ps());

    const double scale = dco_scale_ * (1 + drift_ppm_per_us_ * 1e-6 * t_ps * 1e-6);
    if (scale != applied_scale_) {
        dco_.set_scale(t_ps, scale);
        applied_scale_ = scale;
    }
}

// Codes, modulus, en and restart act at t_ps, the logic's clock edge plus its delay. The
// start delay is taken at the period that the new codes give.
void Loop::take_outputs(double t_ps)
{
    if (!forced_ && (logic_.band() != band_ || logic_.fine_code() != fine_)) {
        band_ = logic_.band();
        fine_ = logic_.fine_code();
        dco_.set_codes(t_ps, band_, fine_);
    }

    if (forced_)
        return;
    divider_.set_modulus(logic_.modulus());

    if (logic_.en() && !dco_.running())
        dco_.start(t_ps, start_.start_ps(dco_.period_ps()) + restart_offset_ps_);
    else if (!logic_.en() && dco_.running())
        dco_.stop(t_ps);

    if (logic_.restart() && !divider_.holding()) {
        divider_.hold(t_ps);
        while (!pending_.empty() && pending_.back().t_ps > t_ps)
            pending_.pop_back();
        if (const auto transition = divider_.take_hold_transition())
            apply(*transition);
    } else if (!logic_.restart() && divider_.holding()) {
        divider_.release();
    }
}

// CYCLE

const Cycle& Loop::step()
{
    const ReferenceEdge edge = next_edge_;
    next_edge_ = reference_.next();

    advance_to(edge.rise_ps);
    logic_.rise();
    take_ring_scale(edge.rise_ps);

    const double outputs_ps = edge.rise_ps + logic_delay_ps_;
    advance_to(outputs_ps);
    take_outputs(outputs_ps);

    advance_to(edge.fall_ps);
    const bool early = detector_.decide(edge.rise_ps, divided_);
    logic_.fall(early);

    advance_to(next_edge_.rise_ps);

    double error_ps = std::numeric_limits<double>::quiet_NaN();
    if (const auto rise = divided_.nearest_rise_ps(edge.rise_ps))
        if (std::abs(*rise - edge.rise_ps) <= period_ps())
            error_ps = *rise - edge.rise_ps - detector_.offset_ps();
    divided_.forget_before(edge.rise_ps - 2 * period_ps());

    history_.push_back({edge.cycle, edge.rise_ps, error_ps, early, band_, fine_, divider_.modulus(), logic_.lock(),
                        logic_.gear(), logic_.rail(), logic_.cal_fail(), logic_.reg_error(), logic_.state(),
                        logic_.band_step()});
    return history_.back();
}

// SETTLING

std::optional<long> settle_cycle(const std::vector<Cycle>& history, long from, double window_ps, int run)
{
    int held = 0;
    for (long k = std::max(0L, from); k < long(history.size()); ++k) {
        held = std::abs(history[k].error_ps) <= window_ps ? held + 1 : 0;
        if (held == run)
            return k - run + 1;
    }
    return std::nullopt;
}

}
