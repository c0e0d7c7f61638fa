# Loop model

The loop model is an event-driven C++17 program built around the Verilated logic (`rtl/*.sv`, top `nosgear_core`). It steps one reference cycle at a time and, inside the cycle, moves every DCO edge, divided edge and logic clock edge in time order. The analog blocks are reduced to the figures that the block benches fit at each corner, and the logic is the RTL itself. `make` builds `build/bin/nosgear_model`, and `make test` runs its unit tests.

| file | block |
|---|---|
| `fit.cpp` | fit file reader and the DCO table |
| `reference.cpp` | reference edges, with a phase step, a sinusoidal phase modulation and white phase noise |
| `dco.cpp` | ring oscillator, phase integrated in cycles |
| `divider.cpp` | divider count, restart and divided-clock record |
| `detector.cpp` | bang-bang detector with offset, metastability window and input noise |
| `logic.cpp` | wrapper of the Verilated `nosgear_core` |
| `loop.cpp` | one reference cycle of the closed loop, and the settling test |
| `scenarios.cpp`, `main.cpp` | command line and scenarios |

## Timing

Reference edges are taken at the receiver output, so every reference time below already includes `refrx_delay_ps`. The logic and the detector are both clocked there.

- Rising edge k: the logic updates, and its band and fine codes, modulus, `en` and `restart` act from that instant.
- The detector samples the divided clock at the rising edge plus `bbpd_offset_ps`. A divided clock already high there reads early (1). The flop hands the decision to the logic on the falling edge, and the logic uses it on the next rising edge, so the loop has one cycle of delay.
- The DCO period is the table's period at the current band and fine code. The DCO phase is integrated in cycles, so a code change in the middle of a DCO cycle acts only on the rest of that cycle.
- The divider counts DCO rising edges (ck). A count of N ends with a div rising edge `divider_delay_ps` after its last ck edge, and div falls after N/2 further ck edges. A new modulus is taken by the count in progress, because the logic writes it just after a divided edge.
- Aligned restart: `en` and `restart` change on a rising edge. The first ck edge comes `dco_start_ps` after `en` rises, and the first div rising edge comes on ck edge N + `divider_restart_cycles` after `restart` falls (the first ck edge after the fall is edge 1), plus `divider_delay_ps`. Later ones follow every N ck edges. `en` low stops the ring, and `restart` high pulls div low at once and holds the count.
- div is driven into the logic at its own edge times, so the Gray edge counter and its synchroniser see real divided edges.

The phase error of cycle k is the nearest divided rising edge minus the reference edge, less `bbpd_offset_ps`, in ps. A positive error means the divided edge is late. When no divided edge lies within one reference period the error is NaN, and it counts as outside every window.

The detector is undecided when a divided transition lies within half of `bbpd_window_ps` of its sampling instant. It then keeps its previous decision, draws no noise, and the cycle is counted in `metastable_cycles`.

## Settling

A run has settled at the first cycle of the first run of 32 consecutive reference cycles with |phase error| <= 10 ps. `relock_ns` is measured from the rising edge that takes the hop write to that cycle, and `cold_lock_ns` from the release of `rst_n` (a quarter period before the rising edge of cycle 1) to that cycle.

A run that never settles prints `locked = 0` and, in place of the time, the length of the run from the same start, with exit status 0. With the default of 4000 cycles that is 16 us, longer than every limit on these figures, so a run that never settles cannot pass for a fast one.

A reference cycle costs about 4 us of CPU on one core, so a `cold` or `relock` run of a few thousand cycles takes well under a second.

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
| `dco_start_ps` | ps | `en` rising to the first ck rising edge |
| `point B F HZ` | Hz | frequency at band B and fine code F |

`dco_start_ps` and `divider_restart_cycles` are needed only by scenarios that restart the ring (`relock` and `cold`). Within a band the period is linear in the fine code between measured points, and the end segments are extended to fine codes 0 and 192. A band without points between two measured bands is interpolated in period, at the same fine code, by band code. Bands outside the measured ones stop the run with an error. `bands_interpolated` counts the interpolated bands.

