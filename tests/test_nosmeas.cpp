#include "measure.hpp"
#include "waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace nosmeas;

namespace {

std::string tool;
std::string cases;
std::string scratch;
int passed = 0;
int failed = 0;

const double pi = 3.14159265358979323846;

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

// WAVEFORM WRITERS

using Shape = std::function<double(double)>;

std::string write_record(const std::string& name, const std::vector<std::string>& names,
                         const std::vector<Shape>& shapes, double stop, double step)
{
    const std::string path = scratch + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Failure{"cannot write " + path};

    std::fprintf(file, " time           ");
    for (const auto& n : names)
        std::fprintf(file, " %-15s", n.c_str());
    std::fprintf(file, "\n");

    const long count = std::lround(stop / step);
    for (long i = 0; i <= count; ++i) {
        const double t = i * step;
        std::fprintf(file, " %.15e", t);
        for (const auto& shape : shapes)
            std::fprintf(file, "  %.15e", shape(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

// Pulse with a linear 20 ps rise and 30 ps fall between 0 and 0.7 V, high for 100 ps.
// Its rising crossing of 0.35 V is at 10 ps, its falling one at 135 ps.
double pulse(double x)
{
    if (x < 0 || x >= 150e-12)
        return 0;
    if (x < 20e-12)
        return 0.7 * x / 20e-12;
    if (x < 120e-12)
        return 0.7;
    return 0.7 * (1 - (x - 120e-12) / 30e-12);
}

Shape trapezoid(double period, double start)
{
    return [=](double t) {
        double x = std::fmod(t - start, period);
        if (x < 0)
            x += period;
        return pulse(x);
    };
}

Shape step_at(double when)
{
    return [=](double t) { return t < when ? 0.0 : (t < when + 20e-12 ? 0.7 * (t - when) / 20e-12 : 0.7); };
}

// COMMAND LINE

struct Outcome {
    int status;
    std::string output;
    std::string errors;
};

Outcome call(const std::string& arguments, const std::string& input = "")
{
    const std::string errors_path = scratch + "/stderr.txt";
    std::string command = tool + " " + arguments + " 2>" + errors_path;
    if (!input.empty()) {
        const std::string input_path = scratch + "/stdin.txt";
        std::ofstream(input_path) << input;
        command += " <" + input_path;
    } else {
        command += " </dev/null";
    }

    Outcome outcome{-1, "", ""};
    std::FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Failure{"cannot run " + command};
    char buffer[4096];
    size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        outcome.output.append(buffer, count);
    const int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::ifstream errors(errors_path);
    std::stringstream text;
    text << errors.rdbuf();
    outcome.errors = text.str();
    return outcome;
}

bool has_line(const std::string& output, const std::string& line)
{
    std::istringstream stream(output);
    std::string current;
    while (std::getline(stream, current))
        if (current == line)
            return true;
    return false;
}

bool has_key(const std::string& output, const std::string& key)
{
    return output.find("\n" + key + " = ") != std::string::npos || output.rfind(key + " = ", 0) == 0;
}

double figure(const std::string& output, const std::string& key)
{
    std::istringstream stream(output);
    std::string line;
    const std::string prefix = key + " = ";
    while (std::getline(stream, line))
        if (line.rfind(prefix, 0) == 0) {
            double value = 0;
            if (parse_number(line.substr(prefix.size()), value))
                return value;
            throw Failure{"unparsed figure line '" + line + "'"};
        }
    throw Failure{"no figure " + key + " in output:\n" + output};
}

std::vector<std::vector<double>> rows(const std::string& output)
{
    std::vector<std::vector<double>> table;
    std::istringstream stream(output);
    std::string line;
    while (std::getline(stream, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        double value = 0;
        while (fields >> value)
            row.push_back(value);
        table.push_back(row);
    }
    return table;
}

// Checks the table's size before it reads a cell.
double cell(const std::vector<std::vector<double>>& table, size_t row, size_t column)
{
    if (row >= table.size())
        throw Failure{"table has " + std::to_string(table.size()) + " rows, row " + std::to_string(row) + " wanted"};
    if (column >= table[row].size())
        throw Failure{"row " + std::to_string(row) + " has " + std::to_string(table[row].size()) + " fields, field " +
                      std::to_string(column) + " wanted"};
    return table[row][column];
}

void expect_failure(const std::string& arguments, const std::string& input = "")
{
    const auto outcome = call(arguments, input);
    expect(outcome.status != 0, "exit status 0 for: nosmeas " + arguments);
    expect(!outcome.errors.empty(), "no message on stderr for: nosmeas " + arguments);
    expect(outcome.output.empty(), "figures printed despite the error: " + outcome.output);
}

// LOOP RECORD

// 40 reference cycles at 250 MHz. Lock rises between reference edges 11 and 12, the gear between
// 14 and 15. Cycle 19 is out of the 10 ps window, so the held run at the end is 20 cycles.
const std::vector<double> loop_errors_ps = {
    30, 27, 24, 21, 18, 15, 12, 9, 6, 3, 1, -2, 2, -3, 3,
    -4, 4, 9, -6, -12, 5, -5, 4, -4, 3, -3, 2, -2, 1, -1,
    2, -2, 3, -3, 4, -4, 5, -5, 6, -2.5};

// Decision of cycle k, held from 50 ps to 200 ps after its reference edge and inverted
// elsewhere, so only a sample at the falling reference edge (125 ps after) reads it.
bool early_pattern(size_t k)
{
    return (k * 7 + k / 3) % 3 == 0;
}

std::string write_loop_record(const std::string& name, double sign, bool with_lock, bool with_shift)
{
    const double period = 4e-9;
    const double start = 1e-9;
    const auto errors = loop_errors_ps;
    const Shape divided = [=](double t) {
        double level = 0;
        for (size_t k = 0; k < errors.size(); ++k)
            level = std::max(level, pulse(t - (start + k * period + sign * errors[k] * 1e-12 - 10e-12)));
        return level;
    };
    const Shape never = [](double) { return 0.0; };
    const Shape early = [=](double t) {
        const double cycles = (t - start) / period;
        const long k = long(std::floor(cycles));
        if (k < 0)
            return 0.0;
        const double x = t - (start + k * period);
        const bool held = x >= 50e-12 && x < 200e-12;
        return early_pattern(size_t(k)) == held ? 0.7 : 0.0;
    };
    return write_record(name, {"v(ref)", "v(div)", "v(lock)", "v(gear)", "v(early)"},
                        {trapezoid(period, start - 10e-12), divided,
                         with_lock ? step_at(start + 11 * period + 2e-9) : never,
                         with_shift ? step_at(start + 14 * period + 1e-9) : never, early},
                        start + 40 * period - 1.5e-9, 2e-12);
}

// TESTS

void test_library()
{
    run("sine frequency and crossing times", [] {
        const double f = 3.7e9;
        const double delay = 37e-12;
        std::vector<double> time;
        std::vector<double> value;
        for (int i = 0; i <= 200 * 50; ++i) {
            time.push_back(i / f / 200.0 * 1.0000137);
            value.push_back(0.35 + 0.3 * std::sin(2 * pi * f * (time.back() - delay)));
        }

        const auto rising = crossings(time, value, 0.35, Edge::rising);
        const auto falling = crossings(time, value, 0.35, Edge::falling);
        expect(rising.size() > 40 && falling.size() > 40, "sine crossings found");
        const auto result = frequency(rising, 0);
        expect_near(result.hz / f, 1, 1e-6, "sine frequency");
        expect(result.cycles == int(rising.size()) - 1, "cycle count");
        expect_near(rising.front(), delay, 1e-15, "first rising crossing");
        expect_near(falling.front(), delay + 0.5 / f, 1e-15, "first falling crossing");
    });

    run("ramp crossing times", [] {
        const std::vector<double> time = {0, 0.3e-9, 1.1e-9, 1.7e-9, 2.6e-9};
        std::vector<double> value;
        for (double t : time)
            value.push_back(0.25e9 * t - 0.1);
        const auto rising = crossings(time, value, 0.2, Edge::rising);
        expect(rising.size() == 1, "one rising crossing");
        expect_near(rising[0], 1.2e-9, 1e-18, "ramp crossing");
        expect(crossings(time, value, 0.2, Edge::falling).empty(), "a rising ramp has no falling crossing");
    });

    run("cubic crossings of a coarsely sampled sine", [] {
        // 13 samples a cycle, with the grid sliding against the edges.
        const double f = 4e9;
        const double delay = 37e-12;
        std::vector<double> time;
        std::vector<double> value;
        for (int i = 0; i <= 13 * 40; ++i) {
            time.push_back(i / f / 13.0 * 1.0123);
            value.push_back(0.35 + 0.35 * std::sin(2 * pi * f * (time.back() - delay)));
        }

        const auto linear = crossings(time, value, 0.35, Edge::rising);
        const auto cubic = crossings(time, value, 0.35, Edge::rising, {}, Interpolation::cubic);
        const auto falling = crossings(time, value, 0.35, Edge::falling, {}, Interpolation::cubic);
        expect(cubic.size() == linear.size() && cubic.size() > 30, "same edges found");
        double linear_worst = 0;
        double cubic_worst = 0;
        for (size_t k = 0; k < cubic.size(); ++k) {
            const double exact = delay + k / f;
            linear_worst = std::max(linear_worst, std::abs(linear[k] - exact));
            cubic_worst = std::max(cubic_worst, std::abs(cubic[k] - exact));
        }
        expect(cubic_worst < 5e-15, "cubic crossings within 5 fs, worst " + std::to_string(cubic_worst * 1e15) + " fs");
        expect(linear_worst > 10 * cubic_worst, "the chord is the coarser one");
        expect_near(falling.front(), delay + 0.5 / f, 5e-15, "cubic falling crossing");
    });

    run("cubic crossings of a ramp and next to the record ends", [] {
        const std::vector<double> time = {0, 0.3e-9, 1.1e-9, 1.7e-9, 2.6e-9};
        std::vector<double> value;
        for (double t : time)
            value.push_back(0.25e9 * t - 0.1);
        auto rising = crossings(time, value, 0.2, Edge::rising, {}, Interpolation::cubic);
        expect(rising.size() == 1, "one rising crossing");
        expect_near(rising[0], 1.2e-9, 1e-18, "a cubic through a ramp is the ramp");

        // The crossing in the first gap has no sample before it, so it takes the chord.
        const std::vector<double> short_time = {0, 1, 2, 3};
        const std::vector<double> short_value = {0, 1, 4, 9};
        rising = crossings(short_time, short_value, 0.5, Edge::rising, {}, Interpolation::cubic);
        expect(rising.size() == 1, "one crossing in the first gap");
        expect_near(rising[0], 0.5, 1e-15, "chord at the record start");
    });

    run("threshold touched by a sample", [] {
        const std::vector<double> time = {0, 1, 2, 3, 4, 5};
        const std::vector<double> value = {0, 0.5, 0, 0.5, 1, 0};
        const auto rising = crossings(time, value, 0.5, Edge::rising);
        const auto falling = crossings(time, value, 0.5, Edge::falling);
        expect(rising.size() == 2 && falling.size() == 2, "edges must alternate");
        expect_near(rising[0], 1, 1e-15, "touch counted at its sample");
        expect_near(falling[1], 4.5, 1e-15, "last falling crossing");
    });

    run("frequency skip and too few crossings", [] {
        const std::vector<double> rising = {0, 1.0, 2.5, 4.5, 7.0};
        const auto all = frequency(rising, 0);
        expect_near(all.hz, 4 / 7.0, 1e-15, "all crossings");
        const auto skipped = frequency(rising, 2);
        expect_near(skipped.hz, 2 / 4.5, 1e-15, "after skipping 2");
        expect(skipped.cycles == 2, "cycles after skipping 2");

        bool thrown = false;
        try {
            frequency(rising, 4);
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        expect(thrown, "one crossing must not give a frequency");
    });

    run("peak to peak in both orders", [] {
        expect_near(peak_to_peak({2, -5, 7, 1}), 12, 1e-12, "min first");
        expect_near(peak_to_peak({1, 7, -5, 2}), 12, 1e-12, "max first");
        expect_near(peak_to_peak({-1, -3, -2}), 2, 1e-12, "all negative");
    });

    run("phase error both ways and at the record ends", [] {
        const std::vector<double> reference = {1e-9, 5e-9, 9e-9, 13e-9};
        const std::vector<double> late = {1.007e-9, 5.007e-9, 9.007e-9};
        const auto samples = phase_errors(reference, late, 0, 13.002e-9);
        // The last reference edge lost its partner to the end of the record and must not pair with 9.007 ns.
        expect(samples.size() == 3, "end edge without a partner dropped");
        for (const auto& sample : samples)
            expect_near(sample.error, 7e-12, 1e-18, "divided edge late");

        // The first reference edge is dropped too, since a nearer divided edge could precede the record.
        const std::vector<double> early = {4.993e-9, 8.993e-9, 12.993e-9};
        const auto second = phase_errors(reference, early, 0, 14e-9);
        expect(second.size() == 3, "first edge without a partner dropped");
        expect(second[0].k == 1 && second[2].k == 3, "k counts every reference edge");
        for (const auto& sample : second)
            expect_near(sample.error, -7e-12, 1e-18, "divided edge early");
    });

    run("mean over a window", [] {
        const std::vector<double> time = {0, 1, 3, 4};
        const std::vector<double> value = {0, 2, 2, 6};
        expect_near(mean(time, value), (1 + 4 + 4) / 4.0, 1e-15, "whole record");
        Window window;
        window.from = 0.5;
        window.to = 3.5;
        expect_near(mean(time, value, window), (0.75 + 4 + 1.5) / 3.0, 1e-15, "interpolated window");
    });

    run("delays from the latest earlier edge", [] {
        // 250 ps clock, outputs 87 ps after the second and fifth edge, and one before any edge.
        const std::vector<double> from = {100e-12, 350e-12, 600e-12, 850e-12, 1100e-12, 1350e-12};
        const std::vector<double> to = {50e-12, 437e-12, 1187e-12};
        const auto values = delays(from, to);
        expect(values.size() == 2, "an edge with no earlier start edge is skipped");
        expect_near(values[0], 87e-12, 1e-18, "first delay");
        expect_near(values[1], 87e-12, 1e-18, "second delay");

        bool thrown = false;
        try {
            delays(from, {50e-12});
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        expect(thrown, "no delay at all must fail");
    });

    run("delay summary in both orders", [] {
        for (const auto& values : {std::vector<double>{20e-12, 30e-12, 40e-12}, std::vector<double>{40e-12, 30e-12, 20e-12}}) {
            const auto summary = summarize_delays(values);
            expect(summary.count == 3, "count");
            expect_near(summary.mean, 30e-12, 1e-18, "mean");
            expect_near(summary.min, 20e-12, 1e-18, "min");
            expect_near(summary.max, 40e-12, 1e-18, "max");
        }
        bool thrown = false;
        try {
            summarize_delays({});
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        expect(thrown, "an empty list must fail");
    });

    run("loop summary picks lock, shift and held run", [] {
        std::vector<LoopCycle> cycles;
        for (size_t k = 0; k < loop_errors_ps.size(); ++k)
            cycles.push_back({{int(k), k * 4e-9, loop_errors_ps[k] * 1e-12}, k >= 12, k >= 15, std::nullopt});
        const auto summary = summarize(cycles, 10e-12);
        expect(summary.cycles == 40, "cycles");
        expect(summary.lock_cycle && *summary.lock_cycle == 12, "lock cycle");
        expect(summary.shift_cycle && *summary.shift_cycle == 15, "shift cycle");
        expect(summary.tracking_cycles == 25, "tracking cycles");
        expect(summary.lock_cycles == 20, "held lock");
        expect(summary.dj_pp.has_value(), "dj_pp present");
        expect_near(*summary.dj_pp, 21e-12, 1e-18, "dj_pp");
        expect_near(summary.error_final, -2.5e-12, 1e-18, "final error");
        expect(!summary.hand_over_pp.has_value() && summary.dj_cycles == 25, "no hand-over by default");
    });

    // Cycles 15 to 19 (-4, 4, 9, -6, -12) are the hand-over, and the 20 after it run from -5 to 6.
    run("loop summary keeps the hand-over out of dj_pp", [] {
        std::vector<LoopCycle> cycles;
        for (size_t k = 0; k < loop_errors_ps.size(); ++k)
            cycles.push_back({{int(k), k * 4e-9, loop_errors_ps[k] * 1e-12}, k >= 12, k >= 15, std::nullopt});
        auto summary = summarize(cycles, 10e-12, 5);
        expect(summary.tracking_cycles == 25 && summary.dj_cycles == 20, "25 tracking cycles, 20 after the hand-over");
        expect(summary.dj_pp && summary.hand_over_pp, "both figures present");
        expect_near(*summary.dj_pp, 11e-12, 1e-18, "dj_pp after the hand-over");
        expect_near(*summary.hand_over_pp, 21e-12, 1e-18, "hand-over peak to peak");

        summary = summarize(cycles, 10e-12, 24);
        expect(summary.dj_cycles == 1 && !summary.dj_pp, "one cycle after the hand-over gives no dj_pp");
        expect(summary.hand_over_pp && std::abs(*summary.hand_over_pp - 21e-12) < 1e-18, "hand-over of 24 cycles");

        bool thrown = false;
        try {
            summarize(cycles, 10e-12, -1);
        } catch (const std::exception&) {
            thrown = true;
        }
        expect(thrown, "a negative hand-over must fail");
    });
}

void test_command_line()
{
    run("cli edges and freq on a trapezoid", [] {
        const auto path = write_record("trapezoid.txt", {"v(ck)"}, {trapezoid(400e-12, 100e-12)}, 4.05e-9, 1.3e-12);
        auto outcome = call("edges " + path + " 'v(ck)' --threshold 0.35");
        expect(outcome.status == 0, "edges failed: " + outcome.errors);
        auto table = rows(outcome.output);
        expect(table.size() == 10, "ten rising edges");
        expect_near(cell(table, 0, 0), 110e-12, 1e-16, "first rising edge");
        expect_near(cell(table, 9, 0), 3710e-12, 1e-16, "last rising edge");

        outcome = call("edges " + path + " 'v(ck)' --threshold 0.35 --falling --from 1e-9 --to 2e-9");
        table = rows(outcome.output);
        expect(table.size() == 3, "three falling edges in the window");
        expect_near(cell(table, 0, 0), 1035e-12, 1e-16, "falling edge");

        outcome = call("freq " + path + " 'v(ck)' --threshold 0.35");
        expect_near(figure(outcome.output, "freq_hz"), 2.5e9, 2.5e9 * 1e-9, "freq_hz");
        expect(figure(outcome.output, "cycles") == 9, "cycles");

        outcome = call("freq " + path + " 'v(ck)' --threshold 0.35 --skip 3 --to 3e-9");
        expect_near(figure(outcome.output, "freq_hz"), 2.5e9, 2.5e9 * 1e-9, "freq_hz after skip");
        expect(figure(outcome.output, "cycles") == 4, "cycles after skip");
    });

    run("cli cubic edges and freq", [] {
        const auto path = write_record("sine.txt", {"v(ck)"},
                                       {[](double t) { return 0.35 + 0.35 * std::sin(2 * pi * 3e9 * t); }}, 4e-9,
                                       17e-12);
        auto outcome = call("freq " + path + " 'v(ck)' --threshold 0.35 --cubic --from 0.1e-9");
        expect(outcome.status == 0, "freq failed: " + outcome.errors);
        expect_near(figure(outcome.output, "freq_hz"), 3e9, 3e9 * 1e-6, "cubic freq_hz");
        outcome = call("edges " + path + " 'v(ck)' --threshold 0.35 --falling --cubic");
        const auto table = rows(outcome.output);
        expect(table.size() == 12, "twelve falling edges");
        expect_near(cell(table, 0, 0), 0.5 / 3e9, 1e-14, "first falling edge");
    });

    run("cli reads an ngspice wrdata file", [] {
        const std::string path = cases + "/rc_pulse.txt";
        auto outcome = call("edges " + path + " 'v(in)' --threshold 0.5");
        expect(outcome.status == 0, "edges failed: " + outcome.errors);
        auto table = rows(outcome.output);
        expect(table.size() == 3, "three pulses");
        expect_near(cell(table, 0, 0), 1.05e-9, 1e-15, "first rising edge");
        expect_near(cell(table, 2, 0), 11.05e-9, 1e-15, "third rising edge");

        outcome = call("edges " + path + " 'V(IN)' --threshold 0.5 --falling");
        table = rows(outcome.output);
        expect(table.size() == 2, "two falling edges");
        expect_near(cell(table, 0, 0), 3.15e-9, 1e-15, "falling edge");

        outcome = call("freq " + path + " 'v(in)' --threshold 0.5");
        expect_near(figure(outcome.output, "freq_hz"), 200e6, 200e6 * 1e-6, "pulse frequency");
        outcome = call("mean " + path + " 'v(in)'");
        expect_near(figure(outcome.output, "mean"), 5.15 / 12, 1e-8, "pulse mean");
    });

    run("cli fixed ramp case", [] {
        const std::string path = cases + "/ramp.txt";
        auto table = rows(call("edges " + path + " 'v(tri)' --threshold 0.5").output);
        expect(table.size() == 1, "one rising edge");
        expect_near(cell(table, 0, 0), 2.5e-9, 1e-16, "triangle rising");
        table = rows(call("edges " + path + " 'v(tri)' --threshold 0.5 --falling").output);
        expect(table.size() == 1, "one falling edge");
        expect_near(cell(table, 0, 0), 7.5e-9, 1e-16, "triangle falling");
        table = rows(call("edges " + path + " 'v(ramp)' --threshold 0.35").output);
        expect_near(cell(table, 0, 0), 5.5e-9, 1e-16, "ramp crossing");
        const auto outcome = call("mean " + path + " 'v(ramp)' --from 2.2e-9 --to 6.1e-9");
        expect_near(figure(outcome.output, "mean"), 0.1 * 4.15 - 0.2, 1e-9, "ramp mean");
    });

    run("cli phase error, divided late and early", [] {
        for (const double offset : {7e-12, -7e-12}) {
            const auto path = write_record("phase.txt", {"v(ref)", "v(div)"},
                                           {trapezoid(4e-9, 1e-9), trapezoid(4e-9, 1e-9 + offset)}, 20e-9, 0.9e-12);
            const auto outcome = call("phase " + path + " 'v(ref)' 'v(div)' --threshold 0.35");
            expect(outcome.status == 0, "phase failed: " + outcome.errors);
            const auto table = rows(outcome.output);
            expect(table.size() == 5, "five reference edges");
            for (size_t k = 0; k < table.size(); ++k) {
                expect(table[k].size() == 3, "three fields a line");
                expect(cell(table, k, 0) == k, "k");
                expect_near(cell(table, k, 1), 1.01e-9 + k * 4e-9, 1e-16, "t_ref");
                expect_near(cell(table, k, 2), offset * 1e12, 1e-3, "error_ps");
            }
        }
    });

    run("cli delay between two clocks", [] {
        // div lags ck by 87 ps on a 250 ps clock, and the window keeps its last three edges.
        const auto path = write_record("delay.txt", {"v(ck)", "v(div)"},
                                       {trapezoid(250e-12, 100e-12), trapezoid(1000e-12, 187e-12)}, 5e-9, 0.7e-12);
        auto outcome = call("delay " + path + " 'v(ck)' 'v(div)' --threshold 0.35");
        expect(outcome.status == 0, "delay failed: " + outcome.errors);
        expect_near(figure(outcome.output, "delay_ps"), 87, 1e-3, "delay_ps");
        expect_near(figure(outcome.output, "delay_min_ps"), 87, 1e-3, "delay_min_ps");
        expect_near(figure(outcome.output, "delay_max_ps"), 87, 1e-3, "delay_max_ps");
        expect(figure(outcome.output, "count") == 5, "count");

        outcome = call("delay " + path + " 'v(ck)' 'v(div)' --threshold 0.35 --from 1.5e-9");
        expect(figure(outcome.output, "count") == 3, "count in the window");

        // The reverse pair lags by the rest of the clock period, not by a negative time.
        outcome = call("delay " + path + " 'v(div)' 'v(ck)' --threshold 0.35 --from 2.2e-9 --to 2.4e-9");
        expect(outcome.status == 0, "reverse delay failed: " + outcome.errors);
        expect_near(figure(outcome.output, "delay_ps"), 163, 1e-3, "reverse delay_ps");
    });

    run("cli delay worst cases in both orders", [] {
        // Delays of 20, 30 and 40 ps, then the same in reverse order.
        for (const bool rising_order : {true, false}) {
            const std::vector<double> lags = rising_order ? std::vector<double>{20e-12, 30e-12, 40e-12}
                                                          : std::vector<double>{40e-12, 30e-12, 20e-12};
            const Shape lagged = [=](double t) {
                double level = 0;
                for (size_t k = 0; k < lags.size(); ++k)
                    level = std::max(level, pulse(t - (1e-9 * (k + 1) + lags[k])));
                return level;
            };
            const Shape source = [](double t) {
                double level = 0;
                for (int k = 1; k <= 3; ++k)
                    level = std::max(level, pulse(t - 1e-9 * k));
                return level;
            };
            const auto path = write_record("delay_order.txt", {"v(a)", "v(b)"}, {source, lagged}, 4.5e-9, 0.5e-12);
            const auto outcome = call("delay " + path + " 'v(a)' 'v(b)' --threshold 0.35");
            expect(outcome.status == 0, "delay failed: " + outcome.errors);
            expect_near(figure(outcome.output, "delay_min_ps"), 20, 1e-3, "delay_min_ps");
            expect_near(figure(outcome.output, "delay_max_ps"), 40, 1e-3, "delay_max_ps");
            expect_near(figure(outcome.output, "delay_ps"), 30, 1e-3, "delay_ps");
        }
    });

    run("cli delay with missing input fails", [] {
        const auto path = write_record("delay_bad.txt", {"v(ck)", "v(div)"},
                                       {trapezoid(250e-12, 100e-12), [](double) { return 0.0; }}, 2e-9, 1e-12);
        expect_failure("delay " + path + " 'v(ck)' 'v(div)' --threshold 0.35");
        expect_failure("delay " + path + " 'v(ck)' 'v(none)' --threshold 0.35");
        expect_failure("delay " + path + " 'v(ck)' --threshold 0.35");
        expect_failure("delay " + path + " 'v(ck)' 'v(ck)'");
        expect_failure("delay " + cases + "/garbled_field.txt 'v(tri)' 'v(ramp)' --threshold 0.5");
    });

    run("cli pkpk from stdin and from a column", [] {
        auto outcome = call("pkpk", "3.5\n-1.25\n# comment\n\n8\n0\n");
        expect_near(figure(outcome.output, "pkpk"), 9.25, 1e-12, "stdin");
        outcome = call("pkpk -", "8\n0\n-1.25\n3.5\n");
        expect_near(figure(outcome.output, "pkpk"), 9.25, 1e-12, "stdin reversed");

        const std::string path = scratch + "/errors.txt";
        std::ofstream(path) << "0 1e-9 4.5\n1 5e-9 -2\n2 9e-9 1\n";
        outcome = call("pkpk " + path + " --column 3");
        expect_near(figure(outcome.output, "pkpk"), 6.5, 1e-12, "third column");
    });

    run("cli loop summary and table", [] {
        for (const double sign : {1.0, -1.0}) {
            const auto path = write_loop_record("loop.txt", sign, true, true);
            const std::string table_path = scratch + "/loop_table.txt";
            const auto outcome = call("loop " + path +
                                      " --ref 'v(ref)' --div 'v(div)' --lock 'v(lock)' --gear 'v(gear)'"
                                      " --threshold 0.35 --window-ps 10 --table " + table_path);
            expect(outcome.status == 0, "loop failed: " + outcome.errors);
            expect(figure(outcome.output, "cycles") == 40, "cycles");
            expect(figure(outcome.output, "lock_cycle") == 12, "lock_cycle");
            expect(figure(outcome.output, "shift_cycle") == 15, "shift_cycle");
            expect(figure(outcome.output, "tracking_cycles") == 25, "tracking_cycles");
            expect(figure(outcome.output, "lock_cycles") == 20, "lock_cycles");
            expect_near(figure(outcome.output, "dj_pp_ps"), 21, 1e-3, "dj_pp_ps");
            expect_near(figure(outcome.output, "error_final_ps"), sign * -2.5, 1e-3, "error_final_ps");

            std::ifstream table_file(table_path);
            std::stringstream text;
            text << table_file.rdbuf();
            const auto table = rows(text.str());
            expect(table.size() == 41, "table header and 40 rows");
            expect(table[1].size() == 5, "five fields a row");
            expect_near(cell(table, 1, 2), sign * 30, 1e-3, "first error in table");
            expect(cell(table, 12, 3) == 0 && cell(table, 13, 3) == 1, "lock column");
            expect(cell(table, 15, 4) == 0 && cell(table, 16, 4) == 1, "gear column");
        }
    });

    run("cli loop hand-over", [] {
        for (const double sign : {1.0, -1.0}) {
            const auto path = write_loop_record("loop_hand_over.txt", sign, true, true);
            const std::string base = "loop " + path +
                                     " --ref 'v(ref)' --div 'v(div)' --lock 'v(lock)' --gear 'v(gear)'"
                                     " --threshold 0.35 --window-ps 10";
            const auto outcome = call(base + " --hand-over 5");
            expect(outcome.status == 0, "loop failed: " + outcome.errors);
            expect(figure(outcome.output, "tracking_cycles") == 25, "tracking_cycles");
            expect(figure(outcome.output, "dj_cycles") == 20, "dj_cycles");
            expect_near(figure(outcome.output, "dj_pp_ps"), 11, 1e-3, "dj_pp_ps after the hand-over");
            expect_near(figure(outcome.output, "hand_over_pp_ps"), 21, 1e-3, "hand_over_pp_ps");
            for (const char* bad : {" --hand-over 2.5", " --hand-over -1", " --hand-over five"}) {
                const auto refused = call(base + bad);
                expect(refused.status == 2 && refused.output.empty(), std::string("refused:") + bad);
            }
        }
    });

    run("cli loop decisions at the falling reference edge", [] {
        const auto path = write_loop_record("loop_early.txt", 1, true, true);
        const std::string table_path = scratch + "/loop_early_table.txt";
        const auto outcome = call("loop " + path +
                                  " --ref 'v(ref)' --div 'v(div)' --lock 'v(lock)' --gear 'v(gear)' --early 'v(early)'"
                                  " --threshold 0.35 --window-ps 10 --table " + table_path);
        expect(outcome.status == 0, "loop failed: " + outcome.errors);
        std::ifstream table_file(table_path);
        std::stringstream text;
        text << table_file.rdbuf();
        const auto table = rows(text.str());
        expect(table.size() == 41, "table header and 40 rows");
        for (size_t k = 0; k < 40; ++k) {
            expect(table[k + 1].size() == 6, "six fields a row");
            expect(cell(table, k + 1, 5) == double(early_pattern(k)), "decision of cycle " + std::to_string(k));
        }
        expect_failure("loop " + path +
                       " --ref 'v(ref)' --div 'v(div)' --lock 'v(lock)' --gear 'v(gear)' --early 'v(none)'"
                       " --threshold 0.35 --window-ps 10");
    });

    run("cli loop decision without a falling edge fails", [] {
        // The record ends 50 ps after the last rising reference edge, before it falls.
        const auto path = write_record("loop_cut.txt", {"v(ref)", "v(div)", "v(lock)", "v(gear)", "v(early)"},
                                       {trapezoid(4e-9, 1e-9), trapezoid(4e-9, 1e-9), step_at(0), step_at(0),
                                        step_at(0)},
                                       9.06e-9, 1e-12);
        expect_failure("loop " + path +
                       " --ref 'v(ref)' --div 'v(div)' --lock 'v(lock)' --gear 'v(gear)' --early 'v(early)'"
                       " --threshold 0.35 --window-ps 10");
    });

    run("cli loop without lock or shift", [] {
        const auto path = write_loop_record("loop_none.txt", 1, false, false);
        const auto outcome = call("loop " + path +
                                  " --ref 'v(ref)' --div 'v(div)' --lock 'v(lock)' --gear 'v(gear)'"
                                  " --threshold 0.35 --window-ps 10");
        expect(outcome.status == 0, "loop failed: " + outcome.errors);
        expect(has_line(outcome.output, "# lock never asserted"), "lock note");
        expect(has_line(outcome.output, "# gear never shifted to tracking"), "shift note");
        for (const char* key : {"lock_cycle", "shift_cycle", "tracking_cycles", "dj_pp_ps"})
            expect(!has_key(outcome.output, key), std::string("made-up figure ") + key);
        expect(figure(outcome.output, "lock_cycles") == 20, "held run still measured");
    });

    run("cli missing and garbled input fail", [] {
        const std::string ramp = cases + "/ramp.txt";
        expect_failure("edges " + scratch + "/no_such_file.txt 'v(tri)' --threshold 0.5");
        expect_failure("edges " + ramp + " 'v(nothing)' --threshold 0.5");
        expect_failure("edges " + cases + "/garbled_field.txt 'v(tri)' --threshold 0.5");
        expect_failure("edges " + cases + "/nan_field.txt 'v(tri)' --threshold 0.5");
        expect_failure("edges " + cases + "/short_row.txt 'v(tri)' --threshold 0.5");
        expect_failure("edges " + cases + "/time_backwards.txt 'v(tri)' --threshold 0.5");
        expect_failure("edges " + cases + "/no_header.txt 'v(tri)' --threshold 0.5");
        expect_failure("mean " + cases + "/short_row.txt 'v(ramp)'");
        expect_failure("pkpk", "1.5\nabc\n");
        expect_failure("pkpk", "1 2\n");
        expect_failure("pkpk", "# nothing\n");
        expect_failure("pkpk " + scratch + "/no_such_file.txt");
    });

    run("cli too few crossings and bad arguments fail", [] {
        const std::string ramp = cases + "/ramp.txt";
        expect_failure("freq " + ramp + " 'v(tri)' --threshold 0.5");
        expect_failure("edges " + ramp + " 'v(tri)' --threshold 1.5");
        expect_failure("phase " + ramp + " 'v(tri)' 'v(ramp)' --threshold 0.9");
        expect_failure("mean " + ramp + " 'v(ramp)' --from 1e-9 --to 20e-9");
        expect_failure("edges " + ramp + " 'v(tri)'");
        expect_failure("edges " + ramp + " 'v(tri)' --threshold half");
        expect_failure("edges " + ramp + " 'v(tri)' --threshold 0.5 --rising");
        expect_failure("freq " + ramp + " 'v(tri)' --threshold 0.5 --skip 1.5");
        expect_failure("loop " + ramp + " --ref 'v(tri)' --div 'v(tri)' --lock 'v(ramp)' --threshold 0.5 --window-ps 10");
        expect_failure("integrate " + ramp);
    });
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_nosmeas TOOL CASES SCRATCH\n");
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    scratch = argv[3];
    if (std::system(("mkdir -p '" + scratch + "'").c_str()) != 0) {
        std::fprintf(stderr, "cannot create %s\n", scratch.c_str());
        return 2;
    }

    test_library();
    test_command_line();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
