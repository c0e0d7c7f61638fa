# Loop model

The loop model is an event-driven C++17 program built around the Verilated logic (`rtl/*.sv`, top `nosgear_core`). It steps one reference cycle at a time and, inside the cycle, moves every DCO edge, divided edge and logic clock edge in time order. The analog blocks are reduced to the figures that the block benches fit at each corner, and the logic is the RTL itself. `make` builds `build/bin/nosgear_model`, and `make test` runs its unit tests.

| file | block |
|---|---|
| `fit.cpp` | fit file reader and the DCO table |
| `reference.cpp` | reference edges, with a phase step, a sinusoidal phase modulation and white phase noise |
| `dco.cpp` | ring oscillator, phase integrated in cycles, with white and flicker FM |
| `noise.hpp` | seeded white and flicker noise sources |
| `spectrum.cpp` | FFT, Welch density and lock-in sum |
| `divider.cpp` | divider count, restart and divided-clock record |
| `detector.cpp` | bang-bang detector with offset, metastability window and input noise |
| `logic.cpp` | wrapper of the Verilated `nosgear_core` |
| `loop.cpp` | one reference cycle of the closed loop, and the settling test |
| `scenarios.cpp`, `main.cpp` | command line and scenarios |

## Timing

Reference edges are taken at the receiver output, so every reference time below already includes `refrx_delay_ps`. The logic and the detector are both clocked there.

- Rising edge k: the logic updates, and its band and fine codes, modulus, `en` and `restart` act `logic_delay_ps` later (0 by default). The logic's own sampling, its register writes and the reset are not delayed, and the DCO scale, drift and flicker act at the edge itself. The delay must be below half the reference period, so the outputs have acted before the detector hands over on the falling edge.
- The detector samples the divided clock at the rising edge plus `bbpd_offset_ps`. A divided clock already high there reads early (1). The flop hands the decision to the logic on the falling edge, and the logic uses it on the next rising edge, so the loop has one cycle of delay.
- The DCO period is the table's period at the current band and fine code. The DCO phase is integrated in cycles, so a code change in the middle of a DCO cycle acts only on the rest of that cycle.
- The divider counts DCO rising edges (ck). A count of N ends with a div rising edge `divider_delay_ps` after its last ck edge, and div falls after N/2 further ck edges. A new modulus is taken by the count in progress, because the logic writes it just after a divided edge.
- Aligned restart: `en` and `restart` change on a rising edge. The first ck edge comes the start delay after `en` rises, taken from the `dco_start` lines at the ring's period in force then, plus `restart_offset_ps`, and the first div rising edge comes on ck edge N + `divider_restart_cycles` after `restart` falls (the first ck edge after the fall is edge 1), plus `divider_delay_ps`. Later ones follow every N ck edges. `en` low stops the ring, and `restart` high pulls div low at once and holds the count.
- div is driven into the logic at its own edge times, so the Gray edge counter and its synchroniser see real divided edges.

The phase error of cycle k is the nearest divided rising edge minus the reference edge, less `bbpd_offset_ps`, in ps. A positive error means the divided edge is late. When no divided edge lies within one reference period the error is NaN, and it counts as outside every window.

The detector is undecided when a divided transition lies within half of `bbpd_window_ps` of its sampling instant. It then keeps its previous decision, draws no noise, and the cycle is counted in `metastable_cycles`.

## Settling

A run has settled at the first cycle of the first run of 32 consecutive reference cycles with |phase error| <= 10 ps, provided that `lock` is then asserted and held for 64 cycles (`hold_cycles` for the locks before a hop) within the run; a phase that settles while lock is never asserted has not settled. `relock_ns` is measured from the rising edge that takes the hop write to that cycle, and `cold_lock_ns` from the release of `rst_n` (a quarter period before the rising edge of cycle 1) to that cycle.

A run that never settles prints `locked = 0` and, in place of the time, the length of the run from the same start, with exit status 0. With the default of 4000 cycles that is 16 us, longer than every limit on these figures, so a run that never settles cannot pass for a fast one.

A reference cycle costs about 4 to 13 us of CPU on one core (the Verilated logic takes most of it, with or without noise), so a `cold` or `relock` run of a few thousand cycles takes well under a second, and a `jitter` run of 2^15 cycles about 0.5 s.

