#pragma once

#include "fit.hpp"
#include "keys.hpp"

#include <string>

namespace nosgear {

// Each returns the exit status and leaves its figures, name = value lines, for take_figures().
int run_relock(const Fit& fit, const Keys& keys);
int run_cold(const Fit& fit, const Keys& keys);
int run_step(const Fit& fit, const Keys& keys);
int run_jitter(const Fit& fit, const Keys& keys);
int run_transfer(const Fit& fit, const Keys& keys);
int run_lock_noise(const Fit& fit, const Keys& keys);

std::string take_figures();

}
