#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace nosmeas {

namespace {

void check_samples(const std::vector<double>& time, const std::vector<double>& values)
{
    if (time.size() != values.size() || time.size() < 2)
        throw std::runtime_error("signal needs at least two samples, one a time point");
}

double interpolate(double t0, double v0, double t1, double v1, double t)
{
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

// Lagrange cubic through samples first..first+3, evaluated at t.
double cubic(const std::vector<double>& time, const std::vector<double>& values, size_t first, double t)
{
    double sum = 0;
    for (size_t j = first; j < first + 4; ++j) {
        double weight = 1;
        for (size_t q = first; q < first + 4; ++q)
            if (q != j)
                weight *= (t - time[q]) / (time[j] - time[q]);
        sum += weight * values[j];
    }
    return sum;
}

// Bisection between samples i - 1 and i, where the cubic equals the samples and so brackets the
// threshold. 80 halvings take any sample gap below a thousandth of an attosecond.
double cubic_crossing(const std::vector<double>& time, const std::vector<double>& values, size_t i,
                      double threshold)
{
    const bool rising = values[i] >= threshold;
    double low = time[i - 1];
    double high = time[i];
    for (int k = 0; k < 80; ++k) {
        const double middle = 0.5 * (low + high);
        const bool above = cubic(time, values, i - 2, middle) >= threshold;
        if (above == rising)
            high = middle;
        else
            low = middle;
    }
    return 0.5 * (low + high);
}

}

// CROSSINGS

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, Edge edge, const Window& window, Interpolation interpolation)
{
    check_samples(time, values);

    // A sample equal to the threshold counts as high, so edges always alternate.
    std::vector<double> result;
    for (size_t i = 1; i < time.size(); ++i) {
        const double v0 = values[i - 1];
        const double v1 = values[i];
        const bool rising = v0 < threshold && v1 >= threshold;
        const bool falling = v0 >= threshold && v1 < threshold;
        if (edge == Edge::rising ? !rising : !falling)
            continue;

        const bool cubic_fits = interpolation == Interpolation::cubic && i >= 2 && i + 1 < time.size();
        const double t = cubic_fits ? cubic_crossing(time, values, i, threshold)
                                    : time[i - 1] + (threshold - v0) * (time[i] - time[i - 1]) / (v1 - v0);
        if (window.contains(t))
            result.push_back(t);
    }
    return result;
}

// FREQUENCY

Frequency frequency(const std::vector<double>& rising, int skip)
{
    if (skip < 0)
        throw std::runtime_error("skip must not be negative");
    const int count = int(rising.size()) - skip;
    if (count < 2)
        throw std::runtime_error("frequency needs at least 2 rising crossings after skipping " +
                                 std::to_string(skip) + ", found " + std::to_string(std::max(count, 0)));

    const double first = rising[skip];
    const double last = rising.back();
    return {(count - 1) / (last - first), count - 1};
}

// PHASE ERROR

std::vector<PhaseSample> phase_errors(const std::vector<double>& reference, const std::vector<double>& divided,
                                      double begin, double end)
{
    if (reference.empty())
        throw std::runtime_error("no rising crossing of the reference");
    if (divided.empty())
        throw std::runtime_error("no rising crossing of the divided clock");

    std::vector<PhaseSample> samples;
    for (size_t k = 0; k < reference.size(); ++k) {
        const double t_ref = reference[k];
        const auto next = std::lower_bound(divided.begin(), divided.end(), t_ref);

        double nearest = 0;
        if (next == divided.end())
            nearest = divided.back();
        else if (next == divided.begin())
            nearest = *next;
        else
            nearest = (*next - t_ref < t_ref - *(next - 1)) ? *next : *(next - 1);

        // Skip an edge whose nearest divided edge could lie outside the record. At the ends of a
        // run the partner edge is often missing, and the next one over gives a full-cycle error.
        const double distance = std::abs(nearest - t_ref);
        if (t_ref - distance < begin || t_ref + distance > end)
            continue;

        samples.push_back({int(k), t_ref, nearest - t_ref});
    }

    if (samples.empty())
        throw std::runtime_error("no reference edge has a divided edge inside the record");
    return samples;
}