## Fit file

One item a line, fields separated by spaces, and `#` starts a comment. Unknown keys, a key given twice, a missing required key, a garbled number and a band with fewer than two points all fail the reader with the file name and line.

| key | unit | meaning |
|---|---|---|
| `corner` | | corner name |
| `refrx_delay_ps` | ps | ref_in 50 % to ref 50 % |
| `bbpd_offset_ps` | ps | divided-edge delay at which the decision flips |
| `bbpd_window_ps` | ps | full width of the metastability window |
| `divider_delay_ps` | ps | ck rising edge to div rising edge |
| `divider_restart_cycles` | | the first div rising edge after `restart` falls comes on ck edge N plus this value |
| `dco_start HZ PS` | Hz, ps | `en` rising to the first ck rising edge, with the ring running at HZ |
| `point B F HZ` | Hz | frequency at band B and fine code F |
| `dco_noise_f0_hz` | Hz | ring frequency of the noise fit |
| `dco_noise GROUP WHITE_FS HM1` | fs, 1 | one source group of the ring: rms period jitter of one period at `dco_noise_f0_hz` from white noise, and flicker FM as S_y(f) = HM1/f (one-sided) |
| `bbpd_noise_fs` | fs | detector input-referred timing noise, rms |

The ring's start follows its period, so the start delay is given at each measured frequency, one `dco_start` line a frequency. The model takes it at the period in force when `en` rises, linear in period between the points sorted by period and along the end segments beyond them. A single point holds at every period. A `dco_start` line needs a positive frequency and a start delay of zero or more, each frequency is given once, and the former key `dco_start_ps` is an unknown key.

`relock` and `cold` restart the ring and refuse a fit without `dco_start` lines or `divider_restart_cycles`. The noise scenarios start the ring in the search before their preset, so a noise run on a fit without `dco_start` lines stops with exit status 1 when the ring starts. The three noise keys are needed only by a run with noise from the fit, and `dco_noise_f0_hz` and the `dco_noise` lines go together. A group name is a lower-case word other than `reference` and `detector`, and each group is given once. Within a band the period is linear in the fine code between measured points, and the end segments are extended to fine codes 0 and 192. A band without points between two measured bands is interpolated in period, at the same fine code, by band code. Bands outside the measured ones stop the run with an error. `bands_interpolated` counts the interpolated bands.

## Noise

Every noise source has its own `std::mt19937_64` stream, seeded from `seed` (reference 0, ring white FM 1, detector 2, ring flicker FM 3, each `4 seed + stream`). A source that is off draws nothing, so a run without noise is exactly the run of a model without these sources.

- Ring white FM: each DCO period gets its own Gaussian draw, whose variance is the sum over the chosen groups of WHITE_FS^2 x T / T0, with T the period in force and T0 = 1/`dco_noise_f0_hz`. The draws add up in the edge times, so the phase is a random walk, and L(f) = F^3 sum(WHITE^2) / f^2.
- Ring flicker FM: the DCO frequency is multiplied by 1 + y, with y a sum of 11 first-order Gauss-Markov processes with corners from 1 kHz to 100 MHz at two a decade. Each holds HM1 ln(r) of variance (r = sqrt(10), the ratio of neighbouring corners), which gives S_y = HM1/f within 0.2 dB from the lowest corner to a decade below the highest. y is drawn anew at each reference rising edge and held for the cycle. Below 1 kHz the density flattens, which no run here can resolve (2^15 cycles are 131 us).
- Reference: white phase noise, a Gaussian draw on each reference edge. We assume a 250 MHz reference whose phase-noise floor is -160 dBc/Hz, flat from 0 to 125 MHz, which is 0.1007 ps rms an edge. `ref_floor_dbc` sets another floor, and the rms follows from it and `ref_mhz`.
- Detector: `bbpd_noise_fs`, a Gaussian draw on each decision, as the `bbpd_noise_ps` hook.

