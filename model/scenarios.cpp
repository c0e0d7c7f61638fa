#include "scenarios.hpp"

#include "loop.hpp"
#include "registers.hpp"
#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <limits>
#include <map>
#include <memory>
#include <optional>
#include <utility>
#include <vector>

namespace nosgear {

namespace {

const std::set<std::string> common_keys = {
    "seed", "dco_jitter_ps", "ref_jitter_ps", "bbpd_noise_ps", "ref_mhz", "ref_step_ps", "ref_step_at_ns",
    "ref_pm_ps", "ref_pm_mhz", "dco_scale", "dco_scale_at_ns", "drift_ppm_per_us", "restart_offset_ps",
    "logic_delay_ps", "illegal_n", "illegal_at_ns", "shift_disable", "cycles", "record", "noise", "noise_only",
    "ref_floor_dbc",
};

// Registers that relock, cold and the noise scenarios write after reset when a key names them
struct RegisterKey {
    const char* key;
    int address;
    long low;
    long high;
};
const RegisterKey register_keys[] = {
    {"lock_window", lock_window_register, 16, 128}, {"run_max", run_max_register, 0, 255},
    {"loss_blocks", loss_blocks_register, 1, 255},  {"shift_delay", shift_delay_register, 0, 255},
    {"kp_wide", kp_wide_register, 0, 255},          {"ki_wide", ki_wide_register, 0, 4095},
    {"kp_track", kp_track_register, 0, 255},        {"ki_track", ki_track_register, 0, 4095},
    {"kp_pull", kp_pull_register, 0, 255},          {"ki_pull", ki_pull_register, 0, 4095},
    {"run_max_track", run_max_track_register, 0, 255},
    {"band_step", band_step_register, 0, 192},      {"scale_n16", scale_control_register, 0, 255},
};

std::set<std::string> with_common(std::set<std::string> names)
{
    names.insert(common_keys.begin(), common_keys.end());
    return names;
}

std::set<std::string> with_registers(std::set<std::string> names)
{
    for (const auto& entry : register_keys)
        names.insert(entry.key);
    return with_common(names);
}

std::vector<std::pair<int, int>> register_writes(const Keys& keys)
{
    std::vector<std::pair<int, int>> writes;
    for (const auto& entry : register_keys)
        if (keys.has(entry.key))
            writes.push_back({entry.address, int(keys.whole(entry.key, 0, entry.low, entry.high))});
    return writes;
}

// NOISE
// noise=1 takes every source from the fit, and noise_only=NAME[,NAME...] only the named ones:
// a DCO group of the fit, reference or detector. The hooks dco_jitter_ps, ref_jitter_ps and
// bbpd_noise_ps add to them in power.
struct NoiseLevels {
    double reference_ps = 0;
    DcoNoise dco;
    double detector_ps = 0;
};

// rms of white phase noise with a floor of floor_dbc (L, dBc/Hz) from 0 to half the rate
double reference_rms_ps(double floor_dbc, double ref_hz)
{
    const double pi = 3.14159265358979323846;
    const double phase_variance = 2 * std::pow(10.0, floor_dbc / 10) * ref_hz / 2;
    return std::sqrt(phase_variance) / (2 * pi * ref_hz) * 1e12;
}

NoiseLevels noise_levels(const Fit& fit, const Keys& keys, bool noise_default, double ref_hz)
{
    NoiseLevels levels;
    const bool only = keys.has("noise_only");
    const bool on = keys.whole("noise", noise_default || only, 0, 1);
    if (only && !on)
        throw UsageError("noise_only needs the noise on");

    const double hook_reference = keys.number("ref_jitter_ps", 0);
    const double hook_dco = keys.number("dco_jitter_ps", 0);
    const double hook_detector = keys.number("bbpd_noise_ps", 0);
    if (hook_reference < 0 || hook_dco < 0 || hook_detector < 0)
        throw UsageError("noise keys take an rms value, zero or more");
    levels.reference_ps = hook_reference;
    levels.dco.jitter_ps = hook_dco;
    levels.detector_ps = hook_detector;
    if (!on)
        return levels;

    if (!fit.dco_noise_f0_hz || !fit.bbpd_noise_fs)
        throw std::runtime_error("a run with noise needs dco_noise_f0_hz, dco_noise and bbpd_noise_fs in the fit");

    std::set<std::string> names;
    for (const auto& group : fit.dco_noise)
        names.insert(group.name);
    names.insert("reference");
    names.insert("detector");
    std::set<std::string> chosen = names;
    if (only) {
        chosen.clear();
        std::string list = keys.text("noise_only", "") + ",";
        for (size_t start = 0, comma; (comma = list.find(',', start)) != std::string::npos; start = comma + 1) {
            const std::string name = list.substr(start, comma - start);
            if (!names.count(name))
                throw UsageError("noise_only: '" + name + "' is neither a DCO group of the fit nor reference or detector");
            chosen.insert(name);
        }
    }

    double white_fs2 = 0;
    for (const auto& group : fit.dco_noise)
        if (chosen.count(group.name)) {
            white_fs2 += group.white_fs * group.white_fs;
            levels.dco.flicker_hm1 += group.hm1;
        }
    levels.dco.white_ps = std::sqrt(white_fs2) * 1e-3;
    levels.dco.white_period_ps = 1e12 / *fit.dco_noise_f0_hz;
    if (chosen.count("reference"))
        levels.reference_ps = std::hypot(hook_reference, reference_rms_ps(keys.number("ref_floor_dbc", -160), ref_hz));
    if (chosen.count("detector"))
        levels.detector_ps = std::hypot(hook_detector, *fit.bbpd_noise_fs * 1e-3);
    return levels;
}

// A scenario's own noise default, and the reference PM it sets in place of the keys
struct RunOptions {
    bool noise_default = false;
    std::optional<double> modulation_ps;
    std::optional<double> modulation_hz;
};

// Figures are held back until the scenario ends, so a run that fails prints none.
std::string figures;

void print(const char* name, double value)
{
    char line[160];
    std::snprintf(line, sizeof line, "%s = %.8g\n", name, value);
    figures += line;
}

void note(const char* text)
{
    figures += std::string("# ") + text + "\n";
}

// RUN
// The loop with the keys that every scenario shares: noise, reference modulation, DCO
// scale and drift, an illegal level write, and the per-cycle record.
class Run {
public:
    Run(const Fit& fit, const DcoTable& table, const Keys& keys, bool restarts, const RunOptions& options = {})
        : fit_(fit), table_(table)
    {
        if (restarts && fit.dco_start.empty())
            throw std::runtime_error("this scenario restarts the ring and needs dco_start lines in the fit");
        if (restarts && !fit.divider_restart_cycles)
            throw std::runtime_error("this scenario restarts the ring and needs divider_restart_cycles in the fit");

        LoopSettings settings;
        settings.reference.period_ps = 1e6 / keys.number("ref_mhz", 250);
        if (!(settings.reference.period_ps > 0))
            throw UsageError("ref_mhz must be positive");
        settings.reference.delay_ps = fit.refrx_delay_ps;
        settings.reference.step_ps = keys.number("ref_step_ps", 0);
        settings.reference.step_at_ps = keys.number("ref_step_at_ns", 0) * 1e3;
        settings.reference.modulation_ps = options.modulation_ps.value_or(keys.number("ref_pm_ps", 0));
        settings.reference.modulation_hz = options.modulation_hz.value_or(keys.number("ref_pm_mhz", 0) * 1e6);
        settings.restart_offset_ps = keys.number("restart_offset_ps", 0);
        settings.logic_delay_ps = keys.number("logic_delay_ps", 0);
        if (!(settings.logic_delay_ps >= 0 && settings.logic_delay_ps <= 1000))
            throw UsageError("logic_delay_ps runs from 0 to 1000");
        if (settings.logic_delay_ps >= settings.reference.period_ps / 2)
            throw UsageError("logic_delay_ps must be below half the reference period");
        settings.seed = std::uint64_t(keys.whole("seed", 1, 0, std::numeric_limits<int>::max()));

        levels_ = noise_levels(fit, keys, options.noise_default, 1e12 / settings.reference.period_ps);
        settings.reference.jitter_ps = levels_.reference_ps;
        settings.dco = levels_.dco;
        settings.bbpd_noise_ps = levels_.detector_ps;
        noise_ = levels_.reference_ps > 0 || levels_.dco.jitter_ps > 0 || levels_.dco.white_ps > 0 ||
                 levels_.dco.flicker_hm1 > 0 || levels_.detector_ps > 0;

        loop_ = std::make_unique<Loop>(fit_, table_, settings);
        loop_->set_drift(keys.number("drift_ppm_per_us", 0));

        if (keys.has("dco_scale")) {
            scale_ = keys.number("dco_scale", 1);
            if (!(scale_ > 0))
                throw UsageError("dco_scale must be positive");
            scale_at_ps_ = keys.number("dco_scale_at_ns", 0) * 1e3;
        }
        if (keys.has("illegal_n")) {
            illegal_n_ = int(keys.whole("illegal_n", 0, 0, 31));
            illegal_at_ps_ = keys.number("illegal_at_ns", 0) * 1e3;
        }
        if (keys.has("record")) {
            const std::string path = keys.text("record", "");
            record_ = std::fopen(path.c_str(), "w");
            if (!record_)
                throw std::runtime_error(path + ": cannot write the record");
            std::fprintf(record_, "# cycle t_ns error_ps early band fine lock gear n state\n");
        }
    }

