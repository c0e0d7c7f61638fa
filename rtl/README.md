# Loop logic

The logic in this folder calibrates the DCO at start-up and closes the loop afterwards. It is clocked by the 250 MHz reference and drives the band and fine codes of the DCO, the ring enable, and the modulus and restart of the divider. The detector decides on the rising reference edge and its flop retimes on the falling edge, so the filter takes `early` on the next rising edge and the loop has one cycle of delay. A cold start runs a band search and a fine search from aligned restarts and hands the result to the wide gear of a two-gear PI filter, which shifts to the tracking gear once the lock detector has seen a clean block. The codes found in lock are kept for each of eight level slots, so a later change of level hops straight to them without stopping the clock.

| module | function |
|---|---|
| `nosgear_core` | top |
| `nosgear_reset_sync` | reset asserted at once and released on the second reference edge |
| `nosgear_registers` | register port, control registers, stored codes of the level slots, DCO defaults |
| `nosgear_sequencer` | cold start, band and fine searches, acquisition, hops, `en`, `restart`, `p`, `ext` |
| `nosgear_pi_filter` | two-gear PI filter, scaled gains, band hop at the fine rails, band step estimate |
| `nosgear_band_scale` | gain scale from N, or the older table by band |
| `nosgear_sigma_delta` | first-order sigma-delta from 1/16 LSB to the integer fine code |
| `nosgear_thermometer` | fine code 0 to 192 into `fine[191:0]`, with `fine[i] = (i < code)` |
| `nosgear_edge_counter` | Gray counter on `div`, two-flop synchroniser on the falling reference edge |
| `nosgear_lock_detect` | lock, loss of lock and the gear shift |

## Ports

| port | dir | width | function |
|---|---|---|---|
| `clk` | in | 1 | reference clock |
| `rst_n` | in | 1 | asynchronous reset, released through the synchroniser |
| `div` | in | 1 | divided clock |
| `early` | in | 1 | detector decision, 1 = divided edge ahead of the reference |
| `reg_write` | in | 1 | register write strobe, taken on a rising `clk` edge |
| `reg_address` | in | 6 | register address |
| `reg_data` | in | 16 | register data |
| `preset_load` | in | 1 | loads `preset_band` and `preset_fine` and enters the wide gear |
| `preset_band` | in | 6 | |
| `preset_fine` | in | 12 | fine level in 1/16 LSB, clamped to 3072 |
| `band` | out | 6 | coarse code, higher is slower |
| `fine` | out | 192 | thermometer, more ones is slower |
| `fine_code` | out | 8 | the integer fine code that `fine` shows |
| `en` | out | 1 | ring enable, low holds the ring still |
| `p` | out | 4 | divider modulus bits |
| `ext` | out | 1 | divider range extension |
| `restart` | out | 1 | holds the divider in its start state |
| `lock` | out | 1 | |
| `gear` | out | 1 | 1 = tracking gear |
| `rail` | out | 1 | the filter held the fine code on a rail in band 0 or 63 this cycle |
| `cal_fail` | out | 1 | the target lies outside the DCO range |
| `reg_error` | out | 1 | the last register write was refused |
| `state` | out | 3 | sequencer state |

Every output except `state` comes straight from a flop. The divider modulus is `N = 8 + p0 + 2 p1 + 4 p2` with `ext` low for N = 8 to 15, and `ext` high with `p` = 0 for N = 16. `p3` is held at 0. `p` and `ext` are driven straight from one 5-bit register of the sequencer, so they change together on a rising edge and the divider never sees a decoding glitch.

## Sequencer

| `state` | name | what runs |
|---|---|---|
| 0 | reset | nothing, one cycle after the reset release |
| 1 | band search | six counted steps, and a range check at band 0 or 63 |
| 2 | fine search | ten runs on the detector's sign, once more after a rail |
| 3 | acquisition | wide gear (tracking gear with shifting disabled), lock detector running |
| 4 | lock | locked in the wide gear, before the shift |
| 5 | tracking | locked in the tracking gear |
| 6 | hop | acquisition after a hop to stored codes |
| 7 | calibration failed | `cal_fail` high, codes held at the end of the range |

After the reset release the sequencer takes the cold path at the reset level (N = 16, slot 0). The cold path holds the ring for one cycle (`en` low, `restart` high), loads the modulus and the first band-search codes, and releases ring and divider together on the next edge (`en` high and `restart` low). Every search step starts with the same aligned restart. The divider gives its first divided edge on the ring's rising edge N after the release, so reference edge k + 1 of a run sees the phase error `offset + k dT`, where dT is the error of the divided period and the restart offset is the logic's output delay, the ring's start less one ring period, and the divider delay. The ring starts after about eight stage delays, 0.77 of its period plus about 12 ps at every corner, so the searches take the offset by N from the target period, as `154 - 0.229 x 4000 / N` ps (97 ps at N = 16, 78 ps at N = 12 and 40 ps at N = 8). The 154 ps hold the 50 ps of output delay for which the datasheet's rows are given, and the divider delay at the middle of its corner spread.