`noise=1` takes every source from the fit and the reference floor. `noise_only=NAME[,NAME...]` takes only the named ones, where a name is a group of the fit, `reference` or `detector`. The hooks `dco_jitter_ps`, `ref_jitter_ps` and `bbpd_noise_ps` add to these sources in power. A run with noise from the fit stops with exit status 1 when the fit lacks any of the three noise keys.

The ring's noise figures come from the DCO noise bench, which takes the ISF of the ring and its .noise analysis. The ASAP7 cards give no noise parameters, so the flicker part rests on BSIM-CMG's default flicker parameters (NOIA, NOIB, NOIC, EF). Every jitter and phase-noise figure of the model is therefore an estimate.

## Command line

```
build/bin/nosgear_model FIT SCENARIO [key=value ...]
```

Figures are printed as `name = value` lines once the run has ended. An error is printed on stderr, and then no figure is printed except with exit status 3.

| exit status | meaning |
|---|---|
| 0 | run done, including a run that never settled (`locked = 0`) |
| 1 | bad or missing fit file, a fit without the keys the scenario needs (the noise keys for a run with noise), a band outside the fit |
| 2 | unknown scenario or key, a key value that is not a number or out of its range |
| 3 | `relock` only: the locks before the hop did not settle with lock asserted, so no hop was made |

### Scenarios

| scenario | run |
|---|---|
| `relock` | Reset, lock at N = 16 (slot 0), a level write of N = 12 (slot 1) and its lock, then a write of N = 16 (slot 0), which hops from stored codes. Each lock must settle and hold `lock` for `hold_cycles` before the next write. The locks before the hop take the cold path, or with `preset_start=1` a preset (below). `shift_disable=1` sets the register after reset, before either level is stored (`shift_disable_at=reset`), or just before the hop (`shift_disable_at=hop`), and the hop then runs in the tracking gear throughout. |
| `cold` | Reset and cold lock at N = `n` (written after reset when it is not 16). With `place`, the DCO table is scaled so that the target N x f_ref sits at fine code 192 x `place` of the band whose fine code 96 lies nearest the target (or of `band`). The run ends once it has settled and `lock` has held for 64 cycles. |
| `step` | Reset and register writes for the keys given and N, with the preset of `band` and `preset_fine` held from the reset release through cycle 0, so no search starts. One more edge with the preset held follows the writes, as in the loop bench's set-up, so the sigma-delta enters cycle 0 in the same phase. Cycle 0 gives the filter its first decision. The ring never restarts. It runs from the start at the preset codes, placed so that the divided edge of cycle 0 is `start_error_ps` late, and the logic's codes take over at cycle 0. |
| `jitter` | Noise on. Reset, register writes, and lock at N = `n` from a preset (as in `relock`). Once lock is asserted in the tracking gear, `settle_cycles` more cycles, then `cycles` cycles of measurement, whose output phase gives the phase-noise spectrum and the jitter. |
| `transfer` | Noise on. One run a modulation frequency, each as `jitter`, with `ref_pm_ps` of reference phase modulation from the start, and one run without modulation first. The gain is the lock-in sum of the output phase over that of the modulation. |
| `lock_noise` | Noise on. As `jitter`, with `cycles` cycles (2^16 by default) in which the falls of lock and the runs of equal decisions are counted. |

In the noise scenarios the output phase of a cycle is the divided rising edge less the ideal reference edge (cycle x period, with the receiver delay and the detector offset as a constant), which is the phase of the DCO edge that made it, sampled once a reference cycle. Its constant part is removed. Sampling at the reference rate folds the ring's phase noise above 125 MHz into the band. For white FM in a loop of 8 MHz that adds about 6 % of power.

`gear=wide` measures the wide gear by writing the wide gains (`kp_wide` and `ki_wide`, or their reset values) into the tracking registers, because the sequencer shifts to the tracking gear 16 cycles after lock and no register holds the wide gear. The loop then runs the wide gains in every state, and its lock detector judges the tracking gear's run limit once locked.

The spectrum is Welch's, with a Hann window of `segment` cycles (4096, 61 kHz bins at 250 MHz) and half overlap, the mean of each segment removed. `rj_ps` is the square root of the density summed over the bins from `rj_low_mhz` to `rj_high_mhz` (1 and 125 MHz), times the bin width. It takes every part of the output phase in that band, the bang-bang limit cycle and the sigma-delta's quantisation included as the noise leaves them. A run with `noise=0` prints the same sum as `deterministic_ps`, never as random jitter.