    ~Run()
    {
        if (record_)
            std::fclose(record_);
    }

    Loop& loop() { return *loop_; }
    bool noise() const { return noise_; }
    const NoiseLevels& levels() const { return levels_; }
    bool reg_error_seen() const { return reg_error_seen_; }

    // Cycles from `from` go to the record, numbered from `label`.
    void record_from(long from, long label)
    {
        record_start_ = from;
        record_label_ = label;
    }

    const Cycle& step()
    {
        const double t_ps = loop_->next_rise_ps();
        if (scale_ && t_ps >= scale_at_ps_) {
            loop_->set_dco_scale(*scale_);
            scale_.reset();
        }
        if (illegal_n_ && t_ps >= illegal_at_ps_) {
            loop_->write(level_register, level_word(*illegal_n_, 0));
            illegal_n_.reset();
        }

        const Cycle& cycle = loop_->step();
        reg_error_seen_ = reg_error_seen_ || cycle.reg_error;
        if (record_ && cycle.cycle >= record_start_)
            std::fprintf(record_, "%ld %.6f %.4f %d %d %d %d %d %d %d\n", cycle.cycle - record_start_ + record_label_,
                         cycle.t_ps * 1e-3, cycle.error_ps, int(cycle.early), cycle.band, cycle.fine, int(cycle.lock),
                         int(cycle.gear), cycle.modulus, cycle.state);
        return cycle;
    }