### Band search

The band search is a binary search over the six band bits, one bit a step. Each step counts the divided edges in a window that opens on the falling reference edge 1.5 cycles after the release and closes on the falling edge 32 cycles later. The rule is that the window must open after the first divided edge has arrived, so that it holds a whole periodic train and a DCO exactly on the target gives exactly 32 edges. A count of 32 or more keeps the trial bit (the DCO is at least as fast as the target, so the target lies in this band or a slower one). A divider whose first edge comes earlier (within 1.5 cycles) obeys the same rule.

A DCO up to (T/2 - offset)/32, 59 to 61 ps, slow still gives 32 edges. The search therefore runs at the fine code `(192 - S)/2` raised by that bias in fine LSB, taken as the bias x scale / 18.56 ps from the gain scale at the N searched and clamped to 192, so that a target between two bands' crossings lands mid-range. S is the band step estimate in force (see the filter), so the search takes the step measured at the last calibration, or the register's seed before the first one.

A full step takes 36 cycles: the release edge, 34 edges of counting, and the decision edge, which also holds the ring and loads the next codes. Most steps end earlier. Over k periods a window counts k r edges rounded either way, whatever the phase at its opening, where r is the ratio of the divided frequency to the reference. A count above k therefore proves the DCO fast, and a count of k - 2 or less proves it slow by more than 1/k, which the full window would also have found. The window closes on such a count, so a step whose trial band lies far from the target takes a few periods. Steps within two or three bands of the target, and the range check below, run the full window. Six full steps take 864 ns, and the model gives 130 to 170 cycles (520 to 680 ns) for the band search at N = 8 to 16. If the search ends in band 63 or band 0, one more step counts at fine 192 or fine 0 of that band. Still too fast at the slowest code, or too slow at the fastest, means the target lies outside the range: `cal_fail` is asserted, the sequencer stops in state 7 with the ring running on the end codes, and lock never asserts. The fine search cannot tell this by itself, because its phase wraps when the frequency is far off.

A count of exactly 32 leaves the sign of the error open from about 64 ps a cycle fast to 60 ps slow. At the slow end of the range with N = 8 that is more than a whole band (one band is about 49 ps a cycle at ff_cold), so the count alone would assert `cal_fail` for a target that band 63 holds. The check step at band 63 therefore also keeps the detector's sign after 30 periods (cycle 31 of the step). Within the open span the phase error then, `offset + 30 dT`, stays more than 100 ps inside half a reference period, so the sign cannot wrap. The check step decides as follows:

| band | count | sign after 30 periods | result |
|---|---|---|---|
| 63 (fine 192) | 33 or more | any | `cal_fail` |
| 63 (fine 192) | 32 | early | `cal_fail` (faster than the target by more than offset/30, 1.3 to 3.2 ps a cycle) |
| 63 (fine 192) | 32 | late | in range |
| 0 (fine 0) | 31 or less | any | `cal_fail` |
| 0 (fine 0) | 32 or more | any | in range |

At band 0 the count alone decides, because a late sign there cannot tell a DCO slower than the target from a faster one that has not yet taken up the late offset of the restart. Note that every restart leaves the divided edge late by the restart offset, and only the margin of the fastest code over the target takes it up. A target exactly at the fastest code therefore never locks: the loop sits on fine code 0 with its phase late, its blocks fail on `rail`, and the searches run again after `acquire_blocks` blocks. In the model at tt (N = 16, table placed on band 0, 50 ps logic delay), a target 3.8 LSB above fine code 0 settled in 1033 ns and one at fine code 0 never did.

### Fine search

The fine search keeps a search code, which starts at 96 in the band found. Each step releases the ring, lets M divided periods drift and reads the detector's sign at reference edge M + 1. Early (DCO fast) raises the search code by the step size and late lowers it, clamped to 0 and 192.

| step | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| size (LSB) | 40 | 28 | 20 | 14 | 10 | 7 | 5 | 3 | 2 |
| M (periods, at least) | 2 | 2 | 3 | 4 | 6 | 8 | 10 | 13 | 16 |

Because of the restart offset, a run at the target reads late, and its sign flips only at a code offset/(M dt) faster, where dt is the phase step of one fine LSB in a cycle. Each run therefore goes that much below the search code, with dt = 18.56 ps / scale from the gain scale (18.56 ps is 16 times the 1.16 ps of unity scale). Where dt is small the run is lengthened, to the next of 2, 3, 4, 6, 8, 10, 13, 16, 18, 24, 32 or 40 periods, until this shift is at most 40 LSB, so that the shift, and the error of the offset taken, stay small against the step sizes. A run whose shifted code would fall below 0 runs at 0, and if it reads late it leaves the search code where it is, because it only says that the target lies below the shift. Every step is smaller than the sum of the steps after it, so a decision made wrong by what is left of the offset can still be undone, and M grows as the step shrinks, which keeps the drift of a run well inside half a reference period. A step takes M + 3 cycles and the search takes 93 cycles (372 ns) at unity scale. It ends within about 2 LSB of the target, which the pull-in takes up (see below). A last step of 1 LSB and 18 periods cost 21 cycles or more, longer than the pull-in needs for the same error.

