#include "reference.hpp"

#include <cmath>

namespace nosgear {

Reference::Reference(const ReferenceSettings& settings, std::uint64_t seed)
    : settings_(settings), noise_(settings.jitter_ps, seed)
{
}

ReferenceEdge Reference::next()
{
    const double pi = 3.14159265358979323846;
    const double ideal = cycle_ * settings_.period_ps;

    double phase = settings_.delay_ps;
    if (settings_.step_ps != 0 && ideal >= settings_.step_at_ps)
        phase += settings_.step_ps;
    if (settings_.modulation_ps != 0)
        phase += settings_.modulation_ps * std::sin(2 * pi * settings_.modulation_hz * ideal * 1e-12);
    phase += noise_.draw();

    const double rise = ideal + phase;
    return {cycle_++, rise, rise + settings_.period_ps / 2};
}

}
