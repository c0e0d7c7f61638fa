#pragma once

#include <complex>
#include <vector>

namespace nosgear {

// In-place radix-2 FFT, size a power of two
void fft(std::vector<std::complex<double>>& data);

// One-sided power spectral density by Welch's method: Hann window, half overlap, the mean of
// each segment removed. Bin k is at k rate_hz / segment, in units of x squared per hertz.
std::vector<double> welch(const std::vector<double>& x, double rate_hz, size_t segment);

// Power of a density from welch() between two frequencies, bins included by their centre.
double band_power(const std::vector<double>& density, double bin_hz, double low_hz, double high_hz);

// Complex amplitude of x at frequency f, sampled at rate_hz: (2 / count) sum x_k exp(-j 2 pi f k / rate).
std::complex<double> lock_in(const std::vector<double>& x, double f_hz, double rate_hz);

}
