#include "dco.hpp"
#include "detector.hpp"
#include "divider.hpp"
#include "fit.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "noise.hpp"
#include "reference.hpp"
#include "registers.hpp"
#include "spectrum.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace nosgear;

namespace {

std::string tool;
std::string cases;
std::string scratch;
int passed = 0;
int failed = 0;

struct Failure {
    std::string what;
};

void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure{what};
}

void expect_near(double value, double wanted, double tolerance, const std::string& what)
{
    if (!(std::abs(value - wanted) <= tolerance)) {
        std::ostringstream text;
        text.precision(12);
        text << what << ": got " << value << ", wanted " << wanted << " +- " << tolerance;
        throw Failure{text.str()};
    }
}

void expect_error(const std::function<void()>& body, const std::string& fragment, const std::string& what)
{
    try {
        body();
    } catch (const std::exception& error) {
        expect(std::string(error.what()).find(fragment) != std::string::npos,
               what + ": message '" + error.what() + "' lacks '" + fragment + "'");
        return;
    }
    throw Failure{what + ": no error"};
}

void run(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
        ++passed;
        std::printf("ok   %s\n", name.c_str());
    } catch (const Failure& failure) {
        ++failed;
        std::printf("FAIL %s: %s\n", name.c_str(), failure.what.c_str());
    } catch (const std::exception& error) {
        ++failed;
        std::printf("FAIL %s: unexpected exception: %s\n", name.c_str(), error.what());
    }
}

std::string input(const std::string& name)
{
    return cases + "/" + name;
}

// COMMAND LINE

struct Result {
    int status;
    std::map<std::string, double> figures;
    std::string text;
};

Result model(const std::string& arguments)
{
    const std::string command = tool + " " + arguments + " 2>&1";
    std::FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Failure{"cannot run " + command};
    Result result{0, {}, ""};
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        result.text += line;
        std::istringstream stream(line);
        std::string name, equals;
        double value = 0;
        if (stream >> name >> equals >> value && equals == "=")
            result.figures[name] = value;
    }
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

double figure(const Result& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    if (found == result.figures.end())
        throw Failure{"no figure " + name + " in:\n" + result.text};
    return found->second;
}

struct Row {
    long cycle;
    double error_ps;
    int early;
    int fine;
};

std::vector<Row> read_record(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Failure{"no record " + path};
    std::vector<Row> rows;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream stream(line);
        Row row{};
        double t_ns = 0;
        int band = 0;
        if (!(stream >> row.cycle >> t_ns >> row.error_ps >> row.early >> band >> row.fine))
            throw Failure{"garbled record line: " + line};
        rows.push_back(row);
    }
    return rows;
}

// Proportional-only loop on the one-band fit: one fine LSB is 1 ps a cycle.
std::vector<Row> proportional_run(int kp, double start_error_ps, long cycles, const std::string& name)
{
    const std::string record = scratch + "/" + name;
    const auto result = model(input("fit_linear.txt") + " step band=8 preset_fine=1536 n=16 band_scale=16" +
                              " ki_wide=0 ki_track=0" +
                              " kp_wide=" + std::to_string(kp) + " kp_track=" + std::to_string(kp) +
                              " start_error_ps=" + std::to_string(start_error_ps) +
                              " cycles=" + std::to_string(cycles) + " record=" + record);
    expect(result.status == 0, "step run failed:\n" + result.text);
    return read_record(record);
}

Fit check_fit()
{
    return read_fit(input("fit_check.txt"));
}

double check_period(int band, double fine)
{
    return 200 + 0.04 * (140 * band + fine);
}