    // Releases reset a quarter period before the next rising edge and returns that time.
    double release_reset()
    {
        const double t_ps = loop_->next_rise_ps() - loop_->period_ps() / 4;
        loop_->set_reset(false);
        return t_ps;
    }

    // Writes the level with the preset held, then places the ring on the preset codes with
    // the divided edge on the reference edge two cycles on, where the filter takes over.
    void preset_level(int n, int slot, double ref_mhz)
    {
        const auto [band, level] = table_.codes_for(1e6 / ref_mhz / n);
        loop_->preset(band, level);
        loop_->write(level_register, level_word(n, slot));
        step();
        loop_->force_ring(band, level / 16, n, loop_->next_cycle() + 1, 0);
        loop_->preset(band, level);
        step();
        loop_->preset(band, level);
        loop_->follow_logic();
        step();
    }

    // Steps until the phase error has held within 10 ps for 32 cycles from `from` and lock has
    // been asserted for `hold` cycles after that, or until `limit` cycles have run. Gives the
    // cycle that ends the 32 only when lock was also held: a phase that settles while lock is
    // never asserted is no lock.
    std::optional<long> settle(long from, long limit, long hold)
    {
        std::optional<long> settled = settle_cycle(loop_->history(), from);
        long locked_cycles = 0;
        for (long k = 0; k < limit; ++k) {
            const Cycle& cycle = step();
            if (!settled)
                settled = settle_cycle(loop_->history(), std::max(from, cycle.cycle - 31));
            locked_cycles = cycle.lock ? locked_cycles + 1 : 0;
            if (settled && locked_cycles >= hold)
                return settled;
        }
        return std::nullopt;
    }

private:
    const Fit& fit_;
    DcoTable table_;
    std::unique_ptr<Loop> loop_;
    NoiseLevels levels_;
    bool noise_ = false;
    std::optional<double> scale_;
    double scale_at_ps_ = 0;
    std::optional<int> illegal_n_;
    double illegal_at_ps_ = 0;
    bool reg_error_seen_ = false;
    std::FILE* record_ = nullptr;
    long record_start_ = 0;
    long record_label_ = 0;
};

// Settling time from t_from_ps, or the run's length from there when it never settled.
double settle_ns(Run& run, const std::optional<long>& settled, double t_from_ps)
{
    const auto& history = run.loop().history();
    const double end_ps = settled ? history[*settled].t_ps : history.back().t_ps + run.loop().period_ps();
    return (end_ps - t_from_ps) * 1e-3;
}

std::optional<long> first_lock(const std::vector<Cycle>& history, long from)
{
    for (long k = from; k < long(history.size()); ++k)
        if (history[k].lock)
            return k;
    return std::nullopt;
}

void print_common(Run& run, const DcoTable& table)
{
    const Cycle& last = run.loop().history().back();
    print("band", last.band);
    print("fine", last.fine);
    print("n", last.modulus);
    print("lock", last.lock);
    print("gear", last.gear);
    print("cal_fail", last.cal_fail);
    print("state", last.state);
    print("band_step", last.band_step);
    print("reg_error", run.reg_error_seen());
    print("metastable_cycles", double(run.loop().metastable_cycles()));
    print("bands_interpolated", table.interpolated_bands());
    print("model_cycles", double(run.loop().history().size()));
    print("noise", run.noise());
}

// Two register writes a cycle are not possible, so each write takes its own edge.
void write_and_step(Run& run, int address, int data)
{
    run.loop().write(address, data);
    run.step();
}

// Reset is released before cycle 1, the synchroniser lets the core out at cycle 2, and the
// first write is taken at cycle 3.
double start(Run& run)
{
    run.step();
    const double released_ps = run.release_reset();
    run.step();
    run.step();
    return released_ps;
}


// NOISE SCENARIO SET-UP
// The wide gear is measured with its gains written into the tracking registers, because
// the sequencer shifts to the tracking gear after lock and no register holds the wide gear.
std::vector<std::pair<int, int>> gear_writes(const Keys& keys)
{
    auto writes = register_writes(keys);
    const std::string gear = keys.text("gear", "track");
    if (gear == "wide") {
        if (keys.has("kp_track") || keys.has("ki_track"))
            throw UsageError("gear=wide runs the wide gains in the tracking registers, so kp_track and ki_track are not taken");
        writes.push_back({kp_track_register, int(keys.whole("kp_wide", kp_wide_reset, 0, 255))});
        writes.push_back({ki_track_register, int(keys.whole("ki_wide", ki_wide_reset, 0, 4095))});
    } else if (gear != "track") {
        throw UsageError("gear is track or wide");
    }
    if (keys.has("shift_disable"))
        writes.push_back({gear_control_register, int(keys.whole("shift_disable", 0, 0, 1))});
    return writes;
}

// Reset, the register writes, and a lock at N from a preset as in relock's preset start.
// Steps until lock is asserted in the tracking gear and then settle_cycles more.
bool lock_from_preset(Run& run, int n, double ref_mhz, const std::vector<std::pair<int, int>>& writes, long settle)
{
    start(run);
    for (const auto& [address, data] : writes)
        write_and_step(run, address, data);
    run.preset_level(n, 0, ref_mhz);

    bool tracking = false;
    for (long k = 0; k < 4000 && !tracking; ++k) {
        const Cycle& cycle = run.step();
        tracking = cycle.lock && cycle.gear;
    }
    if (!tracking)
        return false;
    for (long k = 0; k < settle; ++k)
        run.step();
    return true;
}

// Cycles of a measurement. The output phase is the divided rising edge against the ideal
// grid of reference edges, so it holds the phase of the DCO edge that made it.
struct Window {
    std::vector<long> cycle;
    std::vector<double> output_ps;
    std::vector<double> error_ps;
    std::vector<bool> early;
    long lock_losses = 0;          // falls of lock
    long unlocked_cycles = 0;
    long missing_edges = 0;        // cycles without a divided edge within a reference period
};

Window measure(Run& run, long cycles)
{
    Window window;
    const double period_ps = run.loop().period_ps();
    bool locked = run.loop().history().back().lock;
    for (long k = 0; k < cycles; ++k) {
        const Cycle& cycle = run.step();
        if (!std::isfinite(cycle.error_ps))
            ++window.missing_edges;
        window.cycle.push_back(cycle.cycle);
        window.output_ps.push_back(cycle.t_ps + cycle.error_ps - double(cycle.cycle) * period_ps);
        window.error_ps.push_back(cycle.error_ps);
        window.early.push_back(cycle.early);
        if (locked && !cycle.lock)
            ++window.lock_losses;
        if (!cycle.lock)
            ++window.unlocked_cycles;
        locked = cycle.lock;
    }
    return window;
}

// Standard deviation, or NaN when a value is missing
double deviation(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value;
    const double mean = sum / double(values.size());
    double squares = 0;
    for (double value : values)
        squares += (value - mean) * (value - mean);
    return std::sqrt(squares / double(values.size()));
}

void print_noise_levels(const Run& run)
{
    const NoiseLevels& levels = run.levels();
    print("ref_noise_ps", levels.reference_ps);
    print("dco_jitter_ps", levels.dco.jitter_ps);
    print("dco_white_fs", levels.dco.white_ps * 1e3);
    print("dco_flicker_hm1", levels.dco.flicker_hm1);
    print("bbpd_noise_fs", levels.detector_ps * 1e3);
}

std::FILE* open_curve(const Keys& keys)
{
    if (!keys.has("curve"))
        return nullptr;
    const std::string path = keys.text("curve", "");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error(path + ": cannot write the curve");
    return file;
}

void close_curve(std::FILE* file, const Keys& keys)
{
    if (file && std::fclose(file) != 0)
        throw std::runtime_error(keys.text("curve", "") + ": cannot write the curve");
}

}

std::string take_figures()
{
    std::string text;
    text.swap(figures);
    return text;
}

// RELOCK

int run_relock(const Fit& fit, const Keys& keys)
{
    keys.allow_only(with_registers({"hold_cycles", "preset_start", "shift_disable_at"}));
    const DcoTable table(fit.points);
    Run run(fit, table, keys, true);
    const long limit = keys.whole("cycles", 4000, 64, 10000000);
    const long hold = keys.whole("hold_cycles", 256, 1, 100000);
    const bool shift_disable = keys.whole("shift_disable", 0, 0, 1);
    const bool preset_start = keys.whole("preset_start", 0, 0, 1);
    const std::string shift_disable_at = keys.text("shift_disable_at", "reset");
    if (shift_disable_at != "reset" && shift_disable_at != "hop")
        throw UsageError("shift_disable_at is reset or hop");
    const double ref_mhz = keys.number("ref_mhz", 250);
    const auto& history = run.loop().history();

    const double released_ps = start(run);
    for (const auto& [address, data] : register_writes(keys))
        write_and_step(run, address, data);
    if (shift_disable && shift_disable_at == "reset")
        write_and_step(run, gear_control_register, 1);

    // LOCK AT 16, SLOT 0
    const long first = long(history.size());
    if (preset_start)
        run.preset_level(16, 0, ref_mhz);
    const auto settled_16 = run.settle(first, limit, hold);
    print("level_16_ns", settle_ns(run, settled_16, released_ps));

    // LOCK AT 12, SLOT 1
    const long write_12 = long(history.size());
    const double write_12_ps = run.loop().next_rise_ps();
    if (preset_start)
        run.preset_level(12, 1, ref_mhz);
    else
        write_and_step(run, level_register, level_word(12, 1));
    const auto settled_12 = run.settle(write_12, limit, hold);
    print("level_12_ns", settle_ns(run, settled_12, write_12_ps));
    print("write_12_at_ns", write_12_ps * 1e-3);
    print("preset_start", preset_start);

    if (!settled_16 || !settled_12 || !history.back().lock) {
        print_common(run, table);
        std::fprintf(stderr, "nosgear_model relock: the locks before the hop did not settle, so no hop was made\n");
        return 3;
    }

    // HOP 12 TO 16 FROM STORED CODES
    // With shift_disable_at=hop the levels are stored with shifting on, and shifting is
    // disabled just before the hop.
    if (shift_disable && shift_disable_at == "hop")
        write_and_step(run, gear_control_register, 1);
    const long hop = long(history.size());
    const double hop_ps = run.loop().next_rise_ps();
    write_and_step(run, level_register, level_word(16, 0));
    const auto settled = run.settle(hop, limit, 64);

    double peak_ps = 0;
    const long end = settled ? *settled : long(history.size());
    for (long k = hop; k < end; ++k)
        if (std::isfinite(history[k].error_ps))
            peak_ps = std::max(peak_ps, std::abs(history[k].error_ps));

    print("relock_ns", settle_ns(run, settled, hop_ps));
    print("hop_at_ns", hop_ps * 1e-3);
    print("locked", settled.has_value());
    print("shift_disable", shift_disable);
    if (shift_disable)
        note(shift_disable_at == "reset" ? "shifting disabled from reset, before the levels were stored"
                                         : "shifting disabled just before the hop");
    print("relock_peak_error_ps", peak_ps);
    if (const auto lock = first_lock(history, hop + 1))
        print("relock_lock_ns", (history[*lock].t_ps - hop_ps) * 1e-3);
    else
        note("lock not asserted after the hop");
    print_common(run, table);
    return 0;
}

// COLD

int run_cold(const Fit& fit, const Keys& keys)
{
    keys.allow_only(with_registers({"n", "place", "band", "run_on"}));
    const int n = int(keys.whole("n", 16, 8, 16));
    const double target_period_ps = 1e6 / keys.number("ref_mhz", 250) / n;

    // TABLE PLACED ON THE TARGET
    // Without place the table stays as fitted, which is how a target outside the range is set.
    DcoTable table(fit.points);
    int band = table.lowest_band();
    for (int b = table.lowest_band(); b <= table.highest_band(); ++b)
        if (std::abs(table.period_ps(b, 96) - target_period_ps) < std::abs(table.period_ps(band, 96) - target_period_ps))
            band = b;
    band = int(keys.whole("band", band, table.lowest_band(), table.highest_band()));
    double scale = 1;
    if (keys.has("place")) {
        const double place = keys.number("place", 0.5);
        if (place < 0 || place > 1)
            throw UsageError("place runs from 0 (fine code 0) to 1 (fine code 192)");
        scale = table.period_ps(band, place * DcoTable::fine_top) / target_period_ps;
        table.scale(scale);
        print("place", place);
    }

    Run run(fit, table, keys, true);
    const long limit = keys.whole("cycles", 4000, 64, 10000000);
    const bool shift_disable = keys.whole("shift_disable", 0, 0, 1);
    const auto& history = run.loop().history();

    const double released_ps = start(run);
    for (const auto& [address, data] : register_writes(keys))
        write_and_step(run, address, data);
    if (shift_disable)
        write_and_step(run, gear_control_register, 1);
    if (n != 16)
        write_and_step(run, level_register, level_word(n, 0));
    const auto settled = run.settle(0, limit, 64);

    print("cold_lock_ns", settle_ns(run, settled, released_ps));
    print("locked", settled.has_value());
    const auto lock = first_lock(history, 0);
    if (lock) {
        print("lock_ns", (history[*lock].t_ps - released_ps) * 1e-3);
        print("band_step_calibrated", history[*lock].band_step);
    } else {
        note("lock never asserted");
    }

    // RUN ON
    // Cycles after settling, for a drift through a rail. Lock that falls after it was first
    // asserted is counted.
    const long run_on = keys.whole("run_on", 0, 0, 10000000);
    const long run_on_from = long(history.size());
    for (long k = 0; k < run_on; ++k)
        run.step();
    if (run_on > 0 && lock) {
        long drops = 0;
        for (long k = *lock + 1; k < long(history.size()); ++k)
            drops += history[k - 1].lock && !history[k].lock;
        print("lock_drops", double(drops));
        print("band_moves", double(std::abs(history.back().band - history[run_on_from - 1].band)));
    }
    print("target_band", band);
    print("table_scale", scale);
    print("restart_offset_taken_ps", run.loop().logic().restart_offset_ps());

    // KP dt of both gears at the reset gains, from the logic's gain scale and the table's
    // phase step of one fine LSB at the codes in force
    const Cycle& last = history.back();
    const int code = std::min(last.fine, DcoTable::fine_top - 1);
    const double dt_ps = n * (table.period_ps(last.band, code + 1) - table.period_ps(last.band, code));
    const double gain = run.loop().logic().gain_scale() / 64.0;
    print("dt_ps", dt_ps);
    print("kp_track_dt_ps", kp_track_reset / 16.0 * gain * dt_ps);
    print("kp_wide_dt_ps", kp_wide_reset / 16.0 * gain * dt_ps);
    print_common(run, table);
    return 0;
}

// STEP

int run_step(const Fit& fit, const Keys& keys)
{
    keys.allow_only(with_common({"band", "preset_fine", "kp_wide", "ki_wide", "kp_track", "ki_track", "kp_pull",
                                 "ki_pull", "lock_window", "band_scale", "n", "start_error_ps", "first_cycle",
                                 "shift_delay"}));
    const DcoTable table(fit.points);
    Run run(fit, table, keys, false);
    const long limit = keys.whole("cycles", 200, 1, 10000000);
    const int band = int(keys.whole("band", 32, 0, 63));
    const int preset_fine = int(keys.whole("preset_fine", 1536, 0, 3072));
    const int n = int(keys.whole("n", 16, 8, 16));
    const double start_error_ps = keys.number("start_error_ps", 0);
    const long first_cycle = keys.whole("first_cycle", 0, 0, 10000000);
    const auto& history = run.loop().history();

    struct Write {
        const char* key;
        int address;
        long high;
    };
    const Write writes[] = {
        {"lock_window", lock_window_register, 255}, {"shift_delay", shift_delay_register, 255},
        {"kp_wide", kp_wide_register, 255},
        {"ki_wide", ki_wide_register, 4095},        {"kp_track", kp_track_register, 255},
        {"ki_track", ki_track_register, 4095},      {"kp_pull", kp_pull_register, 255},
        {"ki_pull", ki_pull_register, 4095},        {"shift_disable", gear_control_register, 1},
    };
    std::vector<std::pair<int, int>> setup;
    for (const auto& write : writes)
        if (keys.has(write.key))
            setup.push_back({write.address, int(keys.whole(write.key, 0, 0, write.high))});
    if (keys.has("band_scale")) {
        for (int group = 0; group < 8; ++group)
            setup.push_back({band_scale_register + group, int(keys.whole("band_scale", 0, 0, 255))});
        setup.push_back({scale_control_register, 0x8000 | scale_n16_reset});
    }
    setup.push_back({level_register, level_word(n, 0)});

    // The preset is held from the reset release through cycle 0, so the sequencer never
    // starts a search and the writes start nothing. Cycle 0 gives the filter its first
    // decision. The ring runs at the preset codes from the start, placed so that the divided
    // edge of cycle 0 is start_error_ps late, and the logic's codes take over there.
    // One more edge is taken with the preset held after the writes, as the loop bench's set-up
    // does, because the sigma-delta's residue at cycle 0 depends on the count of edges since
    // reset and sets the code of the first cycles.
    const long zero = 4 + long(setup.size());
    run.loop().force_ring(band, preset_fine / 16, n, zero, start_error_ps);
    run.record_from(zero, first_cycle);

    run.step();
    run.release_reset();
    for (int k = 1; k <= 2; ++k) {
        run.loop().preset(band, preset_fine);
        run.step();
    }
    for (const auto& [address, data] : setup) {
        run.loop().preset(band, preset_fine);
        run.loop().write(address, data);
        run.step();
    }
    run.loop().preset(band, preset_fine);
    run.step();
    run.loop().preset(band, preset_fine);
    run.loop().follow_logic();
    for (long k = 0; k < limit; ++k)
        run.step();

    print("cycles", double(limit));
    print("error_start_ps", history[zero].error_ps);
    if (const auto lock = first_lock(history, zero))
        print("lock_cycle", double(*lock - zero + first_cycle));
    else
        note("lock never asserted");
    long shift = -1;
    for (long k = zero; k < long(history.size()) && shift < 0; ++k)
        if (history[k].gear)
            shift = k;
    if (shift >= 0)
        print("shift_cycle", double(shift - zero + first_cycle));
    else
        note("gear never shifted to tracking");
    if (const auto settled = settle_cycle(history, zero))
        print("settle_cycle", double(*settled - zero + first_cycle));
    else
        note("phase error never held within 10 ps for 32 cycles");
    print("error_final_ps", history.back().error_ps);
    print_common(run, table);
    return 0;
}

// JITTER

int run_jitter(const Fit& fit, const Keys& keys)
{
    keys.allow_only(with_registers({"n", "gear", "settle_cycles", "segment", "rj_low_mhz", "rj_high_mhz", "curve"}));
    const DcoTable table(fit.points);
    Run run(fit, table, keys, false, RunOptions{true, {}, {}});
    const int n = int(keys.whole("n", 16, 8, 16));
    const long cycles = keys.whole("cycles", 32768, 256, 10000000);
    const long settle = keys.whole("settle_cycles", 1024, 0, 10000000);
    const long segment = keys.whole("segment", 4096, 16, cycles);
    const double ref_mhz = keys.number("ref_mhz", 250);
    const double low_hz = keys.number("rj_low_mhz", 1) * 1e6;
    const double high_hz = keys.number("rj_high_mhz", ref_mhz / 2) * 1e6;
    if ((segment & (segment - 1)) != 0)
        throw UsageError("segment must be a power of two");
    if (!(low_hz >= 0 && high_hz > low_hz))
        throw UsageError("rj_low_mhz must lie below rj_high_mhz");
    const auto writes = gear_writes(keys);

    if (!lock_from_preset(run, n, ref_mhz, writes, settle)) {
        print("locked", 0);
        note("lock in the tracking gear never came, so nothing was measured");
        print_common(run, table);
        return 0;
    }
    const Window window = measure(run, cycles);
    print("locked", 1);
    print("lock_losses", double(window.lock_losses));
    print("missing_edges", double(window.missing_edges));

    // SPECTRUM OF THE OUTPUT PHASE
    // A run without noise gives the deterministic jitter of the sigma-delta and the limit
    // cycle, which is printed under its own name.
    if (window.missing_edges == 0) {
        const double rate_hz = ref_mhz * 1e6;
        const double bin_hz = rate_hz / double(segment);
        const auto density = welch(window.output_ps, rate_hz, size_t(segment));
        const double jitter_ps = std::sqrt(band_power(density, bin_hz, low_hz, high_hz));
        print(run.noise() ? "rj_ps" : "deterministic_ps", jitter_ps);
        print("output_rms_ps", deviation(window.output_ps));
        print("sigma_ps", deviation(window.error_ps));

        if (std::FILE* curve = open_curve(keys)) {
            const double pi = 3.14159265358979323846;
            const double carrier_hz = n * rate_hz;
            std::fprintf(curve, "# f_hz L_dbc_hz S_ps2_hz (phase of the %g GHz output, %s)\n", carrier_hz * 1e-9,
                         run.noise() ? "noise on" : "no noise");
            for (size_t k = 1; k < density.size(); ++k) {
                const double phase = std::pow(2 * pi * carrier_hz * 1e-12, 2) * density[k];
                std::fprintf(curve, "%.6g %.3f %.6g\n", double(k) * bin_hz, 10 * std::log10(phase / 2), density[k]);
            }
            close_curve(curve, keys);
        }
    } else {
        note("a cycle had no divided edge within a reference period, so no spectrum was taken");
    }
    print_noise_levels(run);
    print_common(run, table);
    return 0;
}

// TRANSFER
// Each frequency is a run of its own, locked from a preset, with the modulation on from the
// start. The frequencies are rounded to a whole count of periods in the measurement, so the
// lock-in sums take whole periods.

int run_transfer(const Fit& fit, const Keys& keys)
{
    keys.allow_only(with_registers({"n", "gear", "settle_cycles", "low_mhz", "high_mhz", "per_decade", "curve"}));
    if (keys.has("ref_pm_mhz") || keys.has("record"))
        throw UsageError("transfer sets the modulation frequency itself and keeps no record");
    const DcoTable table(fit.points);
    const int n = int(keys.whole("n", 16, 8, 16));
    const long cycles = keys.whole("cycles", 16384, 256, 10000000);
    const long settle = keys.whole("settle_cycles", 1024, 0, 10000000);
    const double ref_mhz = keys.number("ref_mhz", 250);
    const double amplitude_ps = keys.number("ref_pm_ps", 0.5);
    const double low_mhz = keys.number("low_mhz", 1);
    const double high_mhz = keys.number("high_mhz", 50);
    const long per_decade = keys.whole("per_decade", 8, 1, 100);
    if (!(low_mhz > 0 && high_mhz > low_mhz && high_mhz < ref_mhz / 2))
        throw UsageError("the sweep runs from low_mhz to high_mhz, above zero and below half ref_mhz");
    if (!(amplitude_ps > 0))
        throw UsageError("ref_pm_ps must be positive");
    const auto writes = gear_writes(keys);
    const double rate_hz = ref_mhz * 1e6;

    std::vector<long> periods;
    for (int i = 0;; ++i) {
        const double f_mhz = low_mhz * std::pow(10.0, double(i) / double(per_decade));
        if (f_mhz > high_mhz * (1 + 1e-9))
            break;
        const long count = std::max(1L, std::lround(f_mhz * 1e6 * double(cycles) / rate_hz));
        if (periods.empty() || count != periods.back())
            periods.push_back(count);
    }

    struct Point {
        double f_hz;
        std::complex<double> gain;
        double noise;              // the unmodulated run's lock-in at f, as a share of the modulation
    };
    std::vector<Point> points;
    long lock_losses = 0;
    double sigma_ps = 0;
    std::vector<double> quiet;
    std::unique_ptr<Run> run;

    // The unmodulated run comes first and gives the detector's phase error and the lock-in's floor.
    for (int i = -1; i < int(periods.size()); ++i) {
        const double f_hz = i < 0 ? 0 : double(periods[i]) * rate_hz / double(cycles);
        run = std::make_unique<Run>(fit, table, keys, false, RunOptions{true, i < 0 ? 0 : amplitude_ps, f_hz});
        if (!lock_from_preset(*run, n, ref_mhz, writes, settle)) {
            print("locked", 0);
            note("lock in the tracking gear never came in a run of the sweep, so no transfer was taken");
            print_common(*run, table);
            return 0;
        }
        const Window window = measure(*run, cycles);
        lock_losses += window.lock_losses;
        if (window.missing_edges > 0) {
            print("locked", 1);
            note("a cycle had no divided edge within a reference period, so no transfer was taken");
            print_common(*run, table);
            return 0;
        }
        if (i < 0) {
            sigma_ps = deviation(window.error_ps);
            quiet = window.output_ps;
            continue;
        }

        const double pi = 3.14159265358979323846;
        std::vector<double> modulation;
        for (long k : window.cycle)
            modulation.push_back(amplitude_ps * std::sin(2 * pi * f_hz * double(k) / rate_hz));
        const auto applied = lock_in(modulation, f_hz, rate_hz);
        points.push_back({f_hz, lock_in(window.output_ps, f_hz, rate_hz) / applied,
                          std::abs(lock_in(quiet, f_hz, rate_hz)) / std::abs(applied)});
    }

    // -3 DB
    // The first fall below 1/sqrt(2) of the lowest frequency's gain after the largest gain,
    // interpolated linearly in dB against log f between the two points around it.
    const double low_gain = std::abs(points.front().gain);
    size_t peak = 0;
    for (size_t i = 0; i < points.size(); ++i)
        if (std::abs(points[i].gain) > std::abs(points[peak].gain))
            peak = i;
    const double level_db = 20 * std::log10(low_gain / std::sqrt(2.0));
    std::optional<double> bandwidth_hz;
    for (size_t i = peak + 1; i < points.size() && !bandwidth_hz; ++i) {
        const double above_db = 20 * std::log10(std::abs(points[i - 1].gain));
        const double below_db = 20 * std::log10(std::abs(points[i].gain));
        if (below_db < level_db) {
            const double share = (above_db - level_db) / (above_db - below_db);
            bandwidth_hz = std::exp(std::log(points[i - 1].f_hz) + share * std::log(points[i].f_hz / points[i - 1].f_hz));
        }
    }

    print("locked", 1);
    print("lock_losses", double(lock_losses));
    if (bandwidth_hz)
        print("bw_mhz", *bandwidth_hz * 1e-6);
    else
        note("the gain never fell 3 dB below its low-frequency value within the sweep");
    print("peaking_db", 20 * std::log10(std::abs(points[peak].gain) / low_gain));
    print("low_gain_db", 20 * std::log10(low_gain));
    print(run->noise() ? "sigma_ps" : "sigma_noiseless_ps", sigma_ps);
    double floor = 0;
    for (const auto& point : points)
        floor = std::max(floor, point.noise);
    print("lockin_floor_db", 20 * std::log10(floor));
    print("sweep_points", double(points.size()));

    if (std::FILE* curve = open_curve(keys)) {
        std::fprintf(curve, "# f_mhz gain_db phase_deg floor_db (output phase over reference phase)\n");
        for (const auto& point : points)
            std::fprintf(curve, "%.6g %.4f %.3f %.3f\n", point.f_hz * 1e-6, 20 * std::log10(std::abs(point.gain)),
                         std::arg(point.gain) * 180 / 3.14159265358979323846, 20 * std::log10(point.noise));
        close_curve(curve, keys);
    }
    print_common(*run, table);
    return 0;
}

// LOCK UNDER NOISE
// The run statistics follow the lock detector: a run is a sequence of equal decisions, and a
// block fails on a run limit in the block where the run passes it.

int run_lock_noise(const Fit& fit, const Keys& keys)
{
    keys.allow_only(with_registers({"n", "gear", "settle_cycles", "curve"}));
    const DcoTable table(fit.points);
    Run run(fit, table, keys, false, RunOptions{true, {}, {}});
    const int n = int(keys.whole("n", 16, 8, 16));
    const long cycles = keys.whole("cycles", 65536, 256, 100000000);
    const long settle = keys.whole("settle_cycles", 1024, 0, 10000000);
    const double ref_mhz = keys.number("ref_mhz", 250);
    const long window_cycles = keys.whole("lock_window", lock_window_reset, 16, 128);
    const long run_max = keys.whole("run_max", run_max_reset, 0, 255);
    const long run_max_track = keys.whole("run_max_track", run_max_track_reset, 0, 255);
    const auto writes = gear_writes(keys);

    if (!lock_from_preset(run, n, ref_mhz, writes, settle)) {
        print("locked", 0);
        note("lock in the tracking gear never came, so nothing was measured");
        print_common(run, table);
        return 0;
    }
    const Window window = measure(run, cycles);

    long longest = 0;
    long length = 0;
    long over_run_max = 0;
    long over_run_max_track = 0;
    std::vector<bool> block_run_max(size_t(cycles / window_cycles + 1), false);
    std::vector<bool> block_run_max_track(block_run_max.size(), false);
    std::map<long, long> finished;     // runs by length
    for (long k = 0; k < cycles; ++k) {
        if (k > 0 && window.early[k] != window.early[k - 1])
            ++finished[length];
        length = (k > 0 && window.early[k] == window.early[k - 1]) ? length + 1 : 1;
        longest = std::max(longest, length);
        over_run_max += length == run_max + 1;
        over_run_max_track += length == run_max_track + 1;
        if (length > run_max)
            block_run_max[k / window_cycles] = true;
        if (length > run_max_track)
            block_run_max_track[k / window_cycles] = true;
    }
    const long blocks = cycles / window_cycles;
    long failed_run_max = 0;
    long failed_run_max_track = 0;
    for (long b = 0; b < blocks; ++b) {
        failed_run_max += block_run_max[b];
        failed_run_max_track += block_run_max_track[b];
    }

    if (std::FILE* curve = open_curve(keys)) {
        std::fprintf(curve, "# length runs (runs of equal decisions in the window, the open one at its end left out)\n");
        for (const auto& [run_length, count] : finished)
            if (run_length > 0)
                std::fprintf(curve, "%ld %ld\n", run_length, count);
        close_curve(curve, keys);
    }

    print("locked", 1);
    print("lock_losses", double(window.lock_losses));
    print("unlocked_cycles", double(window.unlocked_cycles));
    print("missing_edges", double(window.missing_edges));
    print("run_longest", double(longest));
    print("runs_over_run_max", double(over_run_max));
    print("runs_over_run_max_track", double(over_run_max_track));
    print("blocks", double(blocks));
    print("blocks_over_run_max", double(failed_run_max));
    print("blocks_over_run_max_track", double(failed_run_max_track));
    if (window.missing_edges == 0)
        print("sigma_ps", deviation(window.error_ps));
    print_noise_levels(run);
    print_common(run, table);
    return 0;
}

}
