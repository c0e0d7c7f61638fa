#pragma once

#include <limits>
#include <optional>
#include <vector>

namespace nosmeas {

enum class Edge { rising, falling };

enum class Interpolation { linear, cubic };

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
    bool contains(double t) const { return t >= from && t <= to; }
};

struct Frequency {
    double hz;
    int cycles;
};

struct PhaseSample {
    int k;             // index of the reference edge in the record
    double t_ref;
    double error;      // t_div - t_ref, seconds
};

struct LoopCycle {
    PhaseSample phase;
    bool lock;
    bool gear;         // high in the tracking gear
    std::optional<bool> early;
};

struct DelaySummary {
    int count;
    double mean;
    double min;
    double max;
};

struct LoopSummary {
    int cycles = 0;
    std::optional<int> lock_cycle;
    std::optional<int> shift_cycle;
    int tracking_cycles = 0;
    int lock_cycles = 0;
    int dj_cycles = 0;                     // tracking cycles after the hand-over
    std::optional<double> dj_pp;
    std::optional<double> hand_over_pp;    // over the hand-over's own cycles
    double error_final = 0;
};

// A cubic crossing is taken on the polynomial through the two samples either side of it, which
// follows a sampled edge far closer than a chord does. Next to either end of the record it falls
// back to the chord.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, Edge edge, const Window& window = {},
                              Interpolation interpolation = Interpolation::linear);

Frequency frequency(const std::vector<double>& rising, int skip);

std::vector<PhaseSample> phase_errors(const std::vector<double>& reference, const std::vector<double>& divided,
                                      double begin, double end);

// For every edge in `to`, the time since the latest edge in `from` at or before it.
std::vector<double> delays(const std::vector<double>& from, const std::vector<double>& to);

DelaySummary summarize_delays(const std::vector<double>& values);

double sample_at(const std::vector<double>& time, const std::vector<double>& values, double t);

double mean(const std::vector<double>& time, const std::vector<double>& values, const Window& window = {});

double peak_to_peak(const std::vector<double>& values);

// The first hand_over tracking cycles, while the filter's gains still fall to the tracking gains,
// are kept out of dj_pp and given their own peak to peak.
LoopSummary summarize(const std::vector<LoopCycle>& cycles, double window, int hand_over = 0);

}
