#include "spectrum.hpp"

#include <cmath>
#include <stdexcept>

namespace nosgear {

namespace {

constexpr double pi = 3.14159265358979323846;

}

void fft(std::vector<std::complex<double>>& data)
{
    const size_t size = data.size();
    if (size == 0 || (size & (size - 1)) != 0)
        throw std::runtime_error("FFT size must be a power of two");

    // BIT REVERSAL
    for (size_t i = 1, j = 0; i < size; ++i) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }

    // BUTTERFLIES
    for (size_t length = 2; length <= size; length <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2 * pi / double(length));
        for (size_t start = 0; start < size; start += length) {
            std::complex<double> twiddle = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> odd = twiddle * data[start + k + length / 2];
                data[start + k + length / 2] = data[start + k] - odd;
                data[start + k] += odd;
                twiddle *= turn;
            }
        }
    }
}

std::vector<double> welch(const std::vector<double>& x, double rate_hz, size_t segment)
{
    if (segment < 4 || (segment & (segment - 1)) != 0)
        throw std::runtime_error("Welch segment must be a power of two, 4 or more");
    if (x.size() < segment)
        throw std::runtime_error("too few samples for one Welch segment");

    std::vector<double> window(segment);
    double window_power = 0;
    for (size_t k = 0; k < segment; ++k) {
        window[k] = 0.5 - 0.5 * std::cos(2 * pi * double(k) / double(segment));
        window_power += window[k] * window[k];
    }

    std::vector<double> density(segment / 2 + 1, 0.0);
    std::vector<std::complex<double>> data(segment);
    size_t segments = 0;
    for (size_t start = 0; start + segment <= x.size(); start += segment / 2) {
        double mean = 0;
        for (size_t k = 0; k < segment; ++k)
            mean += x[start + k];
        mean /= double(segment);
        for (size_t k = 0; k < segment; ++k)
            data[k] = (x[start + k] - mean) * window[k];
        fft(data);
        for (size_t k = 0; k <= segment / 2; ++k)
            density[k] += std::norm(data[k]);
        ++segments;
    }

    // One-sided: every bin but DC and Nyquist takes its negative-frequency twin.
    for (size_t k = 0; k <= segment / 2; ++k) {
        const double sides = (k == 0 || k == segment / 2) ? 1 : 2;
        density[k] *= sides / (rate_hz * window_power * double(segments));
    }
    return density;
}

double band_power(const std::vector<double>& density, double bin_hz, double low_hz, double high_hz)
{
    double power = 0;
    for (size_t k = 0; k < density.size(); ++k) {
        const double f_hz = double(k) * bin_hz;
        if (f_hz >= low_hz && f_hz <= high_hz)
            power += density[k] * bin_hz;
    }
    return power;
}

std::complex<double> lock_in(const std::vector<double>& x, double f_hz, double rate_hz)
{
    std::complex<double> sum = 0;
    const double step = 2 * pi * f_hz / rate_hz;
    for (size_t k = 0; k < x.size(); ++k)
        sum += x[k] * std::polar(1.0, -step * double(k));
    return sum * (2.0 / double(x.size()));
}

}