In `transfer` the frequencies are `per_decade` a decade from `low_mhz` to `high_mhz`, each rounded to a whole number of periods in `cycles` cycles so that the lock-in sums take whole periods (and reject a constant). The -3 dB frequency is the first frequency above the largest gain at which the gain falls below 1/sqrt(2) of the gain at the lowest frequency. It is interpolated linearly in dB against log f between the two points around the crossing. `peaking_db` is the largest gain over the lowest, and `sigma_ps` the standard deviation of the phase error at the detector in the run without modulation. `lockin_floor_db` is the largest lock-in sum of that run at any of the frequencies, over the modulation's, which bounds the error of a gain from the loop's own noise.

In `lock_noise` a run is a sequence of equal decisions. A block of `lock_window` cycles from the start of the measurement counts against a run limit when a run passes the limit within it, as the lock detector judges it, against `run_max` (8) and against `run_max_track` (64), or the values of those keys.


A preset start in `relock` writes the level with the preset held and places the ring on the preset codes, with the divided edge on the reference edge, two cycles later, where the filter takes over. The preset codes are the band and fine level (1/16 LSB) whose period is nearest the target, in the band that holds it nearest fine code 96. Moving the ring's phase is not physical, so a preset start serves only to reach lock at each level. The hop itself runs as it does after the cold path.

### Keys

| key | default | scenarios | meaning |
|---|---|---|---|
| `cycles` | 4000 (`step` 200) | all | reference cycles a phase may run |
| `record` | | all | per-cycle record file |
| `shift_disable` | 0 | all | register 5 bit 0 |
| `hold_cycles` | 256 | relock | cycles of lock held before the next write |
| `preset_start` | 0 | relock | 1 reaches lock at each level from a preset instead of the cold path |
| `shift_disable_at` | reset | relock | with `shift_disable=1`, `reset` or `hop`: when the register is written |
| `n` | 16 | cold, step | divide ratio |
| `place` | | cold | 0 (fine code 0) to 1 (fine code 192) |
| `band` | nearest | cold | band that `place` refers to |
| `band`, `preset_fine` | 32, 1536 | step | preset band, and preset fine level in 1/16 LSB |
| `kp_wide`, `ki_wide`, `kp_track`, `ki_track`, `kp_pull`, `ki_pull`, `lock_window` | reset values | step | registers, written only when given |
| `band_scale` | reset values | step | written to all eight band scale registers, in 1/16, with `scale_table` set |
| `start_error_ps` | 0 | step | phase error placed at cycle 0 |
| `first_cycle` | 0 | step | number given to cycle 0 in the record and figures |
| `shift_delay` | reset value | step | register 4, written only when given |
| `ref_mhz` | 250 | all | reference frequency, target N x ref_mhz |
| `ref_step_ps`, `ref_step_at_ns` | 0 | all | reference phase step from a given time |
| `ref_pm_ps`, `ref_pm_mhz` | 0 | all | sinusoidal reference phase modulation |
| `dco_scale`, `dco_scale_at_ns` | 1, 0 | all | every DCO frequency multiplied from the first rising edge at or after the time |
| `drift_ppm_per_us` | 0 | all | DCO frequency drift from time 0, applied at each rising edge |
| `illegal_n`, `illegal_at_ns` | | all | a write of that N to address 0 (slot 0) at the first rising edge at or after the time |
| `restart_offset_ps` | 0 | all | added to the start delay at every aligned restart, which offsets every search step |
| `logic_delay_ps` | 0 | all | rising edge to the logic's outputs at the ring and divider, 0 to 1000 ps and below half the reference period |
| `dco_jitter_ps` | 0 | all | white DCO period jitter, rms a cycle |
| `ref_jitter_ps` | 0 | all | white reference phase noise, rms |
| `bbpd_noise_ps` | 0 | all | detector input noise, rms |
| `seed` | 1 | all | seed of the noise sources (`std::mt19937_64`, one stream a source) |
| `noise` | 0 (noise scenarios 1) | all | 1 takes every noise source from the fit and the reference floor |
| `noise_only` | | all | a comma list of the sources to take: groups of the fit, `reference`, `detector` |
| `ref_floor_dbc` | -160 | all | reference phase-noise floor, dBc/Hz, when the reference source is on |
| `kp_wide`, `ki_wide`, `kp_track`, `ki_track`, `kp_pull`, `ki_pull`, `lock_window`, `run_max`, `run_max_track`, `loss_blocks`, `shift_delay`, `band_step`, `scale_n16` | reset values | relock, cold, noise scenarios | registers, written after the reset release only when given (`scale_n16` writes register 32 with the table and the measurement bits clear) |
| `run_on` | 0 | cold | cycles run after the cold lock has settled, for a drift through a rail |
| `n` | 16 | jitter, transfer, lock_noise | divide ratio |
| `gear` | track | jitter, transfer, lock_noise | `wide` writes the wide gains into the tracking registers |
| `cycles` | 32768, 16384, 65536 | jitter, transfer, lock_noise | cycles measured (in `transfer`, in each run) |
| `settle_cycles` | 1024 | jitter, transfer, lock_noise | cycles run between lock in the tracking gear and the measurement |
| `segment` | 4096 | jitter | Welch segment, a power of two |
| `rj_low_mhz`, `rj_high_mhz` | 1, half `ref_mhz` | jitter | band of `rj_ps` |
| `low_mhz`, `high_mhz`, `per_decade` | 1, 50, 8 | transfer | sweep |
| `ref_pm_ps` | 0.5 | transfer | modulation amplitude (the sweep sets the frequency) |
| `curve` | | jitter, transfer, lock_noise | file for the phase-noise spectrum (`f_hz L_dbc_hz S_ps2_hz`), the transfer (`f_mhz gain_db phase_deg floor_db`) or the run lengths (`length runs`) |

