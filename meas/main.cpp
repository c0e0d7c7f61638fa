#include "measure.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

using namespace nosmeas;

namespace {

const char* const usage_text = R"(usage:
  nosmeas edges FILE SIGNAL --threshold V [--falling] [--from S] [--to S] [--cubic]
  nosmeas freq  FILE SIGNAL --threshold V [--from S] [--to S] [--skip K] [--cubic]
  nosmeas phase FILE REF DIV --threshold V [--from S] [--to S]
  nosmeas mean  FILE SIGNAL [--from S] [--to S]
  nosmeas delay FILE FROM TO --threshold V [--from S] [--to S]
  nosmeas pkpk  [FILE|-] [--column C]
  nosmeas loop  FILE --ref REF --div DIV --lock LOCK --gear GEAR --threshold V
                --window-ps W [--hand-over K] [--early EARLY] [--from S] [--to S]
                [--table OUT]

FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames.
Signals are picked by their header name, e.g. v(ck). Times are in seconds.

  edges  crossing times, one a line, linear interpolation between samples, or
         with --cubic the cubic through the two samples either side
  freq   freq_hz = (n-1)/(t_last-t_first) over the rising crossings in the
         window after skipping the first K, and cycles = n-1
  phase  for every rising REF edge the nearest rising DIV edge, printed as
         "k t_ref_s error_ps" with error = t_div - t_ref (positive: DIV late)
  mean   time-weighted (trapezoid) mean over the window
  delay  for every rising TO edge in the window, the time since the latest
         rising FROM edge: delay_ps (mean), delay_min_ps, delay_max_ps, count
  pkpk   peak to peak of a list of numbers (one a line, or field C),
         '#' lines skipped
  loop   lock summary from REF, DIV and the LOCK and GEAR status nodes
         (high above the threshold, GEAR high in the tracking gear),
         sampled at each rising REF edge. A figure that depends on a lock or
         shift that never happened is replaced by a line starting with '#'.
         dj_pp_ps is the peak to peak over the tracking cycles after the
         first K (--hand-over, 0 by default), and hand_over_pp_ps over
         those K. --early samples the detector's decision at the falling REF edge
         after each rising one and adds it to the table.

Errors go to stderr with exit status 1, usage errors with exit status 2.
)";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Arguments {
public:
    Arguments(int argc, char** argv, const std::set<std::string>& options, const std::set<std::string>& flags)
    {
        for (int i = 2; i < argc; ++i) {
            const std::string word = argv[i];
            if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
                if (flags.count(word)) {
                    flags_.insert(word);
                } else if (options.count(word)) {
                    if (i + 1 >= argc)
                        throw UsageError(word + " needs a value");
                    values_[word] = argv[++i];
                } else {
                    throw UsageError("unknown option " + word);
                }
            } else {
                positional_.push_back(word);
            }
        }
    }

    const std::string& positional(size_t count, size_t index) const
    {
        if (positional_.size() != count)
            throw UsageError("expected " + std::to_string(count) + " arguments, found " +
                             std::to_string(positional_.size()));
        return positional_[index];
    }

    size_t positional_count() const { return positional_.size(); }
    bool flag(const std::string& name) const { return flags_.count(name) != 0; }
    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError(name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        double value = 0;
        if (!parse_number(text(name), value))
            throw UsageError(name + " needs a number, got '" + text(name) + "'");
        return value;
    }

    Window window() const
    {
        Window window;
        if (has("--from"))
            window.from = number("--from");
        if (has("--to"))
            window.to = number("--to");
        if (!(window.to > window.from))
            throw UsageError("--to must be later than --from");
        return window;
    }

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

Interpolation interpolation(const Arguments& arguments)
{
    return arguments.flag("--cubic") ? Interpolation::cubic : Interpolation::linear;
}

std::vector<double> rising_edges(const Record& record, const std::string& signal, double threshold,
                                 const Window& window = {})
{
    auto edges = crossings(record.time, record.column(signal), threshold, Edge::rising, window);
    if (edges.empty())
        throw std::runtime_error(record.path + ": " + signal + " never rises through " + std::to_string(threshold) +
                                 " V");
    return edges;
}

// COMMANDS

