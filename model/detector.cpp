#include "detector.hpp"

namespace nosgear {

Detector::Detector(double offset_ps, double window_ps, double noise_ps, std::uint64_t seed)
    : offset_ps_(offset_ps), window_ps_(window_ps), noise_(noise_ps, seed)
{
}

// A divided transition inside the window leaves the sense amplifier undecided. It then keeps
// its previous decision and no noise is drawn.
bool Detector::decide(double t_reference_ps, const DividedClock& divided)
{
    const double sample_ps = t_reference_ps + offset_ps_;
    if (window_ps_ > 0 && divided.nearest_transition_ps(sample_ps) < window_ps_ / 2) {
        ++metastable_cycles_;
        return last_;
    }

    // Input noise moves the divided edge, so it moves the sample the other way.
    last_ = divided.level_at(sample_ps - noise_.draw());
    return last_;
}

}