A target outside the DCO range is set with `cold` without `place`, by `dco_scale` or by `ref_mhz`.

### Figures

| figure | scenarios | meaning |
|---|---|---|
| `relock_ns` | relock | hop write to settling, or the run after the hop |
| `locked` | relock, cold | 1 when the run settled with lock held |
| `relock_peak_error_ps` | relock | largest \|phase error\| from the hop to settling |
| `relock_lock_ns` | relock | hop write to the first cycle with `lock` |
| `level_16_ns`, `level_12_ns` | relock | settling at the two levels, from reset release and from the N = 12 write |
| `preset_start` | relock | 1 when the levels were reached from a preset |
| `write_12_at_ns`, `hop_at_ns` | relock | model time of the rising edges that take the N = 12 write and the hop write |
| `cold_lock_ns` | cold | reset release to settling, or the run's length |
| `lock_ns` | cold | reset release to the first cycle with `lock` |
| `target_band`, `place`, `table_scale` | cold | band and place of the target, and the factor on every frequency |
| `error_start_ps` | step | phase error of cycle 0 |
| `lock_cycle`, `shift_cycle`, `settle_cycle` | step | first cycle with `lock`, with the tracking gear, and of settling |
| `error_final_ps` | step | phase error of the last cycle |
| `band`, `fine`, `n`, `lock`, `gear`, `cal_fail`, `state` | all | logic outputs at the last cycle |
| `band_step` | all | the filter's band step estimate at the last cycle, fine LSB |
| `band_step_calibrated` | cold | the estimate at the first cycle with `lock` |
| `dt_ps`, `kp_track_dt_ps`, `kp_wide_dt_ps` | cold | at the last cycle: N times the table's period step of one fine LSB at the codes in force, and KP dt of each gear at the reset gains with the logic's gain scale |
| `restart_offset_taken_ps` | cold | the restart offset that the logic's searches take at this N, ps |
| `lock_drops`, `band_moves` | cold with `run_on` | falls of lock after the first lock, and the bands moved during `run_on` |
| `reg_error` | all | 1 when `reg_error` was asserted in any cycle |
| `metastable_cycles` | all | cycles in the detector's window |
| `bands_interpolated` | all | bands of the table interpolated between measured bands |
| `model_cycles` | all | reference cycles run |
| `noise` | all | 1 when a noise source is on |
| `locked` | jitter, transfer, lock_noise | 1 when lock in the tracking gear came, and so the measurement was made |
| `lock_losses` | jitter, transfer, lock_noise | falls of lock in the measurement (summed over the runs of `transfer`) |
| `rj_ps` | jitter | output phase integrated over `rj_low_mhz` to `rj_high_mhz`, noise on (estimate) |
| `deterministic_ps` | jitter | the same with `noise=0`, the jitter of the sigma-delta and the limit cycle |
| `output_rms_ps`, `sigma_ps` | jitter, lock_noise | standard deviation of the output phase, and of the phase error at the detector |
| `bw_mhz`, `peaking_db`, `low_gain_db` | transfer | -3 dB frequency, peaking and gain at the lowest frequency |
| `sigma_ps`, `lockin_floor_db`, `sweep_points` | transfer | phase error at the detector without modulation, the lock-in's floor, frequencies run |
| `run_longest`, `runs_over_run_max`, `runs_over_run_max_track` | lock_noise | longest run of equal decisions, and the runs longer than each limit |
| `blocks`, `blocks_over_run_max`, `blocks_over_run_max_track`, `unlocked_cycles` | lock_noise | blocks measured, blocks that each limit would fail, cycles without lock |
| `ref_noise_ps`, `dco_jitter_ps`, `dco_white_fs`, `dco_flicker_hm1`, `bbpd_noise_fs` | noise scenarios | the noise levels of the run: reference rms, the hook, the chosen groups' white FM at T0 and flicker summed, the detector |