### Band step measurement

The DCO's band step S (the coarse unit in fine LSB) spreads about 2 to 1 over corners, because the fine varactors follow the transistor corner and the coarse capacitors follow `cspread`. The fine search therefore measures it. After step 5 (size 10) the search code lies within about 10 LSB of the target. The search then moves to a neighbouring band and searches there for the same target, starting 118 LSB away with the steps of sizes 28, 20, 14, 10 and 7 (runs of steps 2 to 6 in the table above), which reach 79 LSB either way and so find steps from about 50 to 185 LSB. The DCO's step spans about 66 to 161 LSB over the locked corners and the crossings of the specification's ranges, the largest with slow transistors at -40 C. The slower neighbour (band + 1, where the target sits at code - S) is taken for a code of 112 or more, and the faster one (band - 1, at code + S) otherwise, because a run whose shifted code falls below 0 cannot reach a target near code 0.

The two codes give a first estimate of S, which takes effect at once, so the remaining steps 6 to 9 run with the scale that follows from it. They run in the search's own band, or in the neighbour where that holds the target more than 16 LSB farther from the rails or where the own band's last run sat on fine 0. Only the band that runs the last steps gets an exact code, so the neighbour is taken only where it clearly helps, and it then also saves a second search. When the last step ends, the difference between its code and the other band's code is the calibrated S. It is loaded into the filter's estimate and kept as the reference for the learning after hops.

A target in only one band (S above 96 LSB and a code between 192 - S and S) drives the neighbour's search to its rail, or to runs held on fine 0. The distance then only bounds S from below, often by tens of LSB. The estimate is taken halfway from the bound to 150 LSB, near the largest step at the locked corners, both when the neighbour's search ends and again with the last code of the own band. The bound alone would leave the first hop short by tens of LSB. Where the own band's code sat on its rail instead, the distance is within a few LSB of S and is taken as it is. A second search after a rail, and a search in band 0 or 63, measure nothing, because their time is already spent. Bit 14 of register 32 (`measure_disable`) turns the measurement off. The measurement adds five runs, about 38 cycles.

| fit (model) | S of the fit | S calibrated | worst cold lock | worst at N |
|---|---|---|---|---|
| `fit_tt.txt` | 93 to 110 | 84 to 132 | 1205 ns | 13 |
| `fit_step70.txt` | 66 to 79 | 64 to 117 | 1221 ns | 9 |
| `fit_step136.txt` | 129 to 153 | 108 to 154 | 1149 ns | 8 |
| `fit_slow_cold.txt` | 132 to 161 | 113 to 168 | 1125 ns | 10 |

These are the cold sweeps of `bench/cold_sweep.sh`, N = 8 to 16 at 39 places (0 to 0.15 and 0.85 to 1 by 0.01, 0.2 to 0.8 by 0.1), 351 starts a fit with shifting on, at the 50 ps logic delay, on the logic of commit f7011e8 (2026-12-23): the tt fit of the model bench of 2026-12-22 (commit 885c9e4), the two fits derived from it by `tests/cases/band_step_fit.sh`, and the fit of the model bench at the slow and cold crossing (ss_hot at -40 C, `make crossing-model-slow_cold`, 2026-12-23). S of the fit is the band step over the bands whose middle lies within 5 % of 2.0 to 4.0 GHz. The worst cold lock is taken over all 351 starts of a fit. The estimate is coarse (up to 117 LSB for the 70 LSB fit) where the neighbour's search ran with a scale far from the truth, because its offset shift then misses by several LSB, and where a target in one band only leaves a bound, which at the crossing also lies short of the step (down to 113 LSB). The first hop in lock learns the exact step.

The last run is not followed by a restart. Its code sat where the phase error returns to zero after M periods, so the search code is loaded and the ring runs on into the wide gear with a phase error near zero. A search that ends on fine 0 or 192 moves the band by one and runs once more (once a cold path). It then asserts `cal_fail` if the band is at the end of the range and the search code on the matching rail, and otherwise hands over to the wide gear, whose own band hop goes on from there.

The search leaves an error of a few LSB, set mostly by how far the real restart offset lies from the one taken and by the error of the scale. The wide gear would take about 1 us to close it, so for the first 64 cycles of acquisition after the searches, or until lock, the filter runs the pull-in gains (`kp_pull` and `ki_pull`), in either gear, and the gains then fall in stages to those of the gear selected. Their reset values are about 10 times the wide gear's KP and KI. At half these values (the older reset values) a search that ends 4 LSB off rings for several hundred cycles in the model, and a 12 % change of the scale moved the cold lock of one case from 1.3 to 4.4 us. They have registers of their own because they never run in lock, so the wide gains, which set the bandwidth in lock, can be changed without changing the pull-in.

