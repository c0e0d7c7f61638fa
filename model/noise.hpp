#pragma once

#include <cmath>
#include <cstdint>
#include <random>
#include <vector>

namespace nosgear {

// Seeded white Gaussian source. A zero rms draws nothing, so a noiseless run uses no random numbers.
class WhiteNoise {
public:
    WhiteNoise(double rms, std::uint64_t seed) : rms_(rms), generator_(seed) {}

    double draw()
    {
        if (rms_ == 0)
            return 0;
        return rms_ * normal_(generator_);
    }

    // A draw at another rms, from the same stream
    double draw(double rms)
    {
        if (rms == 0)
            return 0;
        return rms * normal_(generator_);
    }

    double rms() const { return rms_; }

private:
    double rms_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_;
};

// Fractional frequency y with a one-sided S_y(f) = hm1 / f between the lowest and highest
// corner, as a sum of first-order Gauss-Markov processes with corners spaced evenly in log f.
// Each process holds hm1 ln(r) of variance, r being the ratio of neighbouring corners, so that
// their sum is hm1 / f to within a small ripple. Every process starts from its stationary
// distribution.
class FlickerNoise {
public:
    FlickerNoise(double hm1, double lowest_hz, double highest_hz, int per_decade, std::uint64_t seed)
        : generator_(seed)
    {
        if (hm1 <= 0)
            return;
        const int count = int(std::ceil(std::log10(highest_hz / lowest_hz) * per_decade)) + 1;
        const double ratio = std::pow(highest_hz / lowest_hz, 1.0 / (count - 1));
        const double variance = hm1 * std::log(ratio);
        for (int k = 0; k < count; ++k) {
            const double rate = 2 * pi * lowest_hz * std::pow(ratio, k);
            processes_.push_back({rate, variance, std::sqrt(variance) * normal_(generator_), 0, 0, 0});
        }
    }

    bool on() const { return !processes_.empty(); }

    // Advances every process by dt_s and returns y.
    double step(double dt_s)
    {
        double y = 0;
        for (auto& process : processes_) {
            if (dt_s != process.dt_s) {
                process.dt_s = dt_s;
                process.decay = std::exp(-process.rate * dt_s);
                process.drive = std::sqrt(process.variance * (1 - process.decay * process.decay));
            }
            process.value = process.decay * process.value + process.drive * normal_(generator_);
            y += process.value;
        }
        return y;
    }

private:
    static constexpr double pi = 3.14159265358979323846;

    struct Process {
        double rate;               // corner, rad/s
        double variance;
        double value;
        double dt_s;
        double decay;
        double drive;
    };

    std::vector<Process> processes_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_;
};

}
