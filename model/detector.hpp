#pragma once

#include "divider.hpp"
#include "noise.hpp"

namespace nosgear {

// Bang-bang detector. It samples the divided clock at the reference edge plus its offset,
// so a divided edge earlier than that reads early (1).
class Detector {
public:
    Detector(double offset_ps, double window_ps, double noise_ps, std::uint64_t seed);

    bool decide(double t_reference_ps, const DividedClock& divided);

    double offset_ps() const { return offset_ps_; }
    long metastable_cycles() const { return metastable_cycles_; }

private:
    double offset_ps_;
    double window_ps_;             // full width, centred on the offset
    WhiteNoise noise_;
    bool last_ = false;
    long metastable_cycles_ = 0;
};

}