At N = 8 the slow end of the band search dominates. In the model the cold path reaches the wide gear at most about 294 cycles (1.18 us) after the reset release, over the 1404 starts of the table above (the slowest with `fit_step70.txt` at N = 9 and places 0.90 to 0.92, 50 ps logic delay).

### Acquisition, lock and level changes

In acquisition the filter runs and the lock detector starts its first block two edges after the entry edge (see the lock detector below). Only the acquisition that follows the searches starts in the pull-in described above. Lock moves the sequencer to state 4, and the gear shift to state 5. While locked, every passing block stores the current band and the integrator (rounded to whole LSB) in the current slot and sets its valid bit.

A loss of lock returns to acquisition in the wide gear, or in the tracking gear with shifting disabled. Losses are counted, and the count clears after 1024 cycles held in lock and at every hop or cold path. When the count reaches `loss_limit`, or when acquisition has seen `acquire_blocks` failed blocks without locking, the codes are taken as stale: the slot's valid bit is cleared and the cold path runs. A hop is judged sooner. Good stored codes start it within a few tens of picoseconds and a fraction of an LSB, so its divided clock never gains or loses a whole reference cycle. Once the first block after a hop has started, any difference between the divided edges counted since its mark and the cycles since its mark (`slip` from the lock detector) clears the slot and starts the cold path on that edge. A DCO that moved by 1 % since its codes were stored slips within about 50 cycles, where the block rule would take `acquire_blocks` blocks (4 us with the defaults). Codes set by a preset are exempt from both rules until the next level write, so a preset run stays in acquisition as long as it takes.

A write to address 0 sets N and the level slot. While lock is asserted, a slot with a valid stored code hops on the next rising edge, which lies within a few picoseconds of the divided edge in lock. That edge loads N, the stored band and the stored fine code together, with `en` held high and no restart, clears the lock detector and enters state 6. The divided edge on that reference edge came from the ring's edge one divider delay before it, and the codes reach the ring the logic's 50 ps after it, so the new count runs at the old period for that time and its first divided edge comes D (1 - N_old/N_new) late, with D the two delays together: 35 ps from 12 to 16 and 141 ps early from 16 to 8 at the D of 141 ps that the sequencer takes (the 50 ps and the divider delay at the middle of its corner spread, 91 ps, as in the restart offset). The hop hands that error to the filter as a hop shift in 1/16 LSB cycles at the new N's scale s, D (N_new - N_old)/N_new x s/74.24 ps x 16, which the filter pays out from the hop edge (below). The divider delay and the fine step both grow with slow transistors, so the error left is a few picoseconds at every corner: the divider delay, taken from the restart runs at N = 16, 12 and 8 as the first divided edge less the ring's first edge and N - 1 periods of the target, lies within 0.6 ps of one value over N at each corner (84.3 to 84.8 ps at tt, 119.4 to 119.9 at ss_hot, 61.7 to 62.1 at ff_cold; `model` bench, CI run of 2026-12-23 at commit 63e5ddf, schematic). In every other case (not locked, or a slot without a valid code) the write restarts the cold path at the new N. An illegal N is refused, the old N and slot are kept and nothing restarts.

A preset (`preset_load` high on an edge) overrides all of this. It loads the band and the integrator, sets `en` high and `restart` low on that edge, loads the modulus from the N register, clears `cal_fail` and the loss count, and enters acquisition without the stale-code rules. While the preset is held, level writes set N and the slot but start nothing.

## Filter

A decision of early raises the fine code, because the DCO slows as the fine code rises. With `e` = +1 for early and -1 for late, and `s` the gain scale in 1/64, every cycle does:

- integrator += e KI s/64
- level = integrator + e KP s/64, clamped to 0 to 192 LSB

The integrator and the proportional path are kept in 1/4096 LSB, and the level passes to the sigma-delta in 1/16 LSB (truncated). The integrator is not touched at a gear shift or a stage of the gain taper below. During the searches and in state 7 the filter holds its codes.

KP and KI come from one of three register pairs:

| gains | registers | when |
|---|---|---|
| pull-in | `kp_pull`, `ki_pull` | the first 64 cycles of acquisition after the searches (until lock), and the first 64 cycles after a band hop, in either gear |
| wide | `kp_wide`, `ki_wide` | the wide gear after the pull-in, and cycles 65 to 192 after a band hop in either gear |
| tracking | `kp_track`, `ki_track` | the tracking gear outside the pull-in and a band hop's 192 cycles |

A rise in the selected gains acts on the next edge, but a fall is taken in stages. While the selection lies below the gains in force, the gains in force are halved every 8 cycles, starting from half of those left, and each of KP and KI is the larger of its stage value and its selection. The pull-in gains of 48 and 768 thus reach the wide gear's 5 and 80 after three stages of 8 cycles (24 and 384, 12 and 192, 6 and 96) and the tracking gear's 3 and 48 after the same three stages. A fall of less than half, as from the wide gear to the tracking gear at the reset values, takes no stage.

