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
    std::optional<double> dj_pp;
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

LoopSummary summarize(const std::vector<LoopCycle>& cycles, double window);

}