int run_edges(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--threshold", "--from", "--to"}, {"--falling", "--cubic"});
    const auto record = read_record(arguments.positional(2, 0));
    const std::string signal = arguments.positional(2, 1);
    const Edge edge = arguments.flag("--falling") ? Edge::falling : Edge::rising;

    const auto edges = crossings(record.time, record.column(signal), arguments.number("--threshold"), edge,
                                 arguments.window(), interpolation(arguments));
    if (edges.empty())
        throw std::runtime_error(record.path + ": no " + (edge == Edge::rising ? "rising" : "falling") +
                                 " crossing of " + signal + " in the window");
    for (double t : edges)
        std::printf("%.12e\n", t);
    return 0;
}

int run_freq(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--threshold", "--from", "--to", "--skip"}, {"--cubic"});
    const auto record = read_record(arguments.positional(2, 0));
    const std::string signal = arguments.positional(2, 1);

    int skip = 0;
    if (arguments.has("--skip")) {
        const double value = arguments.number("--skip");
        if (value < 0 || value != std::floor(value))
            throw UsageError("--skip needs a whole number of crossings");
        skip = int(value);
    }

    const auto edges = crossings(record.time, record.column(signal), arguments.number("--threshold"), Edge::rising,
                                 arguments.window(), interpolation(arguments));
    const auto result = frequency(edges, skip);
    std::printf("freq_hz = %.10e\n", result.hz);
    std::printf("cycles = %d\n", result.cycles);
    return 0;
}

int run_phase(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--threshold", "--from", "--to"}, {});
    const auto record = read_record(arguments.positional(3, 0));
    const double threshold = arguments.number("--threshold");

    const auto reference = rising_edges(record, arguments.positional(3, 1), threshold, arguments.window());
    const auto divided = rising_edges(record, arguments.positional(3, 2), threshold);
    for (const auto& sample : phase_errors(reference, divided, record.begin(), record.end()))
        std::printf("%d %.12e %.6f\n", sample.k, sample.t_ref, sample.error * 1e12);
    return 0;
}

int run_mean(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--from", "--to"}, {});
    const auto record = read_record(arguments.positional(2, 0));
    const double value = mean(record.time, record.column(arguments.positional(2, 1)), arguments.window());
    std::printf("mean = %.10e\n", value);
    return 0;
}

int run_delay(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--threshold", "--from", "--to"}, {});
    const auto record = read_record(arguments.positional(3, 0));
    const double threshold = arguments.number("--threshold");

    const auto from = rising_edges(record, arguments.positional(3, 1), threshold);
    const auto to = rising_edges(record, arguments.positional(3, 2), threshold, arguments.window());
    const auto summary = summarize_delays(delays(from, to));
    std::printf("delay_ps = %.6f\n", summary.mean * 1e12);
    std::printf("delay_min_ps = %.6f\n", summary.min * 1e12);
    std::printf("delay_max_ps = %.6f\n", summary.max * 1e12);
    std::printf("count = %d\n", summary.count);
    return 0;
}

int run_pkpk(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--column"}, {});
    if (arguments.positional_count() > 1)
        throw UsageError("pkpk takes at most one file");

    int column = 0;
    if (arguments.has("--column")) {
        const double value = arguments.number("--column");
        if (value < 1 || value != std::floor(value))
            throw UsageError("--column counts fields from 1");
        column = int(value);
    }

    std::vector<double> values;
    const std::string source = arguments.positional_count() ? arguments.positional(1, 0) : "-";
    if (source == "-") {
        values = read_numbers(std::cin, "stdin", column);
    } else {
        std::ifstream input(source);
        if (!input)
            throw std::runtime_error(source + ": cannot open file");
        values = read_numbers(input, source, column);
    }
    std::printf("pkpk = %.10g\n", peak_to_peak(values));
    return 0;
}