The stages exist because a bang-bang integrator swings by a few of its own steps about the right level, and a gear with much smaller gains cannot hold what it is handed. In the loop bench, which runs the pull-in gains as its wide gear and shifts one cycle after lock, a single step from 48 and 768 to 3 and 48 left the integrator 0.1 to 0.25 LSB from the level that holds the phase, above the tracking gear's proportional step of about 0.12 LSB at N = 16. Every decision then had one sign, and the phase ran out of the +-10 ps window before the tracking integrator (about 0.008 LSB a cycle) took the error up. In the model's step runs with the loop bench's registers, a preset up to 0.3 LSB off either way and a start of 6 to 15 ps (52 runs at each of the model bench's three fits of the rebuilt DCO and at N = 8 and 16, 2026-12-21), 4 to 10 runs of each fit and N left the window without the stages and none with them, nor with a preset 0.4 to 0.6 LSB off. Each stage's proportional step is twice the next one's, so it covers the integrator swing and the phase of the stage before it. With the stages the transistor loop bench held the window through its 32 tracking cycles at tt, ss_hot and ff_cold (worst -6.3, -4.7 and -5.4 ps, schematic, 2026-12-21), where it had ended at -10.5 and -18.4 ps at tt and ff_cold before.

When an early decision would take the level past 192 LSB (integrator + KP s/64 above 192), the band rises by one and the integrator falls by the band step on the same edge. When a late decision would take it below 0 (integrator below KP s/64), the band falls and the integrator rises by the band step. The hop comes as soon as the proportional step would be clamped, because a hop only once the integrator itself crossed the rail left the loop with a one-sided proportional path for tens of cycles, and a slow drift then held one sign past the tracking gear's run limit. The compensated integrator is clamped to 0 to 192 LSB. At band 63 or band 0 the integrator stays on the rail and `rail` is asserted for any cycle in which it would pass it. A band step above 192 LSB is refused at the register port, because it would leave the integrator past the opposite rail after a hop and the bands would hop back and forth. Note that with the rule above a step above 192 LSB less twice KP s/64 can also hop back on the next opposite decision.

A level hop's shift (above) is paid out from the hop edge on: the level runs that much lower (higher for a negative shift) by at most 48 LSB a cycle, and never past 0 or 192 LSB, until it is paid or 16 cycles have passed, after which what a rail held back is dropped and left to the loop. The integrator does not take it, because the error is of phase, not frequency. A hop from 12 to 16 (about 20 LSB cycles at N = 16) and from 8 to 16 (about 40) is paid on the hop edge, and one from 16 to 8 (about 160 at N = 8) in four cycles.

The step used by a hop is the filter's estimate of S, which the calibration sets. A few LSB of error still leave the integrator that far off after a hop, and the tracking gear alone cannot take that up within its run limit. Two measures follow from this:

- After a hop the filter runs the pull-in gains for 64 cycles and then the wide gear's gains for 128 more, whatever the gear, and then returns to the gear selected. The wide stage brings the integrator back to within a fraction of an LSB, which the tracking gear needs to take over without a long run. This holds with `shift_disable` set too, while the gear stays tracking: the stages take up an error that the step left, as the pull-in after the searches takes up the searches' error, and neither is a gear shift. With the tracking gains alone a search's error of a few LSB swung the phase by hundreds of picoseconds, and a band hop's sent the loop back to the searches.
- The estimate is learned at every hop made in lock, in either gear. The hop records the compensated integrator, and on the last edge of the 192-cycle window the integrator's move since the hop, which is the error of the step used, corrects the estimate (down for a hop up, up for a hop down). The correction is taken only for a hop made in lock, and only if the result lies within 40 LSB of the calibrated step and within 0 to 192 LSB, so that a phase step that drives a hop cannot teach a wrong step. A step error of more than about 10 LSB drops lock at the hop. The correction is then taken on the first locked cycle after the window, when the integrator has settled in the new band, because the step that lost lock would otherwise never be corrected. The loss still counts against `loss_limit`. A write to `band_step` restarts the estimate and its reference from the written value.

