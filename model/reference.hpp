#pragma once

#include "noise.hpp"

namespace nosgear {

struct ReferenceSettings {
    double period_ps = 4000;
    double delay_ps = 0;           // receiver, ref_in to the logic clock
    double step_ps = 0;            // phase step, positive delays the reference
    double step_at_ps = 0;
    double modulation_ps = 0;      // sinusoidal phase modulation, amplitude
    double modulation_hz = 0;
    double jitter_ps = 0;          // white phase noise, rms
};

struct ReferenceEdge {
    long cycle;
    double rise_ps;
    double fall_ps;
};

// Reference clock edges at the logic and the detector, after the receiver.
class Reference {
public:
    Reference(const ReferenceSettings& settings, std::uint64_t seed);

    ReferenceEdge next();
    double period_ps() const { return settings_.period_ps; }

private:
    ReferenceSettings settings_;
    WhiteNoise noise_;
    long cycle_ = 0;
};

}