## Command line

```
build/bin/nosgear_model FIT SCENARIO [key=value ...]
```

Figures are printed as `name = value` lines once the run has ended. An error is printed on stderr, and then no figure is printed except with exit status 3.

| exit status | meaning |
|---|---|
| 0 | run done, including a run that never settled (`locked = 0`) |
| 1 | bad or missing fit file, a fit without the keys the scenario needs, a band outside the fit |
| 2 | unknown scenario or key, a key value that is not a number or out of its range |
| 3 | `relock` only: the locks before the hop did not settle with lock asserted, so no hop was made |

### Scenarios

| scenario | run |
|---|---|
| `relock` | Reset, lock at N = 16 (slot 0), a level write of N = 12 (slot 1) and its lock, then a write of N = 16 (slot 0), which hops from stored codes. Each lock must settle and hold `lock` for `hold_cycles` before the next write. The locks before the hop take the cold path, or with `preset_start=1` a preset (below). `shift_disable=1` sets the register just before the hop, so the levels are stored in ordinary operation and the hop runs in the tracking gear throughout. |
| `cold` | Reset and cold lock at N = `n` (written after reset when it is not 16). With `place`, the DCO table is scaled so that the target N x f_ref sits at fine code 192 x `place` of the band whose fine code 96 lies nearest the target (or of `band`). The run ends once it has settled and `lock` has held for 64 cycles. |
| `step` | Reset and register writes for the keys given and N, with the preset of `band` and `preset_fine` held from the reset release through cycle 0, so no search starts. One more edge with the preset held follows the writes, as in the loop bench's set-up, so the sigma-delta enters cycle 0 in the same phase. Cycle 0 gives the filter its first decision. The ring never restarts. It runs from the start at the preset codes, placed so that the divided edge of cycle 0 is `start_error_ps` late, and the logic's codes take over at cycle 0. |

A preset start in `relock` writes the level with the preset held and places the ring on the preset codes, with the divided edge on the reference edge, two cycles later, where the filter takes over. The preset codes are the band and fine level (1/16 LSB) whose period is nearest the target, in the band that holds it nearest fine code 96. Moving the ring's phase is not physical, so a preset start serves only to reach lock at each level. The hop itself runs as it does after the cold path.

### Keys

| key | default | scenarios | meaning |
|---|---|---|---|
| `cycles` | 4000 (`step` 200) | all | reference cycles a phase may run |
| `record` | | all | per-cycle record file |
| `shift_disable` | 0 | all | register 5 bit 0 |
| `hold_cycles` | 256 | relock | cycles of lock held before the next write |
| `preset_start` | 0 | relock | 1 reaches lock at each level from a preset instead of the cold path |
| `n` | 16 | cold, step | divide ratio |
| `place` | | cold | 0 (fine code 0) to 1 (fine code 192) |
| `band` | nearest | cold | band that `place` refers to |
| `band`, `preset_fine` | 32, 1536 | step | preset band, and preset fine level in 1/16 LSB |
| `kp_wide`, `ki_wide`, `kp_track`, `ki_track`, `lock_window` | reset values | step | registers, written only when given |
| `band_scale` | reset values | step | written to all eight band scale registers, in 1/16 |
| `start_error_ps` | 0 | step | phase error placed at cycle 0 |
| `first_cycle` | 0 | step | number given to cycle 0 in the record and figures |
| `shift_delay` | reset value | step | register 4, written only when given |
| `ref_mhz` | 250 | all | reference frequency, target N x ref_mhz |
| `ref_step_ps`, `ref_step_at_ns` | 0 | all | reference phase step from a given time |
| `ref_pm_ps`, `ref_pm_mhz` | 0 | all | sinusoidal reference phase modulation |
| `dco_scale`, `dco_scale_at_ns` | 1, 0 | all | every DCO frequency multiplied from the first rising edge at or after the time |
| `drift_ppm_per_us` | 0 | all | DCO frequency drift from time 0, applied at each rising edge |
| `illegal_n`, `illegal_at_ns` | | all | a write of that N to address 0 (slot 0) at the first rising edge at or after the time |
| `restart_offset_ps` | 0 | all | added to `dco_start_ps` at every aligned restart, which offsets every search step |
| `dco_jitter_ps` | 0 | all | white DCO period jitter, rms a cycle |
| `ref_jitter_ps` | 0 | all | white reference phase noise, rms |
| `bbpd_noise_ps` | 0 | all | detector input noise, rms |
| `seed` | 1 | all | seed of the noise sources (`std::mt19937_64`, one stream a block) |

