#include "scenarios.hpp"

#include "loop.hpp"
#include "registers.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <memory>
#include <optional>
#include <utility>
#include <vector>

namespace nosgear {

namespace {

const std::set<std::string> common_keys = {
    "seed", "dco_jitter_ps", "ref_jitter_ps", "bbpd_noise_ps", "ref_mhz", "ref_step_ps", "ref_step_at_ns",
    "ref_pm_ps", "ref_pm_mhz", "dco_scale", "dco_scale_at_ns", "drift_ppm_per_us", "restart_offset_ps",
    "illegal_n", "illegal_at_ns", "shift_disable", "cycles", "record",
};

std::set<std::string> with_common(std::set<std::string> names)
{
    names.insert(common_keys.begin(), common_keys.end());
    return names;
}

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
    Run(const Fit& fit, const DcoTable& table, const Keys& keys, bool restarts) : fit_(fit), table_(table)
    {
        if (restarts && !(fit.dco_start_ps && fit.divider_restart_cycles))
            throw std::runtime_error("this scenario restarts the ring and needs dco_start_ps and "
                                     "divider_restart_cycles in the fit");

        LoopSettings settings;
        settings.reference.period_ps = 1e6 / keys.number("ref_mhz", 250);
        settings.reference.delay_ps = fit.refrx_delay_ps;
        settings.reference.step_ps = keys.number("ref_step_ps", 0);
        settings.reference.step_at_ps = keys.number("ref_step_at_ns", 0) * 1e3;
        settings.reference.modulation_ps = keys.number("ref_pm_ps", 0);
        settings.reference.modulation_hz = keys.number("ref_pm_mhz", 0) * 1e6;
        settings.reference.jitter_ps = keys.number("ref_jitter_ps", 0);
        settings.dco_jitter_ps = keys.number("dco_jitter_ps", 0);
        settings.bbpd_noise_ps = keys.number("bbpd_noise_ps", 0);
        settings.restart_offset_ps = keys.number("restart_offset_ps", 0);
        settings.seed = std::uint64_t(keys.whole("seed", 1, 0, std::numeric_limits<int>::max()));
        if (!(settings.reference.period_ps > 0))
            throw UsageError("ref_mhz must be positive");
        if (settings.reference.jitter_ps < 0 || settings.dco_jitter_ps < 0 || settings.bbpd_noise_ps < 0)
            throw UsageError("noise keys take an rms value, zero or more");
        noise_ = settings.reference.jitter_ps > 0 || settings.dco_jitter_ps > 0 || settings.bbpd_noise_ps > 0;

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
    // been asserted for `hold` cycles after that, or until `limit` cycles have run.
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
                break;
        }
        return settled;
    }

private:
    const Fit& fit_;
    DcoTable table_;
    std::unique_ptr<Loop> loop_;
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
    keys.allow_only(with_common({"hold_cycles", "preset_start"}));
    const DcoTable table(fit.points);
    Run run(fit, table, keys, true);
    const long limit = keys.whole("cycles", 4000, 64, 10000000);
    const long hold = keys.whole("hold_cycles", 256, 1, 100000);
    const bool shift_disable = keys.whole("shift_disable", 0, 0, 1);
    const bool preset_start = keys.whole("preset_start", 0, 0, 1);
    const double ref_mhz = keys.number("ref_mhz", 250);
    const auto& history = run.loop().history();

    const double released_ps = start(run);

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
    // The levels are stored in ordinary operation, and shifting is disabled only for the
    // hop, which then runs in the tracking gear throughout.
    if (shift_disable)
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
    keys.allow_only(with_common({"n", "place", "band"}));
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
    if (shift_disable)
        write_and_step(run, gear_control_register, 1);
    if (n != 16)
        write_and_step(run, level_register, level_word(n, 0));
    const auto settled = run.settle(0, limit, 64);

    print("cold_lock_ns", settle_ns(run, settled, released_ps));
    print("locked", settled.has_value());
    if (const auto lock = first_lock(history, 0))
        print("lock_ns", (history[*lock].t_ps - released_ps) * 1e-3);
    else
        note("lock never asserted");
    print("target_band", band);
    print("table_scale", scale);
    print_common(run, table);
    return 0;
}

// STEP

int run_step(const Fit& fit, const Keys& keys)
{
    keys.allow_only(with_common({"band", "preset_fine", "kp_wide", "ki_wide", "kp_track", "ki_track", "lock_window",
                                 "band_scale", "n", "start_error_ps", "first_cycle", "shift_delay"}));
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
        {"ki_track", ki_track_register, 4095},      {"shift_disable", gear_control_register, 1},
    };
    std::vector<std::pair<int, int>> setup;
    for (const auto& write : writes)
        if (keys.has(write.key))
            setup.push_back({write.address, int(keys.whole(write.key, 0, 0, write.high))});
    if (keys.has("band_scale"))
        for (int group = 0; group < 8; ++group)
            setup.push_back({band_scale_register + group, int(keys.whole("band_scale", 0, 0, 255))});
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

}
