#include "fit.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

namespace nosgear {

namespace {

std::runtime_error error_at(const std::string& path, long line, const std::string& what)
{
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

double number(const std::string& text, const std::string& path, long line)
{
    char* stop = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw error_at(path, line, "'" + text + "' is not a number");
    return value;
}

int whole_number(const std::string& text, const std::string& path, long line)
{
    const double value = number(text, path, line);
    if (value != std::floor(value) || std::abs(value) > 1e6)
        throw error_at(path, line, "'" + text + "' is not a whole number");
    return int(value);
}

}

// READER

Fit read_fit(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open fit file");

    Fit fit;
    std::set<std::string> seen;
    std::set<std::pair<int, int>> codes;
    std::string text;
    long line = 0;

    while (std::getline(input, text)) {
        ++line;
        const auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);

        std::istringstream stream(text);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty())
            continue;

        const std::string& key = fields[0];
        const size_t values = fields.size() - 1;

        if (key == "point") {
            if (values != 3)
                throw error_at(path, line, "point needs band, fine code and frequency");
            FitPoint point{whole_number(fields[1], path, line), whole_number(fields[2], path, line),
                           number(fields[3], path, line)};
            if (point.band < 0 || point.band >= DcoTable::bands)
                throw error_at(path, line, "band " + fields[1] + " is outside 0 to 63");
            if (point.fine < 0 || point.fine > DcoTable::fine_top)
                throw error_at(path, line, "fine code " + fields[2] + " is outside 0 to 192");
            if (!(point.freq_hz > 0))
                throw error_at(path, line, "frequency must be positive");
            if (!codes.insert({point.band, point.fine}).second)
                throw error_at(path, line, "band " + fields[1] + " fine " + fields[2] + " is given twice");
            fit.points.push_back(point);
            continue;
        }

        if (key == "dco_start") {
            if (values != 2)
                throw error_at(path, line, "dco_start needs a frequency in Hz and a start delay in ps");
            const StartPoint point{number(fields[1], path, line), number(fields[2], path, line)};
            if (!(point.freq_hz > 0))
                throw error_at(path, line, "dco_start frequency must be positive");
            if (point.start_ps < 0)
                throw error_at(path, line, "dco_start delay must not be negative");
            for (const auto& other : fit.dco_start)
                if (other.freq_hz == point.freq_hz)
                    throw error_at(path, line, "dco_start at " + fields[1] + " Hz is given twice");
            fit.dco_start.push_back(point);
            continue;
        }

        if (key == "dco_noise") {
            if (values != 3)
                throw error_at(path, line, "dco_noise needs a group, a white rms in fs and a flicker level");
            NoiseGroup group{fields[1], number(fields[2], path, line), number(fields[3], path, line)};
            if (group.name.find_first_not_of("abcdefghijklmnopqrstuvwxyz_0123456789") != std::string::npos ||
                !std::islower(static_cast<unsigned char>(group.name[0])))
                throw error_at(path, line, "group '" + group.name + "' is not a lower-case word");
            if (group.name == "reference" || group.name == "detector")
                throw error_at(path, line, "group name '" + group.name + "' is kept for another source");
            if (group.white_fs < 0 || group.hm1 < 0)
                throw error_at(path, line, "dco_noise levels must not be negative");
            for (const auto& other : fit.dco_noise)
                if (other.name == group.name)
                    throw error_at(path, line, "group " + group.name + " is given twice");
            fit.dco_noise.push_back(group);
            continue;
        }

        if (values != 1)
            throw error_at(path, line, key + " needs exactly one value");
        if (!seen.insert(key).second)
            throw error_at(path, line, key + " is given twice");
        const std::string& value = fields[1];

        if (key == "corner")
            fit.corner = value;
        else if (key == "refrx_delay_ps")
            fit.refrx_delay_ps = number(value, path, line);
        else if (key == "bbpd_offset_ps")
            fit.bbpd_offset_ps = number(value, path, line);
        else if (key == "bbpd_window_ps")
            fit.bbpd_window_ps = number(value, path, line);
        else if (key == "divider_delay_ps")
            fit.divider_delay_ps = number(value, path, line);
        else if (key == "divider_restart_cycles")
            fit.divider_restart_cycles = whole_number(value, path, line);
        else if (key == "dco_noise_f0_hz")
            fit.dco_noise_f0_hz = number(value, path, line);
        else if (key == "bbpd_noise_fs")
            fit.bbpd_noise_fs = number(value, path, line);
        else
            throw error_at(path, line, "unknown key '" + key + "'");
    }

    // REQUIRED KEYS
    for (const char* key : {"corner", "refrx_delay_ps", "bbpd_offset_ps", "bbpd_window_ps", "divider_delay_ps"})
        if (!seen.count(key))
            throw std::runtime_error(path + ": missing " + key);
    if (fit.points.empty())
        throw std::runtime_error(path + ": no point lines");
    if (fit.bbpd_window_ps < 0)
        throw std::runtime_error(path + ": bbpd_window_ps must not be negative");
    if (fit.divider_restart_cycles && (*fit.divider_restart_cycles < 0 || *fit.divider_restart_cycles > 8))
        throw std::runtime_error(path + ": divider_restart_cycles must be 0 to 8");