A figure that depends on an event that never came is replaced by a line starting with `#`. Every figure is from the model. With the noise off, as in the relock and cold-lock rows, the run is deterministic and its phase error is not random jitter. The jitter and bandwidth rows come from the noise scenarios, and every figure of a run with noise is an estimate.

The record file has one line a cycle: `cycle t_ns error_ps early band fine lock gear n state`, where `fine` is the fine code in force during the cycle, `n` the divider modulus, `state` the sequencer state, and `error_ps` may be `nan`.

## Noise runs of the model bench

After its relock and cold-lock runs, `bench/model.sh` runs the noise scenarios on the corner's fit with every source on and seed 1. A fit without the three noise keys stops the bench. Each figure is an estimate from the model.

| figure | run |
|---|---|
| `rj_ps` | `jitter`, N = 16, tracking gear, 2^15 cycles, 1 to 125 MHz |
| `deterministic_jitter_ps` | the same run with `noise=0` |
| `bw_track_mhz`, `bw_wide_mhz` | `transfer`, N = 16, each gear, 1 to 100 MHz at six points a decade, 2^15 cycles a point |
| `bw_track_n8_mhz`, `bw_wide_n8_mhz` | the same at N = 8 |
| `peaking_*_db`, `lock_losses_*` | the peaking and the falls of lock of each transfer |
| `sigma_track_ps`, `sigma_wide_ps` | phase error at the detector in the unmodulated run of each transfer at N = 16 |
| `lock_losses` | falls of lock in `lock_noise`, 2^16 cycles at N = 16, each gear, summed |
| `run_longest_track`, `run_longest_wide` | the longest runs of equal decisions there |
| `blocks_failed_track`, `blocks_failed_wide` | blocks that `run_max_track` (64) and `run_max` (8) would fail there |
| `noise_cpu_s` | CPU of these runs |

`tools/plots.sh phase-noise` (`make phase-noise`) runs `jitter` at tt once for each source alone, once with every source and once without noise, and draws `doc/plots/phase_noise_tt.png`. The loop is nonlinear, so the curves of the sources do not add up to the total.

## Comparison with the transistor loop

