#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace nosgear {

struct FitPoint {
    int band;
    int fine;
    double freq_hz;
};

struct StartPoint {
    double freq_hz;
    double start_ps;               // en rising to the first ck rising edge
};

// One source group of the ring's noise, from the DCO noise bench
struct NoiseGroup {
    std::string name;
    double white_fs;               // rms period jitter of one period at dco_noise_f0_hz
    double hm1;                    // flicker FM, S_y(f) = hm1 / f, one-sided
};

struct Fit {
    std::string corner;
    double refrx_delay_ps = 0;
    double bbpd_offset_ps = 0;
    double bbpd_window_ps = 0;
    double divider_delay_ps = 0;
    std::optional<int> divider_restart_cycles;     // not needed by a run that never restarts the ring
    std::vector<StartPoint> dco_start;             // not needed by a run that never restarts the ring
    std::vector<FitPoint> points;

    // Noise, needed only by a run with noise from the fit
    std::optional<double> dco_noise_f0_hz;
    std::vector<NoiseGroup> dco_noise;
    std::optional<double> bbpd_noise_fs;
};

Fit read_fit(const std::string& path);

// Ring start delay against the period in force when en rises. It is linear in period between
// the points and along the end segments beyond them, and a single point holds at every period.
class StartTable {
public:
    explicit StartTable(const std::vector<StartPoint>& points);

    bool empty() const { return period_ps_.empty(); }
    double start_ps(double period_ps) const;

private:
    std::vector<double> period_ps_;
    std::vector<double> start_ps_;
};

// DCO period against band and fine code, from the fitted points.
class DcoTable {
public:
    static constexpr int bands = 64;
    static constexpr int fine_top = 192;

    explicit DcoTable(const std::vector<FitPoint>& points);

    double period_ps(int band, double fine) const;
    bool has_band(int band) const;
    int lowest_band() const { return lowest_; }
    int highest_band() const { return highest_; }
    int interpolated_bands() const { return interpolated_; }

    // Band and fine level (1/16 LSB) whose period is nearest, nearest mid-range on a tie.
    std::pair<int, int> codes_for(double target_ps) const;

    // Multiplies every frequency by factor.
    void scale(double factor);

private:
    struct Curve {
        std::vector<int> fine;
        std::vector<double> period_ps;
    };

    double curve_period(const Curve& curve, double fine) const;

    std::map<int, Curve> measured_;
    int lowest_ = 0;
    int highest_ = 0;
    int interpolated_ = 0;
    double factor_ = 1;
};

}