A target outside the DCO range is set with `cold` without `place`, by `dco_scale` or by `ref_mhz`.

### Figures

| figure | scenarios | meaning |
|---|---|---|
| `relock_ns` | relock | hop write to settling, or the run after the hop |
| `locked` | relock, cold | 1 when the run settled |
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
| `reg_error` | all | 1 when `reg_error` was asserted in any cycle |
| `metastable_cycles` | all | cycles in the detector's window |
| `bands_interpolated` | all | bands of the table interpolated between measured bands |
| `model_cycles` | all | reference cycles run |
| `noise` | all | 1 when a noise key is on |

A figure that depends on an event that never came is replaced by a line starting with `#`. Every figure is from the model. With the noise keys at zero, as in every figure used for the specification's rows, the run is deterministic and its phase error is not random jitter.

The record file has one line a cycle: `cycle t_ns error_ps early band fine lock gear n state`, where `fine` is the fine code in force during the cycle, `n` the divider modulus, `state` the sequencer state, and `error_ps` may be `nan`.

## Comparison with the transistor loop

`bench/model_compare.sh` runs at the end of the loop bench. It takes the preset, registers and start error from `loop_run.txt`, the transistor's phase error of every cycle from `loop_table.txt`, and the receiver and divider delays and the DCO points from `loop_fit.txt`. The loop bench measures those points on the DCO alone at its corner: the ends of the preset band, and every code within 3 of the target after a 5 ns lead, because the fine elements sit on the five ring nodes in turn and their steps differ. The detector bench runs again for `bbpd_offset_ps` and `bbpd_window_ps`, and the comparison's fit is written to `compare_fit.txt`.

`model_error_pct` is the rms of the model's phase error less the transistor's, as a share of the rms transistor error, from the first decision to the cycle from which the transistor's error stays within 3 ps. Where the loop bench takes its split run, the transistor record is the ten cycles started in lock, and `window all` in `loop_run.txt` compares every cycle of it. `model_error_fine_doubled_pct` repeats the run with the fine step doubled about the preset code, which must move the figure well past the specification's limit.

## Tests

`tests/model/test_model.cpp` checks the blocks directly and the command line through `build/bin/nosgear_model`. Its inputs in `tests/model` are small fits of our own, not measured corners:

- `fit_check.txt` has period = 200 ps + 0.04 ps (140 band + fine) at bands 0, 32 and 63.
- `fit_linear.txt` has one band whose fine LSB moves the divided edge by 1 ps a cycle at N = 16, with no divider delay.
- The other files each carry one fault (a garbled number, an unknown key, a band with one point, a missing key, a short point line).

The known answers are the table's periods within and between bands, the phase integration across a period change, the divider's first edge after restart and its later edges, a modulus change in the count in progress, the detector's sign, offset and window, the rms of the three noise hooks, the reference step and modulation, the codes found for a target period in either of two overlapping bands, the aligned restart's first divided edge in the closed loop, a proportional-only phase step slewing at KP dt a cycle (1 and 2 ps, both signs), the limit cycle of the proportional-only loop with one cycle of delay, 3 KP dt peak to peak with a period of 6 cycles (3 ps at 1 ps a cycle), and the sigma-delta's codes 39, 40, 40, 40, 39 from cycle 0 at level 39.75 after the comparison's seven writes. The runner ends with `N passed, M failed` and exits non-zero when any test fails.