// DELAYS

std::vector<double> delays(const std::vector<double>& from, const std::vector<double>& to)
{
    std::vector<double> result;
    for (double t : to) {
        const auto after = std::upper_bound(from.begin(), from.end(), t);
        if (after == from.begin())
            continue;
        result.push_back(t - *(after - 1));
    }
    if (result.empty())
        throw std::runtime_error("no edge follows an edge of the start signal");
    return result;
}

DelaySummary summarize_delays(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("no delay to summarize");
    DelaySummary summary{int(values.size()), 0, values.front(), values.front()};
    for (double value : values) {
        summary.mean += value;
        summary.min = std::min(summary.min, value);
        summary.max = std::max(summary.max, value);
    }
    summary.mean /= double(values.size());
    return summary;
}

// SAMPLING AND AVERAGES

double sample_at(const std::vector<double>& time, const std::vector<double>& values, double t)
{
    check_samples(time, values);
    if (t < time.front() || t > time.back())
        throw std::runtime_error("time " + std::to_string(t) + " s is outside the record");

    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return values.back();
    const size_t i = size_t(upper - time.begin());
    return interpolate(time[i - 1], values[i - 1], time[i], values[i], t);
}

double mean(const std::vector<double>& time, const std::vector<double>& values, const Window& window)
{
    check_samples(time, values);
    const double from = std::isfinite(window.from) ? window.from : time.front();
    const double to = std::isfinite(window.to) ? window.to : time.back();
    if (from < time.front() || to > time.back())
        throw std::runtime_error("averaging window runs outside the record");
    if (!(to > from))
        throw std::runtime_error("averaging window is empty");

    // Trapezoid sum
    double area = 0;
    double t_last = from;
    double v_last = sample_at(time, values, from);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        area += 0.5 * (v_last + values[i]) * (time[i] - t_last);
        t_last = time[i];
        v_last = values[i];
    }
    area += 0.5 * (v_last + sample_at(time, values, to)) * (to - t_last);
    return area / (to - from);
}

double peak_to_peak(const std::vector<double>& values)
{
    if (values.size() < 2)
        throw std::runtime_error("peak to peak needs at least 2 values, found " + std::to_string(values.size()));
    const auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

// LOOP SUMMARY

LoopSummary summarize(const std::vector<LoopCycle>& cycles, double window, int hand_over)
{
    if (cycles.empty())
        throw std::runtime_error("no reference cycle measured");
    if (hand_over < 0)
        throw std::runtime_error("the hand-over cannot be negative");

    LoopSummary summary;
    summary.cycles = int(cycles.size());
    summary.error_final = cycles.back().phase.error;

    for (const auto& cycle : cycles) {
        if (cycle.lock && !summary.lock_cycle)
            summary.lock_cycle = cycle.phase.k;
        if (cycle.gear && !summary.shift_cycle)
            summary.shift_cycle = cycle.phase.k;
    }

    for (auto cycle = cycles.rbegin(); cycle != cycles.rend(); ++cycle) {
        if (std::abs(cycle->phase.error) > window)
            break;
        ++summary.lock_cycles;
    }

    if (summary.shift_cycle) {
        std::vector<double> settling;
        std::vector<double> tracking;
        for (const auto& cycle : cycles) {
            if (cycle.phase.k < *summary.shift_cycle)
                continue;
            if (int(settling.size()) < hand_over)
                settling.push_back(cycle.phase.error);
            else
                tracking.push_back(cycle.phase.error);
        }
        summary.tracking_cycles = int(settling.size() + tracking.size());
        summary.dj_cycles = int(tracking.size());
        if (tracking.size() >= 2)
            summary.dj_pp = peak_to_peak(tracking);
        if (settling.size() >= 2)
            summary.hand_over_pp = peak_to_peak(settling);
    }
    return summary;
}

}