The gain scale exists because the phase step of one fine LSB in a reference cycle, dt, differs with N and with the corner. In the rebuilt DCO the period is close to linear in the total capacitance, so the period step of one fine LSB is nearly the same in every band (0.100 to 0.107 ps at tt, 0.116 to 0.134 ps at ss_hot and 0.085 to 0.094 ps at ff_cold in the model bench's fits of 2026-12-21). In lock dt is N times that step, so the scale goes as 16/N:

- s = S16 x 16/N, in 1/64 for the filter and rounded to 1/16 for the searches

S16 (`scale_n16`, register 32) is the scale at N = 16 in 1/64, where 64 means dt = 1.16 ps. Its default, 42, gives dt = 1.77 ps at N = 16, close to the 1.71 to 1.76 ps of the tt fit. The divide by N is a table of 2^16/N for N = 8 to 16 and one multiply. The scale is taken from N only, never from the band as well, because the band code at a given target varies from band 5 at ss_hot to band 24 at ff_cold while dt does not. The measured band step still sets the hop compensation and the band search's code. The corner spread of the fine step (about +20 % at ss_hot and -13 % at ff_cold against tt) is left in KP dt, because no register may be trimmed by corner.

The filter registers its scale, so the multiplies stay off the integrator's path. After a level hop the first cycle runs at the old N's scale. The sequencer computes its scale directly, at the N of the level being searched. The older table by `band[5:3]` (registers 16 to 23) is used instead when bit 15 of register 32 (`scale_table`) is set, and is kept for the unit testbench's cases at unity scale.

| N (tt fit, cold lock, place 0.4) | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| dt (ps) | 0.836 | 0.947 | 1.059 | 1.162 | 1.301 | 1.381 | 1.493 | 1.624 | 1.757 |
| KP dt, tracking gear (ps) | 0.206 | 0.208 | 0.208 | 0.208 | 0.213 | 0.210 | 0.210 | 0.214 | 0.216 |
| KP dt, wide gear (ps) | 0.343 | 0.347 | 0.347 | 0.346 | 0.356 | 0.351 | 0.350 | 0.357 | 0.360 |

These come from the model's `cold` runs at the model bench's tt fit of the rebuilt DCO (`dt_ps`, `kp_track_dt_ps`, `kp_wide_dt_ps`), on 2026-12-21.

The loop's figures from the model at the three fits of the rebuilt DCO with the reset values are below, from the model bench runs of 2026-12-22 at commit 2040f59 (`signoff sim`, one a corner). Random jitter is an estimate. The runs are those of the model bench, with 32768 cycles a transfer point, 1 to 100 MHz at six points a decade and seed 1.

| model, reset values | tt | ss_hot | ff_cold |
|---|---|---|---|
| worst cold lock over N = 8, 12, 16 and six places (ns) | 1245 | 1137 | 1229 |
| tracking bandwidth, N = 16 (MHz) | 8.14 | 7.50 | 9.10 |
| wide bandwidth, N = 16 (MHz) | 15.65 | 13.55 | 18.85 |
| tracking bandwidth, N = 8 (MHz) | 6.80 | 6.69 | 10.23 |
| wide bandwidth, N = 8 (MHz) | 21.16 | 20.81 | **25.17** |
| lock losses in `lock_noise`, both gears, 2^16 cycles | 0 | 0 | 0 |
| longest run in lock, tracking and wide gear | 47, 26 | 45, 27 | 40, 21 |
| random jitter, N = 16 (ps rms, estimate) | 1.25 | 1.75 | 0.87 |

Lock fell 4 times in the tracking gear's transfer runs at N = 16 at ss_hot, so that bandwidth mixes the gears; no other transfer run lost lock (with the earlier noise fit of commit 9f8ff86 the one fall was at tt). The wide bandwidth at N = 8 at ff_cold is over 25 MHz in this draw (24.62 MHz with the earlier noise fit), a pending row. Each bandwidth is one noise draw, and the wide one spreads by 0.6 to 1.7 MHz over seeds. The transfer starts from a preset, so a hop in it uses the register's seed of 100 LSB rather than a calibrated step. That loss is not traced. Relock is left out of this table: the model bench judges it at the slowest of 15 scales of the DCO table, and the datasheet's Results give it at each corner from the current logic. With the earlier band formula the same fits gave a tracking bandwidth of 19.2 MHz and a wide bandwidth of 42.8 MHz at ff_cold, and no cold lock at N = 16, place 0.2.

## Lock detect and gear shift

The divided-edge count is sampled on the falling reference edge, half a cycle away from its changes in lock, and reaches the rising edges through two flops. At a rising edge it therefore holds the edges up to the falling edge 1.5 cycles earlier. A clear (a preset, a hop, the end of the searches or any edge outside acquisition and lock) would leave that count stale, with edges from before the clear, or none at all for a ring that ran ahead of the first reference edge. The first block after a clear therefore starts on the second edge after it, from a count sampled on the falling edge between, and ends W cycles later. Every block counts the divided edges of exactly its own W cycles, and the first lock comes W + 2 cycles after the clear at the earliest. The run and rail checks of the first block start at the clear, so they span W + 2 decisions.

A block of W reference cycles passes when it holds exactly W divided edges, no run of more than the run limit of equal decisions, and no cycle with `rail`. The run limit is `run_max` in the wide gear and `run_max_track` in the tracking gear, whose small proportional step holds one sign for longer in an ordinary excursion. Before lock the tracking gear, which only `shift_disable` holds there, is judged by `run_max_track` capped at W/2 - 1 (31 at W = 64). A slipping loop gains or loses an edge within a block when it slips more than once a block, which the exact count fails, and otherwise holds one sign for half a beat, at least W/2 decisions, between its slips; with `run_max_track` alone a loop 1 % off, runs near 50 and a slip every 100 cycles, asserted lock in the model. The cap keeps the tracking gear's ordinary runs under noise, which reach 40 to 48 over 2^16 cycles and exceed 8 in 967 of 1024 blocks of the `lock_noise` run at tt, from holding lock off. Lock is asserted after a passing block and cleared after `loss_blocks` failing blocks in a row. The tracking gear is selected `shift_delay` cycles after lock is asserted, and the filter's gains then fall to the tracking gains in the stages described under the filter. Loss of lock selects the wide gear on the edge that clears lock. The detector also gives `slip`, which is high on any edge after the first block has started at which the edges counted since the block's mark differ from the cycles since it. The sequencer uses it to judge a hop (see above). With `shift_disable` set the gear is tracking at all times, from reset through the searches, acquisition, lock, losses of lock and level hops.

## Registers

Writes are taken on a rising reference edge with `reg_write` high. A value outside its range, or an address not listed, is refused: the old value is kept and `reg_error` is set until the next accepted write. There is no read port.

| address | register | bits | reset value | unit or range |
|---|---|---|---|---|
| 0 | level: N (`reg_data[4:0]`) and slot (`reg_data[10:8]`) | 5 + 3 | N = 16, slot 0 | N 8 to 16 |
| 1 | W (`lock_window`) | 8 | 64 | 16 to 128 reference cycles |
| 2 | `run_max` | 8 | 8 | decisions, in the wide gear |
| 3 | `loss_blocks` | 8 | 1 | 1 to 255 blocks |
| 4 | `shift_delay` | 8 | 16 | reference cycles |
| 5 | `shift_disable` (bit 0) | 1 | 0 | |
| 6 | KP wide (`kp_wide`) | 8 | 5 (0.3125 LSB) | 1/16 LSB |
| 7 | KI wide (`ki_wide`) | 12 | 80 (5/256 LSB) | 1/4096 LSB a cycle |
| 8 | KP tracking (`kp_track`) | 8 | 3 (0.1875 LSB) | 1/16 LSB |
| 9 | KI tracking (`ki_track`) | 12 | 48 (3/256 LSB) | 1/4096 LSB a cycle |
| 10 | band step (`band_step`), the seed of the step estimate | 8 | 100 | 0 to 192 fine LSB |
| 11 | `run_max_track` | 8 | 64 | decisions, in the tracking gear (before lock at most W/2 - 1) |
| 12 | `acquire_blocks` | 8 | 16 | 1 to 255 failed blocks before the codes count as stale |
| 13 | `loss_limit` | 8 | 3 | 1 to 255 losses of lock before the searches run |
| 14 | KP pull-in (`kp_pull`) | 8 | 48 (3 LSB) | 1/16 LSB |
| 15 | KI pull-in (`ki_pull`) | 12 | 768 (3/16 LSB) | 1/4096 LSB a cycle |
| 16 to 23 | band scale table for `band[5:3]` = 0 to 7 (`band_scale`), used with `scale_table` | 8 each | 13, 17, 22, 26, 31, 36, 41, 45 | 1/16 |
| 24 to 31 | slot 0 to 7: valid (bit 15), band (bits 13:8), fine code (bits 7:0) | 15 | not valid | fine 0 to 192 |
| 32 | `scale_n16` (bits 7:0), `measure_disable` (bit 14), `scale_table` (bit 15) | 10 | 42, 0, 0 | 1/64 |

The slots are written by the loop in lock and can also be written through the port, which takes precedence on the same edge.

## Reset

`rst_n` is asserted asynchronously and released through a two-flop synchroniser. In reset every output is defined: band 32, fine code 0, N = 16, lock, gear and `cal_fail` low, `en` low and `restart` high (ring and divider held), state 0. The third rising edge after `rst_n` rises starts the cold path with its held cycle, and the fourth releases the ring.

## Restart offset and the divider

The offset compensation leaves a residual of about (offset error)/(M dt) LSB, a few LSB for an offset within 40 ps of the one taken. The model bench compares the two at N = 16, 12 and 8 at every corner, from aligned restarts of the transistor DCO and divider wired as the top level wires them: the `restart_offset` row holds the difference within 40 ps, and the `restart_count` row requires the first divided edge on ck edge N. A divider whose first edge came one ring period later, or the release itself counted as an edge, would move the offset by a whole ring period (250 to 500 ps), and the fine search would then end tens of LSB off, which the wide gear cannot close. Because the offset is small, the last three runs of the fine search shift by at most 6 LSB at the reset value of `scale_n16`, so a target a few LSB above fine code 0 is still reached.

## Verification

| check | command | result |
|---|---|---|
| unit testbench (Icarus) | `make test-rtl` | 242 passed, 0 failed |
| reset testbench (Icarus) | `make test-rtl-reset` | `unknown_outputs = 0` |
| lint (Verilator 5.046) | `make test-rtl-lint` | no warning with `-Wall` |
| synthesis (Yosys) | `make test-rtl-synth` | 9529 generic cells, no latch, `p` and `ext` driven by flops only |
| co-simulation smoke test | `make test-cosim-smoke` | passed |

The unit testbench (`tests/rtl/nosgear_core_tb.sv`) drives the core with three stand-ins for the divided clock. In aligned mode the divided edges land 10 ps before or after the reference edge in a fixed order, so a count sampled on the rising edge fails it. In DCO mode a behavioural ring and divider restarts with `en`, gives its first divided edge a period and 97 ps (the restart offset at N = 16 with the 50 ps output delay) or 600 ps after the release, and sets each period from the band and fine code, with 1 ps a fine LSB and 105 ps a band. In slip mode the divided clock runs free at a fixed period. The detector stand-in gives the period-6 limit cycle of a locked loop, forced runs of set length, or the sign of the nearest divided edge.

The cases cover the cold start and its held cycle, refused writes (N of 7 and 17, W of 15 and 129, band steps of 193 and 200, an unmapped address, a stored fine code of 193), the filter's step and ramp in both gears (at the earlier gains 4, 64, 2 and 32, written), the gain scale against 16/N for N = 8 to 16 at three settings of `scale_n16` and its reset value, the band scale table, the band hop both ways with its compensation and with a step of 192 LSB, both rails, the hop as soon as the proportional step would pass a rail (both ways), the pull-in and wide gains of the 192 cycles after a hop with the three halving stages between them, and the pull-in gains after a hop with shifting disabled in the tracking gear, the gain taper from wide gains of 48 and 768 to tracking gains of 2 and 32 in four stages of 8 cycles and its clearing by a preset, the reset values of `kp_pull` and `ki_pull`, writes of them and the pull-in step they give after a hop with the wide gains set apart (6 and 64), the step learned from a hop in the tracking gear and restarted by a register write (the filter cases run on the table of unity scales, `scale_table` set), the sigma-delta and the decoder, the lock detector (W, W - 1 and W + 1 edges, runs of 8, 9, 32 and 33, a rail, `shift_delay`, `loss_blocks`, `shift_disable`), the first block after a preset and after a reset pulse under a preset, each with divided edges that arrived after the last falling edge before the clear (lock exactly W + 2 cycles after it), runs of 12 and 8 before lock failing and one of 7 passing with shifting disabled at W = 16, and the slipping loop 2, 3.5 and 6 % fast and slow with shifting on and off (no lock in 1000 cycles). The level cases are the refresh of a slot in lock, a hop 16 to 12 and a hop 15 to 16 from stored codes (N and codes on the edge after the write, the first level moved by the hop shift, `en` high throughout, `p` and `ext` changing once on a rising edge), the hop shift of a hop 16 to 8 paid 48 LSB a cycle over three cycles, and that of a hop 8 to 16 from a stored code of 2 LSB held at the bottom rail for 16 cycles and then dropped, a level without stored codes, stale codes cleared after three failed blocks (and not after two), stale codes cleared on the edge that counts a divided edge gained after a hop, the searches after the second loss of lock after a hop, and none after a preset. With the behavioural DCO, whose first divided edge comes a period and 97 ps after the release, and the measurement off, the band search finds the target band in 146 cycles (216 with full windows), the fine search ends within 3 LSB of the target in 93 cycles, the wide gear pulls in at `kp_pull` and `ki_pull` for 64 cycles, reaches its own gains after three stages of 8 cycles, and the loop then locks, and it locks again with pull-in gains of 40 and 640 and wide gains of 6 and 96. With shifting disabled the same pull-in runs after the searches, its stages end at the tracking gains, and the loop locks with the tracking gear held in every cycle. With the measurement on, a band step of 105 LSB and the target at fine 150, the search ends within 3 LSB of it, the step is measured within 7 LSB of 105 from a seed of 80 (the neighbour's last step is 7 LSB), and the loop locks. With a 600 ps restart offset each fine step moves its search code by its size in the detector's direction (or holds it after a late run on fine 0) and runs below it by the offset weight, a search that ends on a rail runs again one band over and ends within 3 LSB of a target 10 LSB above fine code 0 there, and targets beyond band 63 and band 0 assert `cal_fail` without lock. At the ends of the range, where the check step counts exactly 32 edges, a slowest code 40 ps a cycle slower than the target is in range and locks, one 20 ps a cycle faster asserts `cal_fail`, a fastest code 30 ps a cycle faster than the target is in range and locks, and one only 4 ps faster is still in range.

The reset testbench (`tests/rtl/nosgear_reset_tb.sv`) holds the reset for three cycles and releases it for eight, with the divided clock running. It checks every output of the core for an unknown bit after the reset is applied, after three cycles in reset and on each of the eight cycles after the release, and prints `unknown_outputs = N`, the number of outputs with an unknown bit at any check. It prints no figure and exits non-zero if it does not complete its ten checks. It is built by `make build/rtl/nosgear_reset_tb` and run with `vvp -n build/rtl/nosgear_reset_tb`.

Closed-loop cases (cold lock at every N, relock, stale codes recovering, drift through both rails) need the DCO's real restart, gain and noise and are run around the loop model, not here.