int run_loop(int argc, char** argv)
{
    const Arguments arguments(argc, argv,
                              {"--ref", "--div", "--lock", "--gear", "--threshold", "--window-ps", "--from", "--to",
                               "--table", "--early", "--hand-over"},
                              {});
    const auto record = read_record(arguments.positional(1, 0));
    const double threshold = arguments.number("--threshold");
    const double window = arguments.number("--window-ps") * 1e-12;
    if (!(window > 0))
        throw UsageError("--window-ps must be positive");
    int hand_over = 0;
    if (arguments.has("--hand-over")) {
        const double value = arguments.number("--hand-over");
        if (value < 0 || value != std::floor(value) || value > 1e6)
            throw UsageError("--hand-over needs a whole number of cycles");
        hand_over = int(value);
    }

    const auto& lock = record.column(arguments.text("--lock"));
    const auto& gear = record.column(arguments.text("--gear"));
    const auto reference = rising_edges(record, arguments.text("--ref"), threshold, arguments.window());
    const auto divided = rising_edges(record, arguments.text("--div"), threshold);

    std::vector<LoopCycle> cycles;
    for (const auto& sample : phase_errors(reference, divided, record.begin(), record.end()))
        cycles.push_back({sample, sample_at(record.time, lock, sample.t_ref) > threshold,
                          sample_at(record.time, gear, sample.t_ref) > threshold, std::nullopt});

    // DECISIONS
    // The logic retimes the detector on the falling reference edge, so that is where it is read.
    if (arguments.has("--early")) {
        const auto& early = record.column(arguments.text("--early"));
        const auto falling = crossings(record.time, record.column(arguments.text("--ref")), threshold, Edge::falling);
        for (auto& cycle : cycles) {
            const auto next = std::upper_bound(falling.begin(), falling.end(), cycle.phase.t_ref);
            if (next == falling.end())
                throw std::runtime_error(record.path + ": no falling reference edge after the one at " +
                                         std::to_string(cycle.phase.t_ref) + " s, so its decision is unknown");
            cycle.early = sample_at(record.time, early, *next) > threshold;
        }
    }
    const auto summary = summarize(cycles, window, hand_over);

    // TABLE
    if (arguments.has("--table")) {
        const std::string path = arguments.text("--table");
        std::FILE* table = std::fopen(path.c_str(), "w");
        if (!table)
            throw std::runtime_error(path + ": cannot write table");
        const bool decisions = arguments.has("--early");
        std::fprintf(table, decisions ? "# k t_ref_s error_ps lock gear early\n" : "# k t_ref_s error_ps lock gear\n");
        for (const auto& cycle : cycles) {
            std::fprintf(table, "%d %.12e %.6f %d %d", cycle.phase.k, cycle.phase.t_ref, cycle.phase.error * 1e12,
                         int(cycle.lock), int(cycle.gear));
            if (cycle.early)
                std::fprintf(table, " %d", int(*cycle.early));
            std::fprintf(table, "\n");
        }
        if (std::fclose(table) != 0)
            throw std::runtime_error(path + ": write failed");
    }

    // SUMMARY
    std::printf("cycles = %d\n", summary.cycles);
    if (summary.lock_cycle)
        std::printf("lock_cycle = %d\n", *summary.lock_cycle);
    else
        std::printf("# lock never asserted\n");
    if (summary.shift_cycle) {
        std::printf("shift_cycle = %d\n", *summary.shift_cycle);
        std::printf("tracking_cycles = %d\n", summary.tracking_cycles);
    } else {
        std::printf("# gear never shifted to tracking\n");
    }
    std::printf("lock_cycles = %d\n", summary.lock_cycles);
    if (summary.shift_cycle)
        std::printf("dj_cycles = %d\n", summary.dj_cycles);
    if (summary.dj_pp)
        std::printf("dj_pp_ps = %.6f\n", *summary.dj_pp * 1e12);
    else if (summary.shift_cycle)
        std::printf("# fewer than 2 tracking cycles after the hand-over, no dj_pp_ps\n");
    if (summary.hand_over_pp)
        std::printf("hand_over_pp_ps = %.6f\n", *summary.hand_over_pp * 1e12);
    else if (summary.shift_cycle && hand_over > 0)
        std::printf("# fewer than 2 hand-over cycles, no hand_over_pp_ps\n");
    std::printf("error_final_ps = %.6f\n", summary.error_final * 1e12);
    return 0;
}

}

int main(int argc, char** argv)
{
    const std::map<std::string, int (*)(int, char**)> commands = {
        {"edges", run_edges}, {"freq", run_freq}, {"phase", run_phase},
        {"mean", run_mean},   {"pkpk", run_pkpk}, {"loop", run_loop},
        {"delay", run_delay},
    };

    if (argc < 2 || std::string(argv[1]) == "-h" || std::string(argv[1]) == "--help") {
        std::fputs(usage_text, argc < 2 ? stderr : stdout);
        return argc < 2 ? 2 : 0;
    }
    const auto command = commands.find(argv[1]);
    if (command == commands.end()) {
        std::fprintf(stderr, "nosmeas: unknown command '%s'\n\n%s", argv[1], usage_text);
        return 2;
    }

    try {
        const int status = command->second(argc, argv);
        if (std::fflush(stdout) != 0) {
            std::fprintf(stderr, "nosmeas: cannot write output\n");
            return 1;
        }
        return status;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "nosmeas %s: %s\n\n%s", argv[1], error.what(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "nosmeas %s: error: %s\n", argv[1], error.what());
        return 1;
    }
}