    if (fit.dco_noise_f0_hz && !(*fit.dco_noise_f0_hz > 0))
        throw std::runtime_error(path + ": dco_noise_f0_hz must be positive");
    if (fit.dco_noise_f0_hz.has_value() != !fit.dco_noise.empty())
        throw std::runtime_error(path + ": dco_noise lines and dco_noise_f0_hz go together");
    if (fit.bbpd_noise_fs && *fit.bbpd_noise_fs < 0)
        throw std::runtime_error(path + ": bbpd_noise_fs must not be negative");

    std::map<int, int> per_band;
    for (const auto& point : fit.points)
        ++per_band[point.band];
    for (const auto& [band, count] : per_band)
        if (count < 2)
            throw std::runtime_error(path + ": band " + std::to_string(band) + " has " + std::to_string(count) +
                                     " point, at least two are needed");
    return fit;
}

// START DELAY

StartTable::StartTable(const std::vector<StartPoint>& points)
{
    std::map<double, double> sorted;
    for (const auto& point : points)
        if (!sorted.emplace(1e12 / point.freq_hz, point.start_ps).second)
            throw std::runtime_error("two ring start points share a period");
    for (const auto& [period, start] : sorted) {
        period_ps_.push_back(period);
        start_ps_.push_back(start);
    }
}

double StartTable::start_ps(double period_ps) const
{
    if (empty())
        throw std::runtime_error("the ring starts, but the fit has no dco_start lines");
    if (period_ps_.size() == 1)
        return start_ps_[0];

    size_t upper = 1;
    while (upper + 1 < period_ps_.size() && period_ps_[upper] < period_ps)
        ++upper;
    const size_t lower = upper - 1;
    const double share = (period_ps - period_ps_[lower]) / (period_ps_[upper] - period_ps_[lower]);
    return start_ps_[lower] + share * (start_ps_[upper] - start_ps_[lower]);
}

// TABLE

DcoTable::DcoTable(const std::vector<FitPoint>& points)
{
    std::map<int, std::map<int, double>> sorted;
    for (const auto& point : points)
        sorted[point.band][point.fine] = 1e12 / point.freq_hz;
    if (sorted.empty())
        throw std::runtime_error("DCO table has no points");

    for (const auto& [band, curve] : sorted) {
        if (curve.size() < 2)
            throw std::runtime_error("band " + std::to_string(band) + " has fewer than two points");
        Curve& entry = measured_[band];
        for (const auto& [fine, period] : curve) {
            entry.fine.push_back(fine);
            entry.period_ps.push_back(period);
        }
    }

    lowest_ = measured_.begin()->first;
    highest_ = measured_.rbegin()->first;
    interpolated_ = (highest_ - lowest_ + 1) - int(measured_.size());
}

bool DcoTable::has_band(int band) const
{
    return band >= lowest_ && band <= highest_;
}

void DcoTable::scale(double factor)
{
    if (!(factor > 0) || !std::isfinite(factor))
        throw std::runtime_error("DCO scale must be positive");
    factor_ *= factor;
}

// Among the bands whose fine range holds the period, the one that holds it nearest fine code
// 96 wins. Outside every band the nearest end is taken.
std::pair<int, int> DcoTable::codes_for(double target_ps) const
{
    const int top = fine_top * 16;
    std::pair<int, int> best{lowest_, 0};
    double best_error = std::numeric_limits<double>::infinity();
    bool inside = false;

    for (int band = lowest_; band <= highest_; ++band) {
        int level = 0;
        for (int trial = 1; trial <= top; ++trial)
            if (std::abs(period_ps(band, trial / 16.0) - target_ps) < std::abs(period_ps(band, level / 16.0) - target_ps))
                level = trial;
        const double error = std::abs(period_ps(band, level / 16.0) - target_ps);
        const bool holds = target_ps >= period_ps(band, 0) && target_ps <= period_ps(band, fine_top);

        if (holds && (!inside || std::abs(level - top / 2) < std::abs(best.second - top / 2))) {
            best = {band, level};
            inside = true;
        } else if (!inside && error < best_error) {
            best = {band, level};
            best_error = error;
        }
    }
    return best;
}

// Linear in the fine code between measured points, and along the end segments beyond them.
double DcoTable::curve_period(const Curve& curve, double fine) const
{
    size_t upper = 1;
    while (upper + 1 < curve.fine.size() && curve.fine[upper] < fine)
        ++upper;
    const size_t lower = upper - 1;
    const double span = curve.fine[upper] - curve.fine[lower];
    const double share = (fine - curve.fine[lower]) / span;
    return curve.period_ps[lower] + share * (curve.period_ps[upper] - curve.period_ps[lower]);
}

double DcoTable::period_ps(int band, double fine) const
{
    if (!has_band(band))
        throw std::runtime_error("band " + std::to_string(band) + " is outside the fitted bands " +
                                 std::to_string(lowest_) + " to " + std::to_string(highest_));

    const auto exact = measured_.find(band);
    if (exact != measured_.end())
        return curve_period(exact->second, fine) / factor_;

    // A band with no points lies between measured bands on both sides.
    const auto above = measured_.upper_bound(band);
    const auto below = std::prev(above);
    const double share = double(band - below->first) / double(above->first - below->first);
    const double low = curve_period(below->second, fine);
    const double high = curve_period(above->second, fine);
    return (low + share * (high - low)) / factor_;
}

}