// First cycle after the reset release whose divided edge lies within a reference period
Cycle first_divided_cycle(double offset_ps, double logic_delay_ps)
{
    const Fit fit = check_fit();
    const DcoTable table(fit.points);
    LoopSettings settings;
    settings.reference.delay_ps = fit.refrx_delay_ps;
    settings.restart_offset_ps = offset_ps;
    settings.logic_delay_ps = logic_delay_ps;
    Loop loop(fit, table, settings);
    loop.step();
    loop.set_reset(false);
    for (int k = 1; k <= 10; ++k)
        if (std::isfinite(loop.step().error_ps))
            return loop.history()[k];
    throw Failure{"no divided edge within ten cycles of the release"};
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_nosgear_model TOOL CASES SCRATCH\n");
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    scratch = argv[3];
    if (std::system(("mkdir -p " + scratch).c_str()) != 0) {
        std::fprintf(stderr, "cannot make %s\n", scratch.c_str());
        return 2;
    }

    // FIT READER

    run("fit file read", [] {
        const Fit fit = check_fit();
        expect(fit.corner == "test", "corner");
        expect_near(fit.refrx_delay_ps, 28, 0, "refrx_delay_ps");
        expect_near(fit.bbpd_offset_ps, -0.5, 0, "bbpd_offset_ps");
        expect_near(fit.divider_delay_ps, 87, 0, "divider_delay_ps");
        expect(fit.divider_restart_cycles == 0, "divider_restart_cycles");
        expect(fit.dco_start.size() == 2 && fit.dco_start[0].freq_hz == 5e9 && fit.dco_start[0].start_ps == 166 &&
                   fit.dco_start[1].freq_hz == 2.5e9 && fit.dco_start[1].start_ps == 320,
               "dco_start lines");
        expect(fit.points.size() == 6, "six points");
    });

    run("fit without restart keys is read", [] {
        const Fit fit = read_fit(input("fit_linear.txt"));
        expect(fit.dco_start.empty() && !fit.divider_restart_cycles, "optional keys absent");
    });

    run("missing fit file fails", [] {
        expect_error([] { read_fit(input("no_such_fit.txt")); }, "cannot open", "missing file");
    });

    run("garbled number fails with its line", [] {
        expect_error([] { read_fit(input("fit_garbled.txt")); }, ":5: '8x7' is not a number", "garbled");
    });

    run("unknown key fails", [] {
        expect_error([] { read_fit(input("fit_unknown_key.txt")); }, "unknown key 'dco_gain_hz'", "unknown key");
    });

    run("band with one point fails", [] {
        expect_error([] { read_fit(input("fit_one_point.txt")); }, "band 5 has 1 point", "one point");
    });

    run("missing required key fails", [] {
        expect_error([] { read_fit(input("fit_missing_key.txt")); }, "missing bbpd_offset_ps", "missing key");
    });

    run("short point line fails", [] {
        expect_error([] { read_fit(input("fit_short_point.txt")); }, ":7: point needs", "short point");
    });

    run("dco_start lines with a fault fail", [] {
        expect_error([] { read_fit(input("fit_start_short.txt")); }, ":7: dco_start needs", "one value");
        expect_error([] { read_fit(input("fit_start_long.txt")); }, ":7: dco_start needs", "three values");
        expect_error([] { read_fit(input("fit_start_garbled.txt")); }, ":7: '2o5' is not a number", "garbled");
        expect_error([] { read_fit(input("fit_start_zero.txt")); }, ":7: dco_start frequency must be positive",
                     "zero frequency");
        expect_error([] { read_fit(input("fit_start_negative.txt")); }, ":7: dco_start delay must not be negative",
                     "negative start");
        expect_error([] { read_fit(input("fit_start_twice.txt")); }, ":8: dco_start at 4e9 Hz is given twice",
                     "frequency twice");
        expect_error([] { read_fit(input("fit_start_old_key.txt")); }, ":7: unknown key 'dco_start_ps'", "old key");
    });

    run("fit with noise lines read", [] {
        const Fit fit = read_fit(input("fit_noise.txt"));
        expect(fit.dco_noise_f0_hz == 4e9, "dco_noise_f0_hz");
        expect(fit.dco_noise.size() == 2, "two groups");
        expect(fit.dco_noise[1].name == "ring_b" && fit.dco_noise[1].white_fs == 60 && fit.dco_noise[1].hm1 == 3e-13,
               "second group");
        expect(fit.bbpd_noise_fs == 200.0, "bbpd_noise_fs");
        const Fit plain = check_fit();
        expect(!plain.dco_noise_f0_hz && plain.dco_noise.empty() && !plain.bbpd_noise_fs, "noise lines optional");
    });

    run("noise lines with a fault fail", [] {
        expect_error([] { read_fit(input("fit_noise_twice.txt")); }, ":18: group ring_a is given twice", "twice");
        expect_error([] { read_fit(input("fit_noise_no_f0.txt")); }, "dco_noise lines and dco_noise_f0_hz go together",
                     "no f0");
        expect_error([] { read_fit(input("fit_noise_short.txt")); }, ":17: dco_noise needs", "short line");
    });

    // DCO TABLE

    run("period at measured codes and within a band", [] {
        const DcoTable table(check_fit().points);
        expect_near(table.period_ps(0, 0), 200, 1e-6, "band 0 fine 0");
        expect_near(table.period_ps(0, 192), check_period(0, 192), 1e-6, "band 0 fine 192");
        expect_near(table.period_ps(32, 96), check_period(32, 96), 1e-6, "band 32 fine 96");
        expect_near(table.period_ps(63, 50), check_period(63, 50), 1e-6, "band 63 fine 50");
    });

    run("period between bands", [] {
        const DcoTable table(check_fit().points);
        expect(table.interpolated_bands() == 61, "61 bands interpolated");
        expect_near(table.period_ps(16, 96), check_period(16, 96), 1e-6, "band 16");
        expect_near(table.period_ps(1, 0), check_period(1, 0), 1e-6, "band 1");
        expect_near(table.period_ps(62, 192), check_period(62, 192), 1e-6, "band 62");
    });

    run("period piecewise through a middle point, points in either order", [] {
        const std::vector<FitPoint> forward = {{4, 0, 1e12 / 200}, {4, 96, 1e12 / 210}, {4, 192, 1e12 / 212}};
        const std::vector<FitPoint> backward(forward.rbegin(), forward.rend());
        for (const auto& points : {forward, backward}) {
            const DcoTable table(points);
            expect_near(table.period_ps(4, 48), 205, 1e-9, "first segment");
            expect_near(table.period_ps(4, 144), 211, 1e-9, "second segment");
        }
    });

    run("band outside the fit fails", [] {
        const DcoTable table(read_fit(input("fit_linear.txt")).points);
        expect_error([&] { table.period_ps(9, 0); }, "outside the fitted bands 8 to 8", "band 9");
        expect_error([&] { table.period_ps(7, 0); }, "outside the fitted bands", "band 7");
    });

    // Neighbouring bands of the check fit overlap by 52 LSB, so these targets lie in two bands.
    run("codes for a period, the band nearer mid-range either way", [] {
        const DcoTable table(check_fit().points);
        expect(table.codes_for(check_period(8, 130)) == std::make_pair(8, 130 * 16), "one band");
        expect(table.codes_for(check_period(7, 150)) == std::make_pair(7, 150 * 16), "lower band nearer");
        expect(table.codes_for(check_period(8, 30)) == std::make_pair(8, 30 * 16), "upper band nearer");
        expect(table.codes_for(check_period(8, 30) + 0.01) == std::make_pair(8, 30 * 16 + 4), "between levels");
        expect(table.codes_for(100) == std::make_pair(0, 0), "beyond the fast end");
    });

    run("scale multiplies the frequency", [] {
        DcoTable table(check_fit().points);
        table.scale(2);
        expect_near(table.period_ps(0, 0), 100, 1e-9, "half the period");
    });

    // RING START DELAY
    // At 4.0 GHz (250 ps) 205 ps and at 2.0 GHz (500 ps) 398 ps, 0.772 ps a ps of period.

    run("start delay linear in period between two points and beyond them", [] {
        const std::vector<StartPoint> forward = {{4e9, 205}, {2e9, 398}};
        const std::vector<StartPoint> backward(forward.rbegin(), forward.rend());
        for (const auto& points : {forward, backward}) {
            const StartTable start(points);
            expect_near(start.start_ps(250), 205, 1e-9, "at 4.0 GHz");
            expect_near(start.start_ps(500), 398, 1e-9, "at 2.0 GHz");
            expect_near(start.start_ps(375), 301.5, 1e-9, "between, linear in period");
            expect_near(start.start_ps(200), 166.4, 1e-9, "shorter period than both");
            expect_near(start.start_ps(600), 475.2, 1e-9, "longer period than both");
        }
    });

    run("start delay through a middle point, and from one point", [] {
        const StartTable three({{2e9, 398}, {4e9, 205}, {3e9, 280}});
        expect_near(three.start_ps(300), 250, 1e-9, "first segment");
        expect_near(three.start_ps(400), 327.2, 1e-9, "second segment");
        const StartTable one({{3e9, 300}});
        for (double period : {100.0, 333.0, 1000.0})
            expect_near(one.start_ps(period), 300, 0, "one point at " + std::to_string(period) + " ps");
        const StartTable none({});
        expect_error([&] { none.start_ps(250); }, "no dco_start lines", "no points");
    });

    // DCO

    run("ring start and steady edges", [] {
        const DcoTable table(read_fit(input("fit_linear.txt")).points);
        Dco dco(table, 0, 1);
        dco.set_codes(0, 8, 96);
        expect(!dco.running() && std::isinf(dco.next_edge_ps()), "held ring has no edge");
        dco.start(1000, 35);
        expect_near(dco.take_edge(), 1035, 1e-9, "first edge after the start delay");
        expect_near(dco.take_edge(), 1285, 1e-9, "second edge one period later");
        dco.set_scale(1285, 2);
        expect_near(dco.take_edge(), 1410, 1e-9, "twice the frequency");
        dco.stop(1500);
        expect(std::isinf(dco.next_edge_ps()), "stopped ring");
    });

    run("period change integrates phase", [] {
        const DcoTable table(read_fit(input("fit_linear.txt")).points);
        Dco dco(table, 0, 1);
        dco.set_codes(0, 8, 0);                    // 244 ps
        dco.place_edge(0);
        expect_near(dco.take_edge(), 0, 1e-9, "edge 0");
        expect_near(dco.take_edge(), 244, 1e-9, "edge 1");
        dco.set_codes(366, 8, 192);                // 256 ps from half a cycle on
        expect_near(dco.take_edge(), 366 + 128, 1e-9, "edge 2, half a cycle at each period");
        expect_near(dco.take_edge(), 366 + 128 + 256, 1e-9, "edge 3");
    });

    run("ring jitter is off by default and seeded when on", [] {
        const DcoTable table(read_fit(input("fit_linear.txt")).points);
        auto edges = [&](double jitter, std::uint64_t seed) {
            Dco dco(table, jitter, seed);
            dco.set_codes(0, 8, 96);
            dco.place_edge(0);
            std::vector<double> times;
            for (int i = 0; i < 100; ++i)
                times.push_back(dco.take_edge());
            return times;
        };
        const auto clean = edges(0, 1);
        for (int i = 0; i < 100; ++i)
            expect_near(clean[i], 250.0 * i, 1e-9, "noiseless edge");
        const auto noisy = edges(0.1, 7);
        double sum = 0;
        double squares = 0;
        for (int i = 1; i < 100; ++i) {
            const double deviation = noisy[i] - noisy[i - 1] - 250;
            sum += deviation;
            squares += deviation * deviation;
        }
        expect_near(std::sqrt(squares / 99 - (sum / 99) * (sum / 99)), 0.1, 0.02, "period jitter rms");
        expect(edges(0.1, 7) == edges(0.1, 7), "same seed, same edges");
        expect(edges(0.1, 7) != edges(0.1, 8), "another seed, other edges");
    });

    // White FM: the variance of a period goes with the period, 0.1 ps at 250 ps.
    run("ring white FM scales with the period", [] {
        const DcoTable table(check_fit().points);
        for (const auto& [band, fine] : {std::make_pair(0, 0), std::make_pair(63, 192)}) {
            Dco dco(table, DcoNoise{0, 0.1, 250, 0}, 7, 8);
            dco.set_codes(0, band, fine);
            dco.place_edge(0);
            const double period = check_period(band, fine);
            double last = dco.take_edge();
            double squares = 0;
            for (int i = 0; i < 20000; ++i) {
                const double edge = dco.take_edge();
                squares += (edge - last - period) * (edge - last - period);
                last = edge;
            }
            expect_near(std::sqrt(squares / 20000), 0.1 * std::sqrt(period / 250), 0.004 * std::sqrt(period / 250),
                        "period jitter rms at " + std::to_string(period) + " ps");
        }
    });

    // S_y = 1e-12 / f, sampled every 4 ns. Between 100 kHz and 10 MHz the level must lie
    // within 1 dB, and the slope within 1 dB a decade of -10 dB a decade.
    run("flicker FM has S_y = hm1 / f", [] {
        FlickerNoise flicker(1e-12, 1e3, 1e8, 2, 11);
        std::vector<double> y(1 << 19);
        for (auto& value : y)
            value = flicker.step(4e-9);
        const double rate = 250e6;
        const auto density = welch(y, rate, 8192);
        const double bin = rate / 8192;
        auto level_db = [&](double f) {
            double sum = 0;
            int bins = 0;
            for (size_t k = 1; k < density.size(); ++k)
                if (k * bin >= f / 1.2 && k * bin <= f * 1.2) {
                    sum += density[k] * k * bin / 1e-12;
                    ++bins;
                }
            return 10 * std::log10(sum / bins);
        };
        for (double f : {1e5, 3e5, 1e6, 3e6, 1e7})
            expect_near(level_db(f), 0, 1, "level at " + std::to_string(f) + " Hz, dB from hm1 / f");
        expect_near(level_db(1e7) - level_db(1e5), 0, 1, "slope from 100 kHz to 10 MHz");
        FlickerNoise silent(0, 1e3, 1e8, 2, 11);
        expect(!silent.on() && silent.step(4e-9) == 0, "no flicker at hm1 = 0");
    });

    // SPECTRUM

    run("Welch density of white noise integrates to its variance", [] {
        WhiteNoise noise(2, 5);
        std::vector<double> x(1 << 16);
        for (auto& value : x)
            value = noise.draw();
        const auto density = welch(x, 1e6, 1024);
        expect_near(band_power(density, 1e6 / 1024, 0, 5e5), 4, 0.12, "variance");
        expect_near(density[100], 2 * 4 / 1e6, 2 * 4 / 1e6 * 0.25, "one-sided level 2 sigma^2 / rate");
    });

    run("FFT and lock-in of a tone", [] {
        std::vector<std::complex<double>> data(64);
        for (size_t k = 0; k < data.size(); ++k)
            data[k] = std::cos(2 * 3.14159265358979323846 * 5 * double(k) / 64);
        fft(data);
        expect_near(std::abs(data[5]), 32, 1e-9, "bin 5");
        expect_near(std::abs(data[59]), 32, 1e-9, "bin 59");
        expect_near(std::abs(data[6]), 0, 1e-9, "bin 6");

        std::vector<double> tone;
        for (int k = 0; k < 4000; ++k)
            tone.push_back(0.5 * std::sin(2 * 3.14159265358979323846 * 3e6 * k / 250e6 + 0.3) + 7);
        const auto amplitude = lock_in(tone, 3e6, 250e6);
        expect_near(std::abs(amplitude), 0.5, 1e-9, "amplitude over whole periods, offset rejected");
        expect_near(std::arg(amplitude), 0.3 - 3.14159265358979323846 / 2, 1e-9, "phase of a sine");
    });

    // DIVIDER

    run("divider restart, count and delay", [] {
        Divider divider(87, 1);
        divider.set_modulus(8);
        divider.release();
        std::vector<Transition> out;
        for (int edge = 1; edge <= 30; ++edge)
            if (const auto transition = divider.take_ck_edge(100.0 * edge))
                out.push_back(*transition);
        expect(out.size() == 6, "six transitions in 30 ck edges");
        if (out.size() != 6)
            return;
        expect(out[0].level && std::abs(out[0].t_ps - 987) < 1e-9, "first rise on ck edge N + 1 plus the delay");
        expect(!out[1].level && std::abs(out[1].t_ps - 1387) < 1e-9, "fall after N/2");
        expect(out[2].level && std::abs(out[2].t_ps - 1787) < 1e-9, "second rise N ck edges later");
        expect(out[4].level && std::abs(out[4].t_ps - 2587) < 1e-9, "third rise");
    });

    run("divider takes a new modulus in the count in progress", [] {
        Divider divider(0, 1);
        divider.set_modulus(12);
        divider.release();
        std::vector<double> rises;
        for (int edge = 1; edge <= 40; ++edge) {
            if (edge == 3)
                divider.set_modulus(16);
            if (const auto transition = divider.take_ck_edge(edge); transition && transition->level)
                rises.push_back(transition->t_ps);
        }
        expect(rises.size() == 2 && rises[0] == 17 && rises[1] == 33, "first count takes the new modulus: rises at 17 and 33");
    });

    run("divider hold pulls div low", [] {
        Divider divider(0, 1);
        divider.set_modulus(8);
        divider.release();
        for (int edge = 1; edge <= 9; ++edge)
            divider.take_ck_edge(edge);
        divider.hold(10);
        const auto transition = divider.take_hold_transition();
        expect(transition && !transition->level && transition->t_ps == 10, "fall at the hold");
        expect(!divider.take_ck_edge(11), "no edge while held");
    });

    run("nearest divided rise, either side nearer", [] {
        DividedClock early_near;
        early_near.add({90, true});
        early_near.add({150, false});
        early_near.add({210, true});
        expect(early_near.nearest_rise_ps(100) == 90.0, "earlier rise nearer");
        DividedClock late_near;
        late_near.add({-20, true});
        late_near.add({50, false});
        late_near.add({105, true});
        expect(late_near.nearest_rise_ps(100) == 105.0, "later rise nearer");
    });

    // DETECTOR

    run("detector sign", [] {
        Detector detector(0, 0, 0, 1);
        DividedClock ahead;
        ahead.add({999, true});
        expect(detector.decide(1000, ahead), "divided edge 1 ps ahead reads early");
        DividedClock behind;
        behind.add({1001, true});
        expect(!detector.decide(1000, behind), "divided edge 1 ps behind reads late");
    });

    run("detector offset", [] {
        Detector detector(-0.5, 0, 0, 1);
        DividedClock inside;
        inside.add({999.6, true});
        expect(!detector.decide(1000, inside), "0.4 ps ahead reads late with an offset of -0.5 ps");
        DividedClock outside;
        outside.add({999.4, true});
        expect(detector.decide(1000, outside), "0.6 ps ahead reads early");
        Detector positive(2, 0, 0, 1);
        DividedClock after;
        after.add({1001, true});
        expect(positive.decide(1000, after), "1 ps behind reads early with an offset of +2 ps");
    });

    run("detector window holds the last decision", [] {
        Detector detector(0, 0.2, 0, 1);
        DividedClock ahead;
        ahead.add({990, true});
        DividedClock behind;
        behind.add({1010, true});
        DividedClock edge_on;
        edge_on.add({1000.05, true});
        expect(detector.decide(1000, ahead), "early first");
        expect(detector.decide(1000, edge_on), "held early inside the window");
        expect(!detector.decide(1000, behind), "then late");
        expect(!detector.decide(1000, edge_on), "held late inside the window");
        expect(detector.metastable_cycles() == 2, "two cycles counted");
    });

    // An edge 0.5 ps ahead under 1 ps rms of noise reads early with probability 0.691.
    run("detector input noise", [] {
        Detector detector(0, 0, 1, 3);
        DividedClock ahead;
        ahead.add({999.5, true});
        int early = 0;
        for (int i = 0; i < 20000; ++i)
            early += detector.decide(1000, ahead);
        expect_near(early / 20000.0, 0.691, 0.01, "share of early decisions");
    });

    // REFERENCE

    run("reference step and modulation", [] {
        ReferenceSettings settings;
        settings.delay_ps = 28;
        settings.step_ps = 10;
        settings.step_at_ps = 8000;
        Reference stepped(settings, 1);
        expect_near(stepped.next().rise_ps, 28, 1e-9, "edge 0");
        expect_near(stepped.next().rise_ps, 4028, 1e-9, "edge 1");
        const auto edge = stepped.next();
        expect_near(edge.rise_ps, 8038, 1e-9, "edge 2 stepped");
        expect_near(edge.fall_ps, 10038, 1e-9, "falling edge half a period on");

        ReferenceSettings jittered;
        jittered.jitter_ps = 1;
        Reference noisy(jittered, 5);
        double squares = 0;
        for (int k = 0; k < 20000; ++k) {
            const double deviation = noisy.next().rise_ps - 4000.0 * k;
            squares += deviation * deviation;
        }
        expect_near(std::sqrt(squares / 20000), 1, 0.02, "white phase noise rms");

        ReferenceSettings modulated;
        modulated.modulation_ps = 0.5;
        modulated.modulation_hz = 62.5e6;         // four reference cycles a period
        Reference reference(modulated, 1);
        const double expected[] = {0, 4000.5, 8000, 11999.5};
        for (double wanted : expected)
            expect_near(reference.next().rise_ps, wanted, 1e-9, "modulated edge");
    });

    // LOGIC

    run("logic modulus after reset and writes", [] {
        Logic logic;
        auto cycles = [&](int count) {
            for (int i = 0; i < count; ++i) {
                logic.rise();
                logic.set_reset(false);
                logic.fall(false);
            }
        };
        cycles(6);
        expect(logic.modulus() == 16, "N = 16 after reset");
        logic.write(0, 12);
        cycles(4);
        expect(logic.modulus() == 12, "N = 12 written");
        logic.write(0, 17);
        cycles(4);
        expect(logic.modulus() == 12 && logic.reg_error(), "N = 17 refused");
        expect(logic.fine_ones() == logic.fine_code(), "thermometer matches the code");
    });

    // SETTLING

    run("settling finds the first held run", [] {
        auto history_of = [](const std::vector<double>& errors) {
            std::vector<Cycle> history;
            for (size_t k = 0; k < errors.size(); ++k)
                history.push_back({long(k), 0, errors[k], false, 0, 0, 16, false, false, false, false, false, 0});
            return history;
        };
        std::vector<double> errors(130, 5.0);
        for (int k = 0; k < 10; ++k)
            errors[k] = 50;
        errors[40] = -10.5;                        // breaks a run of 31
        errors[80] = std::nan("");
        expect(settle_cycle(history_of(errors), 0) == 41L, "run from 41");
        errors[40] = 10;                           // inside, both signs held
        errors[41] = -10;
        expect(settle_cycle(history_of(errors), 0) == 10L, "run from 10");
        expect(settle_cycle(history_of(errors), 60) == 81L, "from 60 the NaN breaks the run");
        expect(!settle_cycle(history_of(std::vector<double>(31, 0.0)), 0), "31 cycles are not enough");
    });

    // CLOSED LOOP

    // The ring's first edge follows the release by 12 ps + 0.77 of its period, the divider's
    // first rise comes on ck edge N (N = 16 after reset) and 87 ps on, one reference period
    // after the release, and the detector's offset is -0.5 ps.
    run("aligned restart timing", [] {
        for (double offset : {0.0, 10.0}) {
            const Cycle cycle = first_divided_cycle(offset, 0);
            const double ck_ps = check_period(cycle.band, cycle.fine);
            const double start_ps = 12 + 0.77 * ck_ps;
            expect_near(cycle.error_ps, start_ps + offset + 15 * ck_ps + 87 + 0.5 - 4000, 1e-6, "first divided edge");
        }
    });

    // en, restart and the codes all act the logic's delay after its clock edge.
    run("logic delay moves the first divided edge after a restart by the delay", [] {
        const Cycle prompt = first_divided_cycle(0, 0);
        const double ck_ps = check_period(prompt.band, prompt.fine);
        const double prompt_ps = 12 + 0.77 * ck_ps + 15 * ck_ps + 87 + 0.5 - 4000;
        for (double delay : {0.0, 250.0, 1500.0}) {
            const Cycle late = first_divided_cycle(0, delay);
            expect(late.cycle == prompt.cycle && late.band == prompt.band && late.fine == prompt.fine,
                   "same cycle and codes with a delay of " + std::to_string(delay) + " ps");
            expect_near(late.error_ps, prompt_ps + delay, 1e-6, "first divided edge");
        }
    });

    run("logic delay of half the reference period or more is refused", [] {
        const Fit fit = check_fit();
        const DcoTable table(fit.points);
        for (double delay : {2000.0, 2500.0, -1.0}) {
            LoopSettings settings;
            settings.logic_delay_ps = delay;
            expect_error([&] { Loop loop(fit, table, settings); }, "below half the reference period",
                         "delay of " + std::to_string(delay) + " ps");
        }
        LoopSettings settings;
        settings.logic_delay_ps = 1999;
        Loop loop(fit, table, settings);

        const auto fast = model(input("fit_check.txt") + " step ref_mhz=600 logic_delay_ps=900 cycles=10");
        expect(fast.status == 2 && fast.text.find("below half the reference period") != std::string::npos,
               "900 ps at 600 MHz:\n" + fast.text);
        expect(model(input("fit_check.txt") + " step logic_delay_ps=1001 cycles=10").status == 2, "above 1000 ps");
        expect(model(input("fit_check.txt") + " step logic_delay_ps=-1 cycles=10").status == 2, "negative");
        expect(model(input("fit_check.txt") + " step logic_delay_ps=5ps cycles=10").status == 2, "garbled");
    });

    run("start error is placed at cycle 0", [] {
        const auto result = model(input("fit_check.txt") + " step band=8 preset_fine=2080 start_error_ps=30 cycles=10");
        expect(result.status == 0, "step failed:\n" + result.text);
        expect_near(figure(result, "error_start_ps"), 30, 1e-6, "error at cycle 0");
        const auto late = model(input("fit_check.txt") +
                                " step band=8 preset_fine=2080 start_error_ps=30 logic_delay_ps=1000 cycles=10");
        expect(late.status == 0, "step with a logic delay failed:\n" + late.text);
        expect_near(figure(late, "error_start_ps"), 30, 1e-6, "error at cycle 0 with a logic delay");
    });

    run("phase step slews at KP dt a cycle, both signs", [] {
        for (int kp : {16, 32}) {
            for (double start : {40.0, -40.0}) {
                const auto rows = proportional_run(kp, start, 12, "slew.txt");
                const double slope = (rows[10].error_ps - rows[2].error_ps) / 8;
                const double wanted = (start > 0 ? -1 : 1) * kp / 16.0;
                expect_near(slope, wanted, 1e-3, "slope with kp " + std::to_string(kp));
            }
        }
    });

    // The loop bench's set-up gives the logic two edges out of reset, one a register write and
    // one more with the preset held before cycle 0. With seven writes, level 39.75 comes out of
    // the sigma-delta as 39, 40, 40, 40 from cycle 0, as in the transistor loop.
    run("sigma-delta phase at cycle 0 follows the set-up", [] {
        const std::string record = scratch + "/phase.txt";
        const auto result = model(input("fit_linear.txt") + " step band=8 preset_fine=636 n=16 lock_window=16"
                                  " kp_wide=0 ki_wide=0 kp_track=0 ki_track=0 shift_disable=0 cycles=5 record=" + record);
        expect(result.status == 0, "step run failed:\n" + result.text);
        const auto rows = read_record(record);
        const int wanted[] = {39, 40, 40, 40, 39};
        for (int k = 0; k < 5; ++k)
            expect(rows[k].fine == wanted[k], "code " + std::to_string(rows[k].fine) + " at cycle " + std::to_string(k));
    });

    // A code change that comes after the count has begun acts on part of a DCO cycle, so the
    // pattern creeps by about 1 fs a cycle. Its peak to peak is taken over one period.
    run("limit cycle is 3 KP dt peak to peak with period 6", [] {
        const auto rows = proportional_run(16, 0.3, 200, "limit.txt");
        double low = 1e9;
        double high = -1e9;
        for (size_t k = rows.size() - 6; k < rows.size(); ++k) {
            low = std::min(low, rows[k].error_ps);
            high = std::max(high, rows[k].error_ps);
        }
        expect_near(high - low, 3, 0.01, "peak to peak");

        int period = 0;
        for (int p = 1; p <= 12 && !period; ++p) {
            bool repeats = true;
            for (size_t k = 100; k + p < rows.size(); ++k)
                repeats = repeats && std::abs(rows[k + p].error_ps - rows[k].error_ps) < 0.01;
            if (repeats)
                period = p;
        }
        expect(period == 6, "period " + std::to_string(period));
    });

    // COMMAND LINE

    run("model runs fail on bad input", [] {
        expect(model(input("no_such_fit.txt") + " step").status == 1, "missing fit");
        expect(model(input("fit_garbled.txt") + " step").status == 1, "garbled fit");
        expect(model(input("fit_check.txt") + " step bogus=1").status == 2, "unknown key");
        expect(model(input("fit_check.txt") + " step cycles=ten").status == 2, "garbled key value");
        expect(model(input("fit_check.txt") + " hover").status == 2, "unknown scenario");
        expect(model(input("fit_linear.txt") + " cold").status == 1, "cold needs the restart keys");
        const auto no_start = model(input("fit_no_start.txt") + " cold");
        expect(no_start.status == 1 && no_start.text.find("needs dco_start lines") != std::string::npos,
               "cold without dco_start lines:\n" + no_start.text);
        const auto no_count = model(input("fit_no_restart_cycles.txt") + " relock");
        expect(no_count.status == 1 && no_count.text.find("needs divider_restart_cycles") != std::string::npos,
               "relock without divider_restart_cycles:\n" + no_count.text);
        const auto failed = model(input("fit_garbled.txt") + " step");
        expect(failed.figures.empty(), "no figure printed on failure");
    });

    run("cold run that never settles reports its length", [] {
        const auto result = model(input("fit_check.txt") + " cold n=16 place=0.5 cycles=100");
        expect(result.status == 0, "cold run failed:\n" + result.text);
        expect(figure(result, "locked") == 0, "locked = 0");
        expect(figure(result, "cold_lock_ns") >= 400, "never a small number");
    });

    // Both runs make two register writes, so their cold paths start on the same edge.
    run("pull-in keys set the gains after the searches", [] {
        const auto wide = model(input("fit_check.txt") + " cold n=16 place=0.5 kp_wide=" + std::to_string(kp_wide_reset) +
                                " ki_wide=" + std::to_string(ki_wide_reset));
        const auto pull = model(input("fit_check.txt") + " cold n=16 place=0.5 kp_pull=" + std::to_string(kp_pull_reset) +
                                " ki_pull=" + std::to_string(ki_pull_reset));
        const auto none = model(input("fit_check.txt") + " cold n=16 place=0.5 kp_pull=0 ki_pull=0");
        expect(wide.status == 0 && pull.status == 0 && none.status == 0, "cold runs failed:\n" + none.text);
        expect(pull.text == wide.text, "the reset values of the pull-in keys change nothing");
        expect(figure(none, "cold_lock_ns") > figure(pull, "cold_lock_ns"), "no pull-in locks later");
    });

    // NOISE SCENARIOS

    run("noise sources chosen by key, the reference at -160 dBc/Hz", [] {
        const std::string base = input("fit_noise.txt") + " jitter cycles=512 settle_cycles=0 segment=256";
        const auto all = model(base);
        expect(all.status == 0, "jitter failed:\n" + all.text);
        expect_near(figure(all, "ref_noise_ps"), 0.10066, 1e-4, "reference rms");
        expect_near(figure(all, "dco_white_fs"), 100, 1e-9, "80 and 60 fs add in power");
        expect_near(figure(all, "dco_flicker_hm1"), 4e-13, 1e-20, "flicker levels add");
        expect_near(figure(all, "bbpd_noise_fs"), 200, 1e-9, "detector");
        expect(all.figures.count("rj_ps") && !all.figures.count("deterministic_ps"), "rj_ps with noise");

        const auto group = model(base + " noise_only=ring_b");
        expect(group.status == 0, "noise_only failed:\n" + group.text);
        expect(figure(group, "ref_noise_ps") == 0 && figure(group, "bbpd_noise_fs") == 0, "other sources off");
        expect_near(figure(group, "dco_white_fs"), 60, 1e-9, "ring_b alone");

        const auto two = model(base + " noise_only=reference,detector ref_floor_dbc=-140");
        expect(two.status == 0, "two sources failed:\n" + two.text);
        expect_near(figure(two, "ref_noise_ps"), 1.0066, 1e-3, "reference at -140 dBc/Hz");
        expect(figure(two, "dco_white_fs") == 0 && figure(two, "bbpd_noise_fs") == 200, "detector on, ring off");

        const auto quiet = model(base + " noise=0");
        expect(quiet.status == 0, "noise=0 failed:\n" + quiet.text);
        expect(figure(quiet, "noise") == 0 && quiet.figures.count("deterministic_ps") && !quiet.figures.count("rj_ps"),
               "a run without noise gives no random jitter");

        expect(model(base + " noise_only=ring_c").status == 2, "unknown source");
        expect(model(base + " noise=0 noise_only=ring_a").status == 2, "noise_only with the noise off");
    });

    run("noise runs need the noise lines, noiseless runs do not", [] {
        const auto missing = model(input("fit_check.txt") + " jitter cycles=512 settle_cycles=0 segment=256");
        expect(missing.status == 1 && missing.text.find("needs dco_noise_f0_hz") != std::string::npos,
               "jitter without noise lines:\n" + missing.text);
        expect(model(input("fit_check.txt") + " relock noise=1").status == 1, "relock with noise");
        const auto plain = model(input("fit_check.txt") + " jitter noise=0 cycles=512 settle_cycles=0 segment=256");
        expect(plain.status == 0 && figure(plain, "locked") == 1, "noiseless jitter run:\n" + plain.text);
    });

    // A modulation well inside the loop's bandwidth comes through at unity.
    run("transfer at low frequency is near unity", [] {
        const auto result = model(input("fit_noise.txt") +
                                  " transfer low_mhz=0.5 high_mhz=1 per_decade=4 cycles=4096 scale_n16=128 band_step=140");
        expect(result.status == 0, "transfer failed:\n" + result.text);
        expect_near(figure(result, "low_gain_db"), 0, 1, "gain at 0.5 MHz");
        expect(figure(result, "sweep_points") == 2, "two points");
        expect(model(input("fit_noise.txt") + " transfer ref_pm_mhz=3").status == 2, "the sweep sets the frequency");
        expect(model(input("fit_noise.txt") + " transfer gear=wide kp_track=3").status == 2, "wide gear takes no tracking gains");
    });

    run("lock under noise gives its run statistics", [] {
        const auto result = model(input("fit_noise.txt") + " lock_noise cycles=4096 settle_cycles=0");
        expect(result.status == 0, "lock_noise failed:\n" + result.text);
        expect(figure(result, "blocks") == 64, "64 blocks of 64 cycles");
        expect(figure(result, "run_longest") >= 1, "a longest run");
        expect(figure(result, "blocks_over_run_max") >= figure(result, "blocks_over_run_max_track"),
               "the tighter limit fails at least as many blocks");
    });

    // The wide gear's runs copy these into the tracking registers.
    run("model's register reset values follow the RTL", [] {
        std::ifstream file(cases + "/../../rtl/nosgear_registers.sv");
        expect(bool(file), "no rtl/nosgear_registers.sv");
        std::map<std::string, int> reset;
        std::string line;
        while (std::getline(file, line)) {
            std::istringstream stream(line);
            std::string name, arrow, value;
            if (stream >> name >> arrow >> value && arrow == "<=" && value.find("'d") != std::string::npos)
                reset.emplace(name, std::stoi(value.substr(value.find("'d") + 2)));
        }
        expect(reset.count("kp_wide") && reset["kp_wide"] == kp_wide_reset, "kp_wide");
        expect(reset.count("ki_wide") && reset["ki_wide"] == ki_wide_reset, "ki_wide");
        expect(reset.count("kp_pull") && reset["kp_pull"] == kp_pull_reset, "kp_pull");
        expect(reset.count("ki_pull") && reset["ki_pull"] == ki_pull_reset, "ki_pull");
        expect(reset.count("lock_window") && reset["lock_window"] == lock_window_reset, "lock_window");
        expect(reset.count("run_max") && reset["run_max"] == run_max_reset, "run_max");
        expect(reset.count("run_max_track") && reset["run_max_track"] == run_max_track_reset, "run_max_track");
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