`bench/model_compare.sh` runs at the end of the loop bench. It takes the preset, registers and start error from `loop_run.txt`, the transistor's phase error of every cycle from `loop_table.txt`, and the receiver and divider delays and the DCO points from `loop_fit.txt`. The loop bench measures those points on the DCO alone at its corner: the ends of the preset band, and every code within 3 of the target after a 5 ns lead, because the fine elements sit on the five ring nodes in turn and their steps differ. It multiplies them by the ratio of the whole deck's ring to the DCO alone, because the two differ by up to a third of an LSB (0.30 LSB, or 114 ppm, at ff_cold on the rebuilt DCO) and the comparison must see the deck's ring. The ratio counts the ring's cycles over the closed run's tracking cycles against the cycles that the points give for the codes held there. The placement run, read while the open coarse plates still settle, put the deck up to 1.3 parts in 10^4 slow with the wire loads doubled. The detector bench runs again for `bbpd_offset_ps` and `bbpd_window_ps`, and the comparison's fit is written to `compare_fit.txt`.

`model_error_pct` is the rms of the model's phase error less the transistor's, as a share of the rms transistor error, from the first decision to the cycle from which the transistor's error stays within 3 ps. Where the loop bench takes its split run, the transistor record is the ten cycles started in lock, and `window all` in `loop_run.txt` compares every cycle of it. `model_error_fine_doubled_pct` repeats the run with the fine step doubled about the preset code, which must move the figure well past the specification's limit.

## Tests

`tests/model/test_model.cpp` checks the blocks directly and the command line through `build/bin/nosgear_model`. Its inputs in `tests/model` are small fits of our own, not measured corners:

- `fit_check.txt` has period = 200 ps + 0.04 ps (140 band + fine) at bands 0, 32 and 63, and a start delay of 35 ps + 0.25 (period - 200 ps).
- `fit_linear.txt` has one band whose fine LSB moves the divided edge by 1 ps a cycle at N = 16, with no divider delay.
- `fit_noise.txt` is `fit_check.txt` with two ring noise groups (80 and 60 fs, 1e-13 and 3e-13) and 200 fs of detector noise.
- The other files each carry one fault (a garbled number, an unknown key, a band with one point, a missing key, a short point line, a noise group given twice, noise groups without `dco_noise_f0_hz`, a noise group without its flicker level). The `fit_start_*.txt` files each carry one fault of a `dco_start` line (one value, three values, a garbled delay, a zero frequency, a negative delay, a frequency given twice, the former key `dco_start_ps`), and `fit_no_start.txt` and `fit_no_restart_cycles.txt` each lack one of the restart keys.

The known answers are the table's periods within and between bands, the phase integration across a period change, the divider's first edge after restart and its later edges, a modulus change in the count in progress, the detector's sign, offset and window, the rms of the three noise hooks, the reference step and modulation, the codes found for a target period in either of two overlapping bands, the start delay against the period (205 ps at 250 ps and 398 ps at 500 ps give 301.5 ps at 375 ps, 166.4 ps at 200 ps and 475.2 ps at 600 ps, with a middle point and with one point), the aligned restart's first divided edge in the closed loop, the same edge moved by exactly the logic delay (0, 250 and 1500 ps) and the refusal of a delay of half the reference period or more, a proportional-only phase step slewing at KP dt a cycle (1 and 2 ps, both signs), the limit cycle of the proportional-only loop with one cycle of delay, 3 KP dt peak to peak with a period of 6 cycles (3 ps at 1 ps a cycle), and the sigma-delta's codes 39, 40, 40, 40, 39 from cycle 0 at level 39.75 after the comparison's seven writes. For the noise they are the period jitter of white FM at two periods (0.1 ps at 250 ps, scaled by the square root of the period), the flicker process's density against HM1/f from 100 kHz to 10 MHz within 1 dB and its slope within 1 dB a decade, the Welch density of white noise against its variance and its level 2 sigma^2 / rate, an FFT and a lock-in sum of a tone, the noise levels chosen by `noise`, `noise_only` and `ref_floor_dbc` (0.1007 ps at -160 dBc/Hz), the exit status of a noise run on a fit without noise lines, a transfer within 1 dB of unity at 0.5 MHz (with `scale_n16` = 128, twice the unity scale at N = 16, and `band_step` = 140), the block counts of `lock_noise`, a cold run with `kp_pull` and `ki_pull` at their reset values against one with the wide gains' reset values written (the same output) and one with zero pull-in gains (later lock), and the model's copies of the register reset values against `rtl/nosgear_registers.sv`. The runner ends with `N passed, M failed` and exits non-zero when any test fails.
