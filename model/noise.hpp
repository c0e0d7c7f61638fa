#pragma once

#include <cstdint>
#include <random>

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

    double rms() const { return rms_; }

private:
    double rms_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_;
};

}
