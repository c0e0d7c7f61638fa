# nosgear datasheet

nosgear is an integer-N bang-bang digital PLL that makes 2.0 to 4.0 GHz in 250 MHz steps from a
250 MHz reference, on ASAP7 at 0.7 V. A five-stage ring tuned by a 6-bit binary coarse bank and a
192-element thermometer fine bank is divided by N = 8 to 16 and compared with the reference by a
StrongARM bang-bang detector. Logic clocked by the reference turns one early/late bit a cycle into
bank codes through a proportional-integral filter with two gears. The wide gear acquires, and the
tracking gear, at lower gains (KP 3 against 5 by default), holds lock.

Every figure below names the run that made it and says what it comes from. All are pre-layout:
no analog block is drawn on ASAP7, and the schematics carry junction areas and estimated wire
loads (0.15 fF on a local net, 1 fF on a net between blocks).

## Ports

| port | direction | description |
|---|---|---|
| `ref_in` | in | 250 MHz reference, CMOS levels |
| `clk_out` | out | output clock, 2.0 to 4.0 GHz, into 20 fF |
| `band[5:0]` | in | coarse band code from the logic, higher is slower |
| `fine[191:0]` | in | fine thermometer code from the logic, more ones is slower |
| `en` | in | ring enable, low holds the ring still |
| `p[3:0]`, `ext` | in | divide ratio, `N = 8 + p0 + 2 p1 + 4 p2` with `ext` low, 16 with `ext` high and `p` = 0 |
| `restart` | in | holds the divider in its start state, and releases it with the ring |
| `ref`, `div`, `early` | out | receiver output (the logic's clock), divided clock, detector decision |
| `vdda`, `vssa` | supply | 0.7 V +-5 % |

## Logic

The logic is clocked by the reference. After reset, or after a level write that finds no stored
codes, it runs the cold path:

- a held cycle with the ring stopped and the divider in its start state
- a band search of six aligned restarts, each counting divided edges over a window of up to 32
  reference cycles that closes as soon as the count has decided, and a range check at band 63 or
  band 0 that asserts `cal_fail` for a target outside the DCO's range
- a fine search on the detector's sign, which after its fifth step searches the same target in a
  neighbouring band and so measures the band step in fine LSB
- acquisition at the pull-in gains for 64 cycles or until lock, then the wide gear
- lock after a block of W reference cycles with exactly W divided edges, no run of equal
  decisions longer than `run_max` and no cycle on a rail, and the tracking gear `shift_delay`
  cycles later

With `shift_disable` set the gear is tracking at all times. The searches and their pull-in run
as above, the pull-in's gains fall in stages to the tracking gains, and before lock a block is
judged by `run_max_track` capped at W/2 - 1, below the half-block run of a slipping loop.

A level write (N and a slot) while locked hops to the slot's stored codes on one reference edge
with no restart. The first divided period after the hop runs part of its count at the old
period, for the logic delay and the divider delay, so the hop hands the filter that known error,
(50 ps + 91 ps)(1 - N_old/N_new), which the filter pays out on the fine level from the hop edge. A band hop at a fine rail runs the pull-in gains for 64 cycles and the wide
gains for 128 more before it returns to the gear selected, with shifting disabled as well. The
register map, the search schedule and the stale-code and loss rules are in `rtl/README.md`.

| port | direction | description |
|---|---|---|
| `reg_write`, `reg_address[5:0]`, `reg_data[15:0]` | in | register write on a reference edge; address 0 is the level change (N and slot) |
| `lock`, `gear` | out | lock, and 1 for the tracking gear |
| `cal_fail` | out | the target lies outside the DCO's range; lock never asserts with it |
| `reg_error` | out | a write was refused (N outside 8 to 16, a band step above 192, and others) |
| `state[2:0]` | out | sequencer state |

Every register default is one value for every corner, and no register is trimmed by corner.

| register | reset value | unit |
|---|---|---|
| `kp_pull`, `ki_pull` | 48, 768 | 1/16 LSB, 1/4096 LSB a cycle |
| `kp_wide`, `ki_wide` | 5, 80 | 1/16 LSB, 1/4096 LSB a cycle |
| `kp_track`, `ki_track` | 3, 48 | 1/16 LSB, 1/4096 LSB a cycle |
| `scale_n16` | 42 | 1/64, where 64 means dt = 1.16 ps at N = 16 |
| `band_step` | 100 | fine LSB, the seed of the measured step |
| `lock_window`, `run_max`, `run_max_track` | 64, 8, 64 | reference cycles, decisions |
| `shift_delay`, `loss_blocks` | 16, 1 | reference cycles, blocks |

The gains are scaled by s = `scale_n16` x 16/N (in 1/64). The rebuilt DCO's period is close to
linear in its capacitance, so one fine LSB moves the period by nearly the same amount in every
band, and the phase step of one LSB in a reference cycle, dt, is N times that. The default gives
dt = 1.77 ps at N = 16, and the `dco` bench measures 1.69 / 2.01 / 1.48 ps at tt / ss_hot /
ff_cold (schematic, 2026-12-22, commit c3e2359). That spread stays in the loop gain KP dt.

The band step is measured in the fine search from the seed and learned again at each band hop
made in lock, because the varactors follow the transistor corner while the coarse capacitors
follow the passive spread. Over 2.0 to 4.0 GHz it spans 96 to 109 fine LSB at tt, 106 to 139 at
ss_hot and 70 to 75 at ff_cold (same `dco` runs).

Every search step starts from an aligned restart, and the divider gives its first divided edge on
the ring's rising edge N after the release, whether ck rests high or low. The restart offset is
then the logic's output delay, the ring's start less one ring period, and the divider delay. The
ring's start follows its period (205 / 270 / 398 ps at 4.0 / 3.0 / 2.0 GHz at tt, and within
about 5 ps of that at ss_hot and ff_cold), so the searches take the offset by N, as
154 - 0.229 x 4000/N ps (97 ps at N = 16, 40 ps at N = 8). The model bench releases the DCO and
divider together on transistors at N = 16, 12 and 8, and finds the offset -7 / +34 / -34 ps from
the one taken at tt / ss_hot / ff_cold, the same at every N within 1.2 ps. The spread is mostly
the divider delay's (85 / 121 / 62 ps), and the `restart_offset` row holds it within 40 ps
(`model` bench restart runs, schematic, 2026-12-22, commit 885c9e4).

The logic's outputs (`band`, `fine`, `p`, `ext`, `en` and `restart`) must reach the blocks
50 ps after the rising edge of `ref` at the receiver output, and every model figure below is
given at that delay. The searches' offset holds the 50 ps, so cold lock holds for 25 to 100 ps:
over the cold sweep's 351 starts (N = 8 to 16, 39 places in the band) the worst cold lock is
within 1305 ns at every corner from 25 to 100 ps, with shifting on and with it disabled, while at
0 ps one start at ff_cold never locks, and four with shifting disabled. At the slow and cold
crossing it holds within 1213 ns from 0 to 75 ps, but at 100 ps 10 starts take 2001 to 6321 ns,
and 12 with shifting disabled, one of which never locks (`crossing_slow_cold_delay` in
`signoff/pending`). These are `bench/cold_sweep.sh` runs on the fits that the model bench wrote at
commit 885c9e4 and at the crossing, logic of commit f7011e8, 2026-12-23, noise off. A hop has no
restart, and the start error that it pays out takes the delay as 50 ps. From 0 to 100 ps relock
from 12 to 16 with shifting on stays within 276 ns at every corner and at the crossing over the
relock sweep's 15 scales of the DCO table (`bench/relock_sweep.sh` on the same fits, logic of
commit e517ff8, 2026-12-23, noise off). The flow that would hold the logic to 50 ps is not built yet.

A rise in the selected gains acts on the next edge, but a fall is taken in halving stages of 8
cycles. Each of KP and KI is the larger of its stage value and its selection, so the pull-in gains
of 48 and 768 reach the wide gear's 5 and 80 after three stages (24 and 384, 12 and 192, 6 and
96). The fall from the wide gear to the tracking gear at the reset values is less than half and
takes no stage. The taper is there because a bang-bang integrator swings by a few of its own steps
about the right level, and a gear with much smaller gains cannot hold the level it is handed.
Without it the transistor loop bench, which runs the pull-in gains as its wide gear and shifts one
cycle after lock, ended its tracking cycles at -10.5 ps at tt and -18.4 ps at ff_cold, outside the
+-10 ps window (`loop` bench, schematic, 2026-12-21, commit 1b2521d). With it the bench held the
window through all 32 tracking cycles at every corner and ended at -0.43 / -0.92 / -1.09 ps
(`loop` bench, tt / ss_hot / ff_cold, schematic, 2026-12-21, logic of commit 93e4752 and bench of
commit 2e7cbbb). In the model the worst cold lock over N = 8 to 16 and 39 places in the band
is 1205 / 1229 / 1253 ns with the taper (model bench, 2026-12-23, sources of commit f7011e8, noise
off).

## Results

Figures from the CI run of 2026-12-21 at commit 9f8ff86 (clean clone, `.ci/run`), each row
naming its bench, except the rows of the `dco`, `model` and `loop` benches, which changed on
2026-12-22 and come from their `signoff sim` runs at each corner that day (`dco` at commit
c3e2359, `model` at commit 885c9e4 with the 50 ps logic delay, and `loop` at commit 6183ce6). The
relock rows come from the logic of commit e517ff8 (2026-12-23): the `model` bench's `signoff sim`
run at ss_hot, and `bench/relock_sweep.sh` on the fits that the `model` bench wrote at 885c9e4
(`tests/cases/fit_*.txt`) at tt and ff_cold; at ss_hot that sweep gives the bench's figures. The
cold-lock rows come from the `model` bench's `signoff sim` runs
at each corner of 2026-12-23 and the `cold_crossing` and `logic` benches' run of that day, all on
the sources of commit f7011e8, run before it was committed; those runs gave the same jitter,
bandwidth and lock figures as the table's, and so did the `model` bench at ss_hot on the logic of
e517ff8. "schematic" means transistor schematics with junction areas and estimated wire
loads; nothing is drawn or extracted. "model" means the loop model fitted at that corner by the
`model` bench from the block benches run there, with its noise off. Bold figures miss their row.

| row | specification | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|---|
| output range, lowest frequency | at most 2.0 GHz | 1.202 | 0.748 | 1.929 | `dco`, schematic |
| output range, highest frequency | at least 4.0 GHz | 7.257 | 5.167 | 9.828 | `dco`, schematic |
| band overlap over 2.0 to 4.0 GHz | at least 25 % | 42.30 | 26.79 | 60.22 | `dco`, schematic |
| fine step at 4.0 GHz | at most 2.0 MHz | 1.722 | **2.093** | 1.518 | `dco`, schematic |
| band overlap of bands 31 and 32, worst of 10 mismatch seeds | at least 25 % at tt | 42.37 | | | `dco_mismatch`, schematic |
| fine step at 4.0 GHz, worst of 10 mismatch seeds | at most 2.0 MHz at tt | 1.827 | | | `dco_mismatch`, schematic |
| relock N = 12 to 16 from stored codes, shifting on, slowest of 15 DCO table scales | at most 500 ns (stretch 250) | 0 | 0 | 0 | `model` at ss_hot; `bench/relock_sweep.sh` on the `model` bench's fits; model |
| relock, shifting disabled from reset or just before the hop, slowest of the same 30 runs | at most 3000 ns | 380 | 320 | 376 | as above |
| cold lock with the searches, worst of 351 starts | at most 2000 ns | 1205 | 1229 | 1253 | `model`, model |
| cold lock with shifting disabled from reset, worst of the same 351 (project row) | at most 2000 ns | 1209 | 1233 | 1257 | `model`, model |
| cold lock at the slow and cold crossing, the same 351 starts, shifting on; disabled (project rows) | at most 2000 ns | 1125; 1129 | | | `cold_crossing`, model fitted at the crossing |
| restarts at N = 16, 12 and 8 whose first divided edge misses ck edge N (project row) | 0 | 0 | 0 | 0 | `model` restart runs, schematic |
| restart offset against the one the searches take, worst of N = 16, 12 and 8 (project row) | within 40 ps | -7.0 | 33.7 | -34.2 | `model` restart runs, schematic |
| lock held at the end of the run | at least 32 cycles | 66 | 66 | 66 | `loop`, schematic |
| deterministic jitter, tracking gear, N = 16 | at most 12 ps pk-pk | 2.20 | 3.47 | 2.27 | `loop`, noiseless, schematic |
| power at 4.0 GHz | at most 12 mW at tt | 1.18 | (0.87) | (1.69) | `loop`, schematic, analog blocks only |
| receiver: edge of ref, duty cycle (project rows) | at most 20 ps, 48 to 52 % | 7.98, 50.05 | 12.54, 50.04 | 5.44, 50.05 | `refrx`, schematic |
| model against transistors, phase step | within 20 % | 0.85 | 2.09 | 2.46 | `loop` and model |
| random jitter, 1 to 125 MHz at 4.0 GHz, tracking gear | at most 5 ps rms (stretch 4) | 1.27 | 1.75 | 0.87 | `model`, model estimate, noise on |
| tracking-gear bandwidth, N = 16 | 6.4 to 9.6 MHz at tt (stretch: every corner) | 8.00 | 7.12 | 8.89 | `model`, model estimate, noise on |
| wide-gear bandwidth, N = 16 | below 25 MHz | 15.77 | 14.19 | 18.93 | `model`, model estimate, noise on |
| falls of lock in 2^16 locked cycles with noise, both gears | 0 (project row) | 0 | 0 | 0 | `model`, model estimate, noise on |
| logic bench failures, cases, reset unknowns | 0, at least 6, 0 | 0, 63, 0 | | | `logic`, RTL around the model |
| routing violations, setup and hold slack | 0, at least 0, at least 0 | not built | | | `flow` |

Relock is the time from the level write to the first of 32 reference cycles with the phase error
within 10 ps. Cold lock is the same from the reset release. The cold-lock sweep
(`bench/cold_sweep.sh`) places the target across its band by scaling the DCO's table, at 0 to 0.15
and 0.85 to 1 of the band in steps of 0.01, where the target also lies in a neighbouring band and
the fine search measures the band step there, and at 0.2 to 0.8 in steps of 0.1, at every N from 8
to 16. The `cold_crossing` bench runs the same sweep on the model fitted at the slow and cold
crossing (slow transistors, 0.665 V, -40 C, passives at 1.15), where the band step reaches 161 fine
LSB; its fit is committed as `tests/cases/fit_slow_cold.txt` (`make crossing-model-slow_cold`).
The relock rows are judged at the slowest of 15 scales of the DCO table from 0.998 to 1.002
(`bench/relock_sweep.sh`), because a change of the table by parts in 10^4 moves the stored fine
codes' fractions and the loop's state at the hop. A hop's first divided edge would come (50 ps +
the divider delay)(1 - N_old/N_new) late, 34 / 43 / 30 ps at tt / ss_hot / ff_cold from 12 to 16,
and the hop shift pays out 20 LSB cycles at N = 16, 35 ps at the 1.77 ps an LSB of the scale's
reset value. The corners' fine steps scale that much as they scale the divider delay, so a few ps
remain. The phase error then stays within +-10 ps from the hop on, so relock reads 0 ns, and lock
is asserted again 268 or 524 ns after the hop, after one or two blocks of 64 cycles. The same sweep (model, noise off, logic of commit
e517ff8, 2026-12-23, on the fits that the `model` bench wrote at 885c9e4 and on the crossing's fit):

| relock 12 to 16 over 15 scales of the DCO table | tt | ss_hot | ff_cold | slow and cold crossing |
|---|---|---|---|---|
| shifting on, slowest (ns) | 0 | 0 | 0 | 172 |
| lock asserted again after the hop (ns) | 268 to 524 | 268 to 524 | 268 to 524 | 524 to 780 |
| shifting disabled from reset or before the hop, slowest of 30 (ns) | 380 | 320 | 376 | 424 |
| shifting on, slowest at logic delays of 0, 25, 75 and 100 ps (ns) | 240 | 216 | 276 | 264 |

Without the hop shift the same sweep gave 484 / 544 / 404 / 592 ns with shifting on, missing the
500 ns row at ss_hot and the crossing, and 1092 / 940 / 980 / 1184 ns with shifting disabled. Only
the hop from 12 to 16 has a row; ten hops among N = 8, 9, 12, 15 and 16 over the same scales settle
within 104 / 40 / 120 / 392 ns, against 1716 / 1700 / 1492 / 2076 ns without the shift (model in a
build whose relock scenario takes the two levels as keys, not committed, 2026-12-23;
`hops_all_levels` in `signoff/pending`).

The transistor loop runs whole at every corner. It starts in the wide gear from preset codes with
the divided edge 12 ps late, outside the +-10 ps window, with W = 16, the wide gear at the
pull-in registers' reset values (KP 48/16 LSB, KI 768/4096 LSB a cycle), the tracking gear at its
reset values (KP 3/16, KI 48/4096), both scaled by `scale_n16` x 16/N = 42/64 at N = 16, and the
gear shift on the cycle after lock (`shift_delay` 1). The pull-in closes the start within the
first block, lock asserts at cycle 19, the end of that block, and the tracking gear follows one
cycle later. The filter takes the fall from the pull-in gains in three halving stages of 8
cycles, the hand-over, and the run goes on for 24 cycles at the tracking gains themselves, 48
tracking cycles and 68 in all. The cycles held are counted within +-10 ps at the end of the
record. The deterministic jitter is taken over the 24 cycles after the hand-over, and the
hand-over's own peak to peak is 9.27 / 13.01 / 9.62 ps at tt / ss_hot / ff_cold. Over the
hand-over the phase follows the integrator error that the pull-in's limit cycle leaves at the
shift, so that figure turns on single decisions near the detector's threshold: at ss_hot a divider
0.015 ps slower read 8.46 ps there, and the model's step runs of this set-up over starts of 10 to
20 ps read 4.7 to 14.6 ps (`hand_over_jitter` in `signoff/pending`). The step is 3 ps. `make loop-step-check` on the rebuilt DCO (2026-12-22,
schematic) compares the closed runs at 1.25, 3 and 4 ps up to the first decision within 0.5 ps
of zero, with each run's sigma-delta phase taken out, and the open runs with the gains at zero
within 1 ps after a least-squares line is taken out of their difference. It shows 4 ps safe at
tt and 3 ps at ff_cold. At ss_hot only 1.25 ps passes: the 3 and 4 ps closed runs drift from the
1.25 ps run along a straight line (0.21 and 0.34 ps a cycle, with 0.11 to 0.13 ps of scatter
about it), a ring that runs 0.1 to 0.17 LSB apart at the same preset, and the loop takes that up
as it takes up any frequency error. A 1.25 ps run at ss_hot would take about 2.4 times the closed
run's points, over the 30 minutes a corner, so the bench keeps 3 ps there, and the point stands
in `signoff/pending` (`loop_step_ss_hot`). The power figure
leaves out the logic, which runs in Icarus in this run; the plan budgets it at 0.5 mW. The
ss_hot and ff_cold power is shown for reference.

| loop bench, `signoff sim` at commit 6183ce6 on 2026-12-22, the three corners at once (load 3 on 8 cores) | tt | ss_hot | ff_cold |
|---|---|---|---|
| time points of the closed run | 96,786 | 93,040 | 105,861 |
| Newton iterations of the closed run | 363,716 | 339,694 | 407,213 |
| CPU of the closed run (min) | 17.8 | 16.2 | 19.6 |
| CPU of the bench, whole (min) | 19.7 | 18.3 | 21.6 |

The 52-cycle run of the earlier bench took 74,336 / 71,475 / 81,406 time points and 23.8 / 22.7 /
26.5 CPU-minutes on an otherwise idle machine (commit fa07784), and 12.8 / 13.2 / 16.0 on this
day's machine (commit 885c9e4), so CPU minutes moved 1.7 to 1.9 times between machines for the same
points.

The model's phase record follows the transistor record within 0.85 / 2.09 / 2.46 % rms (71.7 /
117.0 / 59.7 % with the fine step doubled; `loop` bench, commit 6183ce6, 2026-12-22) over the
step response, from the first decision
to the last one before either record comes within 0.5 ps of zero. Past that point both loops sit
in their limit cycles, where a decision that differs on numerical noise moves the wide gear's
integrator by KI. That part spans 4 / 19 / 4 cycles. The model takes the DCO points that the loop
bench measures on the DCO alone at its corner (the preset band's ends and every code within 3 of
the target) times the deck's own ratio to the DCO alone. The ratio counts the ring's cycles over
the closed run's 48 tracking cycles (751 ring cycles) against the cycles that the points give for
the codes held there. Read from the placement run instead, while the open coarse plates still
settle, it put the model 10.73 / 5.98 % off at ss_hot / ff_cold and 20.9 to 34.1 % with the wire
loads doubled. The model writes the loop
deck's registers, so that its sigma-delta enters cycle 0 in the same phase.

## Loop noise and bandwidth

With its noise on, the model draws the ring's white and flicker FM of every device group from the
fit's noise lines (the `dco_noise` figures below), the detector's input noise, and the white phase
noise of a 250 MHz reference whose floor of -160 dBc/Hz gives 0.10 ps rms from 0 to 125 MHz. Every
source has a seeded generator of its own (seed 1 in every run here). Random jitter is the output's
phase noise, from Welch spectra of the DCO's edge times once a reference cycle over 2^15 cycles in
the tracking gear at N = 16, integrated from 1 to 125 MHz. That run also holds the sigma-delta's
and the limit cycle's deterministic part (the noiseless row of the table below), so the figure
is taken whole and not reduced by it. The bandwidth is the -3 dB point of the jitter transfer
from 0.5 ps of sinusoidal reference phase modulation, measured by lock-in over whole modulation
periods at six points a decade from 1 to 100 MHz and 32768 cycles a point. The wide gear's
transfer is taken with its gains written into the tracking registers, because no register holds
the wide gear in lock. Sigma is the rms phase error at the detector in the same run.

Every figure is a model estimate, from `signoff sim signoff/nosgear.toml model --corner C` on
2026-12-22 at commit 885c9e4 (the rebuilt DCO, the divider's restart of this release, and every
model run with the 50 ps logic delay), one run a corner with noise seed 1. The bench took 192 /
199 / 190 CPU-seconds at tt / ss_hot / ff_cold at a load of 3 to 4, of which the DCO noise bench
took 27 to 29 s, the restart runs 38 to 43 s and the model's noise runs 10 s. Each figure is one
noise draw. Over seeds 1 to 6 on the same fits the means were 1.27 / 1.75 / 0.88 ps of random
jitter, 7.65 / 6.92 / 9.21 MHz of tracking bandwidth and 17.55 / 16.76 / 19.95 MHz of wide
bandwidth, and the wide bandwidth of a single draw spread by 0.6 to 1.3 MHz (standard deviation,
model runs of the same day).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| random jitter, 1 to 125 MHz (ps rms) | 1.27 | 1.75 | 0.87 |
| the same run without noise, sigma-delta and limit cycle (ps rms, deterministic) | 0.47 | 0.58 | 0.45 |
| tracking gear at N = 16: bandwidth (MHz), peaking (dB), sigma (ps) | 8.00, 1.58, 1.27 | 7.12, 1.91, 1.76 | 8.89, 1.35, 0.89 |
| wide gear at N = 16: bandwidth (MHz), peaking (dB), sigma (ps) | 15.77, 1.21, 1.08 | 14.19, 1.03, 1.45 | 18.93, 1.34, 0.81 |
| tracking gear at N = 8: bandwidth (MHz), peaking (dB) | 6.76, 1.24 | 6.70, 1.39 | 10.14, 1.54 |
| wide gear at N = 8: bandwidth (MHz), peaking (dB) | 20.63, 1.60 | 21.51, 2.15 | **25.32**, 1.52 |
| falls of lock in the four transfer runs | 1 (wide, N = 8) | 0 | 0 |
| longest run of equal decisions in 2^16 locked cycles, tracking gear / wide gains | 43 / 26 | 47 / 26 | 40 / 21 |
| blocks of 64 cycles over `run_max` with the wide gains, of 1024 | 764 | 858 | 584 |
| falls of lock in those runs | 0 | 0 | 0 |

The tracking bandwidth lies within 6.4 to 9.6 MHz at every corner, so the stretch row is met as
well, and the wide gear stays below 25 MHz. The rows are judged at N = 16, where the random
jitter is defined. At N = 8 the tracking gear reaches 10.14 MHz and the wide gear 25.32 MHz at
ff_cold, over 25 MHz (25.39 MHz on the same fit with no logic delay, and 25.17 and 24.62 MHz in
the draws of the two earlier fits), so the wide gain does not yet hold both N with margin
(`bandwidth_wide_n8` in `signoff/pending`). Lock fell once in the wide gear's transfer at N = 8 at
tt, so that transfer mixes the gears. With the earlier fits lock fell in the tracking gear's
transfer at ss_hot (4 times) and at tt (once) instead. The cause is not found, and the row stands
in `signoff/pending`.

The gain defaults were sized with the model on the bench's three fits of the rebuilt DCO at
N = 16 (`doc/failures.md`, rebuilt DCO). With the scale by N and the earlier gains (wide 4 and
64, tracking 2 and 32) the tracking bandwidth was 4.29 MHz at tt, and the tracking gear lost lock
9 times under noise there. Tracking 3 and 48 with wide 6 and 96 put the wide gear at 23.8 MHz at
ff_cold (31.7 MHz at N = 8). Wide 5 and 80 was kept. Wide 5 and 64 lowered the wide bandwidth
by about 1 MHz but lost lock in the tracking transfer at tt and ss_hot.

At the fitted noise the tracking gear's longest run (40 to 47) stays under `run_max_track` (64).
With about 3 dB more white ring noise it does not, and lock falls. The `lock_noise` case at ss_hot,
N = 16, in the tracking gear, with `dco_jitter_ps=0.153` added to the fitted noise (whose white ring
noise is 0.145 ps a period there), fell out of lock 6 / 10 / 11 times in 2^16 cycles at seeds 1 /
2 / 3, with runs of 74 / 70 / 80 equal decisions. At the fitted noise the same seeds give 0 falls
and runs of 47 / 53 / 45. With each corner's own white ring noise added (0.105 / 0.145 / 0.074 ps)
lock fell twice at tt at seed 2 and not at seeds 1 and 3, 5 and 2 times at ss_hot at seeds 1 and
2, and at seed 3 there lock never came in the tracking gear within 16 us. At ff_cold it held at all
three seeds. So the gains do not hold the falls-of-lock row with 3 dB more white ring noise
(`noise_cases` in `signoff/pending`). These are model estimates on the fits that the `model` bench
wrote at 885c9e4, with the 50 ps logic delay and the logic of d781ee7 (2026-12-22).

With the wide gains held in lock the runs reach 21 to 27 against `run_max` of 8, so most blocks
would fail if the wide gear were held in lock. In operation the wide gear runs in lock only for the
16 cycles before the shift and the 128 wide cycles after a band hop, and no model run lost lock
there, but the run limit of a locked loop in the wide gear is not yet changed.

With no logic delay the relock sweep on the same fits gives relock from 12 to 16 within 240 / 216 /
256 ns with shifting on and 484 / 436 / 464 ns with shifting disabled, the slowest of the bit set
from reset and just before the hop over the 15 scales (`bench/relock_sweep.sh` on the fits that the
`model` bench wrote at 885c9e4, `logic_delay_ps=0`, noise off, logic of e517ff8, 2026-12-23),
against the Results table's 0 / 0 / 0 and 380 / 320 / 376 ns at 50 ps: the hop shift then pays out
12.5 ps more than the hop's error from 12 to 16.

Under the planted fault `fine_unit_doubled` (every varactor doubled) the model bench gave a
tracking bandwidth of 13.24 MHz and a wide one of 29.10 MHz at tt, which fail their rows (same
bench on a patched copy, 2026-12-22, commit 2040f59).

## Mismatch

ASAP7 has no mismatch models, so two benches give every device of the block under test a
threshold offset, the BSIM-CMG instance parameter DELVTRAND, drawn with 20 mV sigma for one fin
over the square root of the device's fin count. `bench/mismatch.sh` writes a copy of the netlist
for each of the fixed seeds 1 to 10 (seed 0 is the design without mismatch). Its generator
(Park-Miller with Box-Muller) uses exact double arithmetic, so mawk, gawk and nawk draw the same
offsets. A positive DELVTRAND lowers |Vt| of either device type, as a one-device operating point
on the TT cards showed. Both benches run at tt only, with two workers.

The DCO bench (`dco_mismatch`) measures the carry pair 31/32 and the step of one fine element
near 4.0 GHz. It finds that element on the design without mismatch, under the run's own corner
and wire load: the lowest band whose fine range holds 4.0 GHz, and of the five codes around
4.0 GHz there, read on the ring nodes, the element with the largest step scaled to 4.0 GHz. At
tt with wlscale = 1 that is element 139 (ring node 4) between codes 139 and 140 of band 11. The
elements on nodes 1, 3 and 4 there read within about 1 % of each other, about the reading's own
scatter, so a small change to the design may move the pick among them. The capacitors are ideal, so mismatch acts through the ring, the varactors and the switches.
The ring is common to both bands of a pair, so a pair's overlap moves with the switches that
change state, and 31/32 changes the most (bits 0 to 4 open and bit 5 closes). Without mismatch
the `dco` bench at tt gives this pair 42.52 %, 0.22 points above the least pair (34/35). The
other carry pairs and elements are not measured. Each run
starts with the ring nodes held at 0.338 V (0.483 vdd), near their running mean, so the bank
capacitors start near their running charge. The fine run takes a 2.4 ps step on ck, as the `dco`
bench did before its points moved to the ring nodes, and measures 7 cycles a code, and crossings
are interpolated by a cubic. The fine step is scaled to 4.0 GHz as (4 GHz / midpoint)^2. Band 32's
window holds at least 4 periods of a bound taken from the same seed's band 31.

The detector bench (`bbpd_mismatch`) draws offsets for every device of the receiver and the
detector. It keeps the circuit of the detector bench, but the cycle before the measured one is
1 ns high and 1 ns low and the decision is read from the SR latch 0.4 ns after the measured ref
edge. After a first run with the source edges together, seven bisection steps on the divided-edge
delay at the detector leave a last bracket of 0.07 to 0.18 ps. No run was left unresolved.

| seed | band overlap 31/32 (%) | fine step of element 139 (MHz) | its midpoint (GHz) | detector offset (ps) |
|---|---|---|---|---|
| 0, no mismatch | not run | not run | not run | not run |
| 1 | 42.58 | 1.7002 | 4.0095 | 0.11 |
| 2 | 42.37 | 1.6784 | 4.0114 | -0.89 |
| 3 | 42.85 | 1.7255 | 4.0129 | -0.14 |
| 4 | 42.83 | 1.8268 | 4.0157 | -0.13 |
| 5 | 42.52 | 1.7278 | 4.0034 | -0.17 |
| 6 | 42.51 | 1.7611 | 4.0033 | -0.44 |
| 7 | 42.77 | 1.7346 | 3.9906 | -0.86 |
| 8 | 42.91 | 1.7766 | 3.9830 | -1.49 |
| 9 | 42.78 | 1.7219 | 3.9987 | -1.03 |
| 10 | 42.95 | 1.7059 | 3.9834 | 0.31 |
| worst of seeds 1 to 10 | 42.37 (seed 2) | 1.8268 (seed 4) | | 1.49 in magnitude (seed 8) |

The overlap spreads over 42.37 to 42.95 % and the fine step over 1.678 to 1.827 MHz, so the
specification's two mismatch rows (at least 25 % and at most 2.0 MHz at tt) hold with 17 points
and 0.17 MHz to spare. Over seeds 1 to 10 the detector's offset has a mean of -0.48 ps and a
standard deviation of 0.57 ps, which our own row (`bbpd_offset_mismatch`) holds to at most 2 ps.
The detector bench without mismatch reads -0.50 ps at tt.

The seeds' figures come from `signoff sim signoff/nosgear.toml dco_mismatch --corner tt` at
commit dad17f1 and `signoff sim signoff/nosgear.toml bbpd_mismatch --corner tt` at commit
1b2521d, both on 2026-12-21 on the schematics. The DCO run made 30 ngspice runs with 63,620 time
points and 210,471 Newton iterations in 4.6 minutes of wall time, and the detector run took about
70 s of wall time. The DCO bench that finds its own element (commit ad9381c, 2026-12-22) picked
element 139 again and gave every seed's figures to the digit, with 3 more runs of seed 0 (70,662
time points and 234,936 iterations in all).

## Blocks

Figures at tt / ss_hot / ff_cold from each block's own bench, run with `signoff sim` on
2026-12-21 at commit 1b2521d with wlscale = 1 (`make wire-load-reference`), on the transistor
schematics, except the divider, whose restart changed on 2026-12-22 and whose figures come from
its bench at commit 0dc6628 that day. No other block's circuit has changed since 1b2521d. Every
bench is in the sign-off configuration.

| block | design | figures | bench |
|---|---|---|---|
| refrx | four-stage LVT inverter taper (3, 6, 12, 24 fins) | delay 28.2 / 36.0 / 22.6 ps, output edge 8.0 / 12.5 / 5.4 ps, duty cycle 50.05 / 50.04 / 50.06 %, 1.9 / 1.9 / 2.2 uW | `refrx` |
| bbpd | matched input inverters, StrongARM latch on the ref rising edge, NAND SR latch, static flop on the ref falling edge | no sign errors, offset -0.50 / -0.54 / -0.50 ps, early settled 1.98 / 1.97 / 1.98 ns before the next ref edge, 1.4 / 1.4 / 1.5 uW. No run of the offset search was unresolved at the retiming edge, so the metastability window is narrower than the search's last bracket, 0.0098 ps. The latch regenerates with a time constant of 3.9 / 5.4 / 2.9 ps and its slowest decision took 43 / 59 / 29 ps, about 1.96 / 1.94 / 1.97 ns before the retiming edge | `bbpd` |
| dco | five single-gate SLVT stages of 32 fins (stage 0 a NAND with en), 76-fin SLVT inverters as fixed load, coarse bit k as 2^k unit cells of 3.15 fF on two-fin LVT switches with each cell's plate wire and junctions and each open plate held at vdd/2 by a divider of two 2 Mohm legs, 192 fine elements of 4-fin SLVT pMOS varactors whose source, drain and body are the code line, LVT output buffer of 8 and 16 fins | see the DCO table below | `dco` |
| divider | four TSPC 2/3 cells, the fourth held in its start-of-count state while bypassed, static output flop; restart sets the state that a divided edge leaves and a blank latch keeps the partial count off div, and the cell-0 clock is enabled only while ck is low, so the release is never counted as an edge | no wrong count, delay 87 / 123 / 63 ps, duty 62.5 % at N = 16 (42.9 % at least over N = 8 to 16), first divided edge on ck edge N after restart at every N with ck resting high or low, 15.1 / 14.0 / 17.1 uW at 4.0 GHz. restart must fall at least 80 ps before a ck rising edge when ck rests low (ss_hot). Top input frequency not run (the bench sweeps it only with `DIVIDER_FMAX=1`) | `divider` |
| outbuf | LVT taper of 1, 4, 12 and 40 fins | driven by the DCO's own output stage with the divider on ck: settled swing 100.0 / 99.96 / 100.0 % of the supply into 20 fF at 4.0 GHz (103.0 / 102.2 / 103.7 % peak to peak with overshoot), delay 33 / 47 / 24 ps, 67 / 65 / 70 uW | `outbuf` |

The short benches took 18.3 CPU-minutes over the three corners at commit 1b2521d. The divider
bench, the only one of them that prints its cost, now takes 35,763 to 35,838 time points,
121,340 to 122,680 Newton iterations and 123 to 167 s of ngspice CPU a corner (commit 0dc6628).

### DCO

The `dco` bench measures the ends of every band that reaches into 2.0 to 4.0 GHz, five adjacent
fine codes around 4.0 GHz in every band that holds it, and the supply sensitivity at the code
nearest 4.0 GHz. The figures come from `signoff sim signoff/nosgear.toml dco` at each corner on
2026-12-22 (schematic): the wlscale = 1 columns at commit c3e2359, except the line bounce at tt
and ss_hot, which ran with `DCO_BOUNCE=1` at commit e28b56a (the same `dco` bench), and the
wlscale = 2 column with `--at wlscale=2` and `DCO_BOUNCE=1` at commit e28b56a. At wlscale = 1 the bench
took 33,386 / 27,788 / 47,351 time points and 113,083 / 90,125 / 167,218 Newton iterations at tt /
ss_hot / ff_cold (178 / 153 / 281 CPU-seconds at a load of 4 to 8), half of what it took before
its points moved to the ring nodes (`doc/failures.md`, blocks). Bold figures miss their row.

| figure | tt | ss_hot | ff_cold | wlscale = 2, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| lowest frequency, band 63 at fine 192 (GHz) | 1.202 | 0.748 | 1.929 | 1.202 / 0.748 / 1.929 |
| highest frequency, band 0 at fine 0 (GHz) | 7.257 | 5.167 | 9.828 | 5.942 / 4.098 / 8.347 |
| least band overlap over 2.0 to 4.0 GHz (%) | 42.30 | 26.79 | 60.22 | 45.02 / 30.93 / 61.98 |
| band holding 4.0 GHz, fine code nearest to it | 11, 140 | 3, 168 | 23, 157 | 8, 150 / 0, 52 / 21, 156 |
| fine step at 4.0 GHz, largest in every band that holds it (MHz) | 1.722 | **2.093** | 1.518 | 1.679 / 1.853 / 1.542 |
| mean fine step in the 4.0 GHz band (MHz) | 1.688 | 2.007 | 1.477 | 1.638 / 1.826 / 1.472 |
| band step at 4.0 GHz (fine LSB) | 96.4 | 106.2 | 69.6 | 90.0 / 99.3 / 66.0 |
| band step over 2.0 to 4.0 GHz (fine LSB) | 96.4 to 108.9 | 106.2 to 138.6 | 69.6 to 74.8 | 90.0 to 103.7 / 99.3 to 130.5 / 66.0 to 71.4 |
| largest carry (ordinary band steps), bands | 1.001, 15 to 16 | 1.004, 5 to 6 | 1.004, 47 to 48 | 1.001 / 1.002 / 1.003 |
| ring start, en to the first ck edge at band 0 (ps) | 114.0 | 160.5 | 83.6 | 138.9 / 201.9 / 98.5 |
| open coarse plates, lowest and highest level (V) | 0.034, 0.679 | 0.029, 0.637 | 0.035, 0.714 | 0.046, 0.665 / 0.040, 0.627 / 0.050, 0.699 |
| supply sensitivity at 4.0 GHz (MHz/mV) | 6.07 | 6.13 | 5.29 | 5.85 / 5.23 / 5.24 |
| DCO supply power near 4.0 GHz (mW) | 1.092 | 0.773 | 1.599 | 1.066 / 0.728 / 1.589 |
| line bounce, mean fine step with 1 kohm code lines against 10 ohm (%) | -0.19 | -0.35 | -0.45 | -0.28 / -0.58 / -0.45 |

Every point is read on the five ring nodes, both edges, rather than on ck, whose sharp edge lands
on the time grid at a phase that moves each cycle (single periods on ck scattered by 6e-4 at
ff_cold). The band ends run at 3 ps over 1.5 cycles after 0.7 cycles and 0.3 ns of settling. The
fine steps run at 1.2 ps over 3 cycles a code, each band from the saved running state with its
codes rising, and are scaled to 4.0 GHz as (4 GHz / midpoint)^2. A single step then holds within
about 2 % at ss_hot, where the open plates still settle after the start. Read on ck at 2.4 ps, the
steps at ff_cold spread from 1.17 to 1.73 MHz, so the earlier figures there (1.731 MHz, a 59.66 %
overlap and a 1.030 carry) were that scatter. The band step is the coarse unit in
fine LSB, taken in period, where both banks add linearly. A carry is the band step at fine code 0
where the code carries into bit 1 or higher, over the mean of the ordinary steps on either side.
The supply sensitivity moves the DCO's own supply by +-10 mV with the code lines held at the
corner's supply, and the power is the DCO supply's mean over the codes within 3.9 to 4.1 GHz.
The line bounce runs the five codes of the 4.0 GHz band again with every code line driven through
10 ohm instead of the decoder's 1 kohm. Every run reads within 0.6 %, so the bounce does not
move the fine step.

The fine step at ss_hot misses its row by 5 % with wlscale = 1. The two-fin coarse switches load
a closed unit resistively at the top of the range, so the fine LSB in period grows by 11 % from
band 0 to bands 3 and 4, where 4.0 GHz lies at ss_hot. Seven sizings of the switch, the units and
the fixed load are recorded in `doc/failures.md` (rebuilt DCO), and none met the fine step at
ss_hot, the overlap at ss_hot and the bottom of the range at ff_cold together.

The supply sensitivity K, 6.07 / 6.13 / 5.29 GHz/V at 4.0 GHz, gives the supply noise that alone
makes 1 ps rms of jitter. For white supply noise S_v seen by the ring, inside a loop of tracking
bandwidth fc, sigma_t^2 = K^2 S_v pi / (2 f0^2 fc) with K in Hz/V and f0 = 4.0 GHz. With fc the
tracking gear's bandwidth at N = 16 from the model (8.14 / 7.50 / 9.10 MHz), 1 ps rms needs S_v
below 2.2e-18 / 2.0e-18 / 3.3e-18 V^2/Hz, or 1.50 / 1.43 / 1.82 nV/sqrt(Hz), at tt / ss_hot /
ff_cold. A supply tone of amplitude A at fm above fc gives 1 ps rms at A = sqrt(2) 2 pi fm f0
sigma_t / K, which is 0.59 / 0.58 / 0.67 mV at fm = 100 MHz. With wlscale = 2 the sensitivity is
1 to 15 % lower, which loosens these limits for the same fc (A in proportion, S_v with the
square). These are first-order estimates from the ring's static sensitivity. No run has put noise
or a tone on the supply, and noise on the decoder's supply, which drives the code lines, would
move the varactors as well.

## DCO phase noise

Every figure in this section is an estimate of random noise from the transistor schematic. The
ASAP7 model cards give no noise parameters, so every .noise run uses BSIM-CMG's defaults for the
thermal noise and the flicker (NOIA, NOIB, NOIC, EF), and the flicker figures depend on them.

The `dco_noise` bench runs the DCO at the code that the model bench's DCO table puts nearest
4.0 GHz in the slowest measured band that holds it, from the DCO pilot's saved running state, and
a check run holds it within 1 % of 4.0 GHz. One transient at 100 steps a cycle (trap) gives the
ring's impulse sensitivity from 30 charge kicks of 1 % of a node's swing charge, six a node at
interleaved phases 41/30 cycles apart, so that the five nodes cover the cycle at 30 phases. The timing shift of each
kick comes from a fit of every ring node's crossings, both ways, with one common period and a
phase offset for each segment between kicks. We take the sensitivity as the same for every node
against the phase from that node's own rising crossing, because the stages are alike. Each device
group is then biased again at 24 points of one cycle with the voltages of the transient, and
.noise (default sparse solver, because KLU breaks .noise) gives its short-circuit noise current
into its ring node, white at f0 and flicker from a fit of S = A/f + B between 1 kHz and 1 MHz. A
group's period jitter is the integral over the cycle of h^2 S/2, and its flicker FM is
HM1 = (H/T0)^2 A, with H the integral of h weighted by the flicker's modulation over the cycle.

| group | devices |
|---|---|
| `ring_nmos` | the pull-down of every stage, with stage 0's NAND stack (its ring4 and en devices and the wire of their middle node) |
| `ring_pmos` | the pull-up of every stage |
| `coarse_bank` | every unit capacitor, switch, plate divider and plate wire |
| `fine_bank` | the 192 varactors, identical elements on one node and in one state taken once with a count |
| `fixed_load` | the fixed-load inverters with their wire, the hold device on ring0, and the output buffer's first stage with its wire on ring2 |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring frequency of the run, band / fine code | 4.0033 GHz, 12 / 42 | 4.0030 GHz, 4 / 59 | 4.0035 GHz, 25 / 15 |
| white period jitter, ring nMOS | 78.0 fs | 106.9 fs | 54.6 fs |
| white period jitter, ring pMOS | 71.0 fs | 97.3 fs | 49.9 fs |
| white period jitter, coarse bank | 26.4 fs | 38.2 fs | 15.1 fs |
| white period jitter, fine bank | 0.03 fs | 0.07 fs | 0.01 fs |
| white period jitter, fixed load | 3.3 fs | 5.2 fs | 1.7 fs |
| white period jitter, all groups (rms a period) | 108.8 fs | 149.6 fs | 75.5 fs |
| flicker FM HM1, ring nMOS / pMOS | 5.54e-11 / 5.44e-11 | 5.92e-11 / 6.07e-11 | 3.93e-11 / 3.91e-11 |
| flicker FM HM1, all groups | 1.098e-10 | 1.199e-10 | 7.85e-11 |
| free-running phase noise at 1 MHz | -87.9 dBc/Hz | -86.2 dBc/Hz | -90.0 dBc/Hz |
| free-running phase noise at 10 MHz | -110.7 dBc/Hz | -108.2 dBc/Hz | -113.7 dBc/Hz |
| 1/f^3 corner | 1.16 MHz | 0.67 MHz | 1.72 MHz |
| impulse sensitivity, rms (normalised) | 0.959 | 1.048 | 0.855 |
| kick charge, largest edge shift of a kick | 0.79 fC, 0.73 ps | 0.59 fC, 0.84 ps | 1.10 fC, 0.64 ps |
| phase fit residual, rms | 2.9 fs | 3.9 fs | 4.4 fs |
| detector input-referred timing noise, rms | 20.8 fs | 38.3 fs | 15.8 fs |
| CPU of the bench, time points | 39 s, 8,596 | 39 s, 8,597 | 42 s, 8,607 |

The phase noise is L(f) = F^3 sum(WHITE^2)/f^2 + F^2 sum(HM1)/(2 f^3) at the run's frequency F,
and the 1/f^3 corner is where the two terms meet. The sensitivity is normalised as
Gamma = 2 pi q h/T0, with q the supply charge of one cycle over the five nodes. Every figure
comes from `bench/dco_noise.sh` as the `model` bench ran it in the runs of the loop noise section
(`signoff sim signoff/nosgear.toml model --corner C`, 2026-12-22, commit 2040f59), and the same
figures are the fit lines that the model's noise runs read.

The ring's own devices set the jitter and nearly all of HM1. The coarse bank's share is the noise
of its switches and plate dividers reaching the ring node through the unit capacitors, and the
varactors add under 0.1 fs. Against the earlier DCO with two-gate stacks (90.8 fs and an HM1 of
2.40e-11 at tt, `dco_noise` at commit 26bed67, 2026-12-21) the white jitter is 20 % higher and the
flicker FM 4.6 times, so the 1/f^3 corner has moved from 364 kHz to 1.16 MHz at tt.

The checks of the step and the kick size were made on the earlier DCO at tt and have not been
repeated on the rebuilt one. There, 200 steps a cycle moved every figure by under 0.6 %, kicks of
2 % moved them by under 1 %, and a run without kicks read a mean shift of 0.4 fs and 6 fs rms a
kick. On the rebuilt DCO at tt, six kicks a node against eight moved the fit by at most 0.9 %,
and starting from the saved running state instead of an operating point cut the fit's residual
from 68 / 122 / 25 fs to 12 / 17 / 15 fs (`doc/failures.md`, measurement). Open bank plates that
still settle after the 1.2 ns lead change each node's edge shape on their own. The
fit weighs every node and direction the same in each segment, which takes out a drift
that differs between nodes, and the kicks alternate in sign by pairs, which takes the common drift
out of the mean. Every run lies within 0.09 % of 4.0 GHz.

What the method leaves out:

- The bank groups' noise current rises with frequency, since it reaches the ring through a
  capacitor, and it is taken at f0 for every harmonic of the sensitivity. Their flicker gives no
  1/f current at the ring node, so their HM1 is 0. A slow change of a closed switch's resistance
  or of a code line's level moves the banks' capacitance and so the frequency, and that is not
  covered.
- Stage 0's NAND stack is one source, so the flicker of its two nMOS counts as fully correlated.
- The output buffer's second stage is left out. Its noise moves the ck edge but does not build
  up in the ring's phase.
- The detector figure is the white noise of the StrongARM input pair only, from .noise at the
  bias of the sampling instant with the divided edge at the flip point (found by bisection),
  over the noise bandwidth 1/(4 tau) of the regeneration (tau 3.76 / 5.42 / 4.22 ps from the
  split's growth), divided by the slope of the sampled divided edge. The input inverters and the
  pair's flicker, which moves the flip point slowly, are left out.

### Fit lines

The `model` bench writes the noise bench's figures into the fit file.

| key | unit | meaning |
|---|---|---|
| `dco_noise_f0_hz F` | Hz | ring frequency of the noise run |
| `dco_noise GROUP WHITE_FS HM1` | fs, 1 | rms period jitter of one period at F from a group's white noise, and its flicker FM as S_y(f) = HM1/f, one line for each of `ring_nmos`, `ring_pmos`, `coarse_bank`, `fine_bank` and `fixed_load`. The variance of a period T is WHITE_FS^2 T F, and the groups add |
| `bbpd_noise_fs X` | fs | detector input-referred timing noise, rms |

## Corner crossings

The locked corners pair slow transistors with low supply, high temperature and high passives, and fast
transistors with the opposite. We ran each block's shortest bench (for the DCO, its only bench)
once at four crossings that the ranges of process, supply, temperature and passives allow, with
`make crossing-slow_cold` and the like, two at a time. Each crossing is a locked corner with some
settings moved by `signoff sim --at`, so each bench keeps the corner's name. The runs used commit
1b2521d (the rebuilt DCO with its varactor fine bank) and ran on 2026-12-21 on the transistor
schematics. They took 61.8 CPU-minutes (16.3, 18.6, 12.6 and 14.3 a crossing in the order of the
table below). The DCO took 7 to 11 minutes of each, the divider 3.8 to 5.3 (42,500 to 42,700 time
points and 145,000 to 148,000 Newton iterations), the detector about 1 and the others under 0.5.
Only the divider bench prints its own CPU, points and iterations, so the other benches' shares
come from the times of their files.

| crossing | process | supply | temperature | passives | from the corner | run folder |
|---|---|---|---|---|---|---|
| slow and cold | ss | 0.665 V | -40 C | 1.15 | ss_hot, temp = -40 | `crossing_slow_cold` |
| fast and hot at low supply | ff | 0.665 V | 125 C | 0.85 | ff_cold, temp = 125, vdd = 0.665 | `crossing_fast_hot_low_supply` |
| slow transistors, low passives | ss | 0.665 V | 125 C | 0.85 | ss_hot, rspread = cspread = 0.85 | `crossing_slow_passives_low` |
| fast transistors, high passives | ff | 0.735 V | -40 C | 1.15 | ff_cold, rspread = cspread = 1.15 | `crossing_fast_passives_high` |

No block stopped working at any crossing. The DCO missed a row at three of them (bold), and every
other block met its rows.

| block | crossing | figures | rows |
|---|---|---|---|
| dco | slow and cold | 0.865 to 6.026 GHz, overlap **16.07 %**, fine step 1.748 MHz, 4.0 GHz in band 6, band step 132 to 160 LSB, start 138 ps, 7.78 MHz/mV, open plates 0.030 to 0.644 V | overlap missed |
| dco | fast and hot, low supply | 1.529 to 7.881 GHz, overlap 61.3 %, fine step **2.0825 MHz** (mean 1.886 MHz in band 15), band 15, band step 66 to 72 LSB, start 104 ps, 5.92 MHz/mV, open plates 0.030 to 0.632 V | fine step missed |
| dco | slow, low passives | 0.978 to 5.637 GHz, overlap 43.57 %, fine step **2.128 MHz** (mean 1.997 MHz in band 5), band 5, band step 89 to 106 LSB, start 147 ps, 6.07 MHz/mV, open plates 0.035 to 0.638 V | fine step missed |
| dco | fast, high passives | 1.491 to 9.124 GHz, overlap 46.85 %, fine step 1.758 MHz, band 17, band step 90 to 100 LSB, start 90 ps, 5.55 MHz/mV, open plates 0.032 to 0.714 V | met |
| divider | slow and cold | 0 wrong counts, delay 108 ps | met |
| divider | fast and hot, low supply | 0 wrong counts, delay 81 ps | met |
| divider | slow, low passives | 0 wrong counts, delay 114 ps | met |
| divider | fast, high passives | 0 wrong counts, delay 68 ps | met |
| bbpd | slow and cold | 0 sign errors, offset -0.85 ps, regeneration 4.9 ps, slowest decision 67 ps | met |
| bbpd | fast and hot, low supply | 0 sign errors, offset -0.39 ps, regeneration 3.8 ps, slowest decision 50 ps | met |
| bbpd | slow, low passives | 0 sign errors, offset -0.53 ps, regeneration 5.2 ps, slowest decision 63 ps | met |
| bbpd | fast, high passives | 0 sign errors, offset -0.45 ps, regeneration 2.7 ps, slowest decision 30 ps | met |
| outbuf | slow and cold | swing 100.0 %, delay 40 ps | met |
| outbuf | fast and hot, low supply | swing 99.99 %, delay 31 ps | met |
| outbuf | slow, low passives | swing 99.99 %, delay 43 ps | met |
| outbuf | fast, high passives | swing 100.0 %, delay 26 ps | met |
| refrx | slow and cold | edge 9.55 ps, duty cycle 50.05 %, delay 33.7 ps | met |
| refrx | fast and hot, low supply | edge 7.47 ps, duty cycle 50.04 %, delay 26.6 ps | met |
| refrx | slow, low passives | edge 10.92 ps, duty cycle 50.04 %, delay 34.6 ps | met |
| refrx | fast, high passives | edge 6.15 ps, duty cycle 50.05 %, delay 23.4 ps | met |

The MHz/mV figure is the DCO's supply sensitivity at 4.0 GHz, and the open plates are the
coarse plates' lowest and highest level over the measured bands. The largest carry from one band to
the next was 1.002 to 1.012 ordinary band steps.

The divider bench no longer sweeps the input frequency, so these runs give no top frequency. Its
netlist is the one that counted right up to 7.03, 10.75, 7.04 and 12.43 GHz at the same four
crossings in the runs of commit 454c6ac (2026-12-21), above the DCO's band 0 at each of them
(6.03, 7.88, 5.64 and 9.12 GHz).

The misses:

- At slow and cold the band step grows from 132 fine LSB at 4.2 GHz to 160 LSB near 2.0 GHz,
  and the overlap falls below 25 % from the pair of bands 9 and 10 (3.5 GHz) down to the pair
  22 and 23 (16.07 %). The band step in LSB is the coarse unit over the varactor's capacitance
  swing, and at ss_hot the same DCO steps 106 to 139 LSB (overlap 26.78 %), so the varactor
  swings 15 to 20 % less at -40 C, while the coarse unit is an ideal capacitor that does not
  follow temperature.
- At fast, hot and low supply the worst single fine step reads 2.0825 MHz (band 15, code 143 to
  144) beside 1.80 to 1.84 MHz for its neighbours, and the band ends give 1.925 MHz at 4.0 GHz.
  The same five codes run alone from the crossing run's saved state read 1.82 to 2.01 MHz at the
  bench's 2.4 ps step and 3 ns window, and 1.88 to 1.93 MHz at 1.2 ps and 6 ns. The miss is the
  numerical error of a single step, which the bench puts at up to 8 %, and the fine step there
  lies near 1.9 MHz.
- With slow transistors and low passives the band ends give 2.02 MHz at 4.0 GHz in band 5, and
  band 5's codes run alone at 1.2 ps and 6 ns read 1.95 to 2.02 MHz, so this miss is real. It is
  the ss_hot miss (2.077 MHz, a pending row), set by the transistors. The lower passives move
  4.0 GHz from bands 3 and 4 to bands 5 and 6 and leave the step about where it was.

Nothing in the DCO was changed for these runs. The band step spans 66 to 160 fine LSB over the
crossings, where 25 % overlap allows at most 144, so the coarse unit and the varactor must track
each other more closely than an ideal capacitor and a MOS varactor do. Building part of each
coarse unit from the fine bank's varactor would make them track over process and temperature.
This is a change to the DCO generator and is not done. The fine step at ss_hot and at slow
transistors with low passives has its own open note in the failure notes. The loop bench was not
run at the crossings. The model bench ran at slow and cold only (`make crossing-model-slow_cold`,
2026-12-23, sources of commit 6246716, 3.9 CPU-minutes): relock 464 ns (stretch missed; 172 ns over
the 15 scales of the relock sweep on its fit with the logic of e517ff8), relock with shifting
disabled 716 ns, random jitter 1.47 ps rms (estimate), tracking and wide bandwidths
7.19 and 13.89 MHz, no fall of lock under noise, restart offset +19.4 ps, and cold lock over its
351 starts 1125 ns, 1129 ns with shifting disabled. Its fit is the one that the `cold_crossing`
bench runs. A run of the same bench at commit ce7dba8, before the band step measurement reached
the crossing's steps, gave the same fit and the same figures but for its cold sweep of six places
(1077 ns), which missed the starts that never locked (see Results and the failure notes).

## Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. `make -j3
wire-loads` runs every bench whose rows bear on transistors at wlscale = 2 at the three corners,
the mismatch benches at tt. The reference at wlscale = 1 is the CI run of 2026-12-21 at commit
9f8ff86 (`doc/figures_signoff.csv`, written by `make wire-load-reference-signoff` from that run's
figures). The DCO and short benches at wlscale = 2 ran at commit 1b2521d, the model and loop
benches at e1ca8f8 (the logic with its gain taper) and the mismatch benches at fa07784, all on
2026-12-21 on the transistor schematics, with the same DCO and block netlists as the reference.
A margin moved is the change of the distance to the nearer limit, so a negative figure is margin
lost. These runs predate the divider's restart and the searches' offset by N of 2026-12-22, so
their model rows hold the earlier restart, and they have not been run again.

| runs at wlscale = 2 (CPU-minutes) | tt | ss_hot | ff_cold |
|---|---|---|---|
| dco | 8.3 | 6.2 | 11.8 |
| refrx, bbpd, divider, outbuf | 17.4 for the three corners | | |
| model | 18.4 (a loaded machine) | 6.6 | 6.9 |
| loop | 26.3 | 24.7 | 29.1 |

Generated by tools/gen_wire_load_table.sh from doc/figures_signoff.csv (wlscale = 1) and build/signoff/wire_loads/{dco-ff_cold, dco-ss_hot, dco-tt, loop-ff_cold, loop-ss_hot, loop-tt, mismatch-tt, model-ff_cold, model-ss_hot, model-tt, short} (wlscale = 2).

| row | corner | limit | unit | wlscale = 1 | wlscale = 2 | margin moved |
|---|---|---|---|---|---|---|
| range_low | tt | at most 2 | GHz | 1.2023 | 1.202 | +0.0006 |
| range_low | ss_hot | at most 2 | GHz | 0.7481 | 0.7478 | +0.0003 |
| range_low | ff_cold | at most 2 | GHz | 1.9293 | 1.929 | +0.0007 |
| range_high | tt | at least 4 | GHz | 7.2566 | 5.942 | -1.3149 |
| range_high | ss_hot | at least 4 | GHz | 5.167 | 4.098 | -1.069 |
| range_high | ff_cold | at least 4 | GHz | 9.8281 | 8.347 | -1.4812 |
| band_overlap | tt | at least 25 | % | 42.3 | 45.07 | +2.8 |
| band_overlap | ss_hot | at least 25 | % | 26.78 | 30.97 | +4.19 |
| band_overlap | ff_cold | at least 25 | % | 59.66 | 61.9 | +2.2 |
| fine_step | tt | at most 2 | MHz | 1.765 | 1.746 | +0.019 |
| fine_step | ss_hot | at most 2 | MHz | 2.0773 | 1.895 | +0.1821 |
| fine_step | ff_cold | at most 2 | MHz | 1.7305 | 1.591 | +0.1393 |
| band_overlap_mismatch | tt | at least 25 | % | 42.37 | no figure | - |
| fine_step_mismatch | tt | at most 2 | MHz | 1.8268 | no figure | - |
| relock | tt | at most 500 | ns | 64.0 | 112 | -48.0 |
| relock | ss_hot | at most 500 | ns | 260.0 | 484 | -224.0 |
| relock | ff_cold | at most 500 | ns | 132.0 | 68 | +64.0 |
| relock_stretch (stretch) | tt | at most 250 | ns | 64.0 | 112 | -48.0 |
| relock_stretch (stretch) | ss_hot | at most 250 | ns | 260.0 | 484 | -224.0 |
| relock_stretch (stretch) | ff_cold | at most 250 | ns | 132.0 | 68 | +64.0 |
| relock_no_shift | tt | at most 3000 | ns | 412.0 | 156 | +256.0 |
| relock_no_shift | ss_hot | at most 3000 | ns | 412.0 | 896 | -484.0 |
| relock_no_shift | ff_cold | at most 3000 | ns | 220.0 | 72 | +148.0 |
| cold_lock | tt | at most 2000 | ns | 1245.0 | 1341 | -96.0 |
| cold_lock | ss_hot | at most 2000 | ns | 1137.0 | no figure | - |
| cold_lock | ff_cold | at most 2000 | ns | 1229.0 | 1369 | -140.0 |
| random_jitter | tt | at most 5 | ps rms | 1.2906391 | 1.266 | +0.0246692 |
| random_jitter | ss_hot | at most 5 | ps rms | 1.8216764 | 1.473 | +0.3486569 |
| random_jitter | ff_cold | at most 5 | ps rms | 0.89750271 | 0.8915 | +0.00599602 |
| random_jitter_stretch (stretch) | tt | at most 4 | ps rms | 1.2906391 | 1.266 | +0.0246692 |
| random_jitter_stretch (stretch) | ss_hot | at most 4 | ps rms | 1.8216764 | 1.473 | +0.3486569 |
| random_jitter_stretch (stretch) | ff_cold | at most 4 | ps rms | 0.89750271 | 0.8915 | +0.00599602 |
| bandwidth_tracking | tt | 6.4 to 9.6 | MHz | 7.5999899 | 7.618 | +0.0181857 |
| bandwidth_tracking_corners (stretch) | tt | 6.4 to 9.6 | MHz | 7.5999899 | 7.618 | +0.0181857 |
| bandwidth_tracking_corners (stretch) | ss_hot | 6.4 to 9.6 | MHz | 6.597504 | 7.467 | +0.869735 |
| bandwidth_tracking_corners (stretch) | ff_cold | 6.4 to 9.6 | MHz | 9.3036539 | 8.744 | +0.5595515 |
| bandwidth_wide | tt | at most 25 | MHz | 15.984794 | 15.65 | +0.335359 |
| bandwidth_wide | ss_hot | at most 25 | MHz | 13.676621 | 16.76 | -3.082537 |
| bandwidth_wide | ff_cold | at most 25 | MHz | 18.43474 | 19.66 | -1.22320 |
| lock_tt | tt | at least 32 | cycles | 50.0 | 50 | 0 |
| lock_all | tt | at least 32 | cycles | 50.0 | 50 | 0 |
| lock_all | ss_hot | at least 32 | cycles | 50.0 | 50 | 0 |
| lock_all | ff_cold | at least 32 | cycles | 50.0 | 50 | 0 |
| deterministic_jitter | tt | at most 12 | ps pk-pk | 9.34647 | 6.876 | +2.47037 |
| deterministic_jitter | ss_hot | at most 12 | ps pk-pk | 8.455712 | 8.274 | +0.18158 |
| deterministic_jitter | ff_cold | at most 12 | ps pk-pk | 6.696439 | 5.399 | +1.297875 |
| power | tt | at most 12 | mW | 1.17537410109 | 1.163 | +0.01193205097 |
| model_agreement | tt | at most 20 | % | 0.804 | 20.88 | -20.077 |
| model_agreement | ss_hot | at most 20 | % | 10.729 | 34.12 | -23.394 |
| model_agreement | ff_cold | at most 20 | % | 5.977 | 28.66 | -22.679 |
| logic_failures | tt | at most 0 | cases | 0.0 | no figure | - |
| logic_cases | tt | at least 6 | cases | 47.0 | no figure | - |
| logic_reset_unknowns | tt | at most 0 | outputs | 0.0 | no figure | - |
| divider_hop_count | tt | at most 0 | periods | 0.0 | 0 | 0 |
| divider_hop_count | ss_hot | at most 0 | periods | 0.0 | 0 | 0 |
| divider_hop_count | ff_cold | at most 0 | periods | 0.0 | 0 | 0 |
| bbpd_sign | tt | at most 0 | cases | 0.0 | 0 | 0 |
| bbpd_sign | ss_hot | at most 0 | cases | 0.0 | 0 | 0 |
| bbpd_sign | ff_cold | at most 0 | cases | 0.0 | 0 | 0 |
| bbpd_offset | tt | -2 to 2 | ps | -0.502528 | -0.8668 | -0.364249 |
| bbpd_offset | ss_hot | -2 to 2 | ps | -0.54369 | -0.9351 | -0.39138 |
| bbpd_offset | ff_cold | -2 to 2 | ps | -0.499909 | -0.6377 | -0.137766 |
| bbpd_offset_mismatch | tt | at most 2 | ps | 0.573 | 0.727 | -0.154 |
| outbuf_swing | tt | at least 90 | % | 100.0 | 100 | 0 |
| outbuf_swing | ss_hot | at least 90 | % | 99.96 | 99.9 | -0.1 |
| outbuf_swing | ff_cold | at least 90 | % | 100.0 | 100 | 0 |
| refrx_edge | tt | at most 20 | ps | 7.983 | 8.881 | -0.898 |
| refrx_edge | ss_hot | at most 20 | ps | 12.543 | 14.15 | -1.609 |
| refrx_edge | ff_cold | at most 20 | ps | 5.443 | 5.923 | -0.480 |
| refrx_duty | tt | 48 to 52 | % | 50.048 | 50.05 | +0.001 |
| refrx_duty | ss_hot | 48 to 52 | % | 50.037 | 50.04 | 0 |
| refrx_duty | ff_cold | 48 to 52 | % | 50.055 | 50.05 | +0.001 |
| lock_noise | tt | at most 0 | losses | 0.0 | 0 | 0 |
| lock_noise | ss_hot | at most 0 | losses | 0.0 | 0 | 0 |
| lock_noise | ff_cold | at most 0 | losses | 0.0 | 0 | 0 |

Rows with no figure at either load, by bench: `flow` (flow_route_violations, flow_setup_slack, flow_hold_slack).

The logic bench has no transistors and no corner, so wlscale does not reach it. The flow is not
built.

The DCO and block rows hold with doubled wire loads at every corner:

- The wires cost the top of the range most. Each ring node carries its open coarse plates'
  doubled wire through their unit capacitors, so the top falls by 15 to 21 %. At the bottom every
  switch is closed and holds its plate and wire at ground, so the bottom moves by under 0.1 %. At ss_hot the top is 4.098 GHz, 98 MHz above 4.0 GHz,
  the smallest margin in the table.
- The fine step at ss_hot, missed at wlscale = 1 (2.077 MHz, a pending row), reads 1.895 MHz,
  because 4.0 GHz moves from band 3 to band 0, where the coarse switches' resistance does not
  yet enlarge the fine LSB.
- The band step falls a little (96 to 109 fine LSB at tt with wlscale = 1, 90 to 104 with
  wlscale = 2, and 106 to 139 against 99 to 130 at ss_hot), so the overlap grows by 2 to 4
  points. The switched-capacitor fine bank of the last release lost its overlap to the plate wire
  here (9.6 % at tt), and the varactor fine bank has no such plate.
- The supply sensitivity at 4.0 GHz is 6.07 / 6.13 / 5.29 MHz/mV at tt / ss_hot / ff_cold with
  wlscale = 1 and 5.85 / 5.23 / 5.24 MHz/mV with wlscale = 2. The open coarse plates stay within
  0.029 to 0.714 V at both loads.
- The detector offset moves by up to 0.39 ps (-0.94 ps at ss_hot), the receiver's edge slows by
  0.5 to 1.6 ps (14.2 ps at ss_hot), and the divider's delay grows from 87 / 123 / 63 ps to
  108 / 158 / 76 ps. The divider bench no longer sweeps its input frequency. With the same
  netlist at wlscale = 2 it counted right up to 7.15 / 4.53 / 10.73 GHz in the runs of commit
  454c6ac (2026-12-21), above the rebuilt DCO's top at each corner (5.94 / 4.10 / 8.35 GHz).

The loop and model rows:

- The transistor loop locks at cycle 19 and holds 50 cycles within +-10 ps at every corner, with
  a deterministic jitter of 6.88 / 8.27 / 5.40 ps pk-pk.
- The model's step response follows the transistor loop's within 6.15 / 3.47 / 10.56 % (92.9 /
  95.2 / 83.3 % with the fine step doubled; `loop` bench at wlscale = 2, commit b0dcd38,
  2026-12-22), with the same closed runs as the runs of e1ca8f8 above. In those runs it missed by
  20.9 / 34.1 / 28.7 %, because the deck's ratio to the DCO alone was read over the first 5 ns
  after the ring starts, while the open coarse plates still settle, and doubled wire slows that
  settling. The ratio now counts the closed run's tracking cycles, and the margin table above
  still shows the runs of e1ca8f8.
- At ss_hot one of the 18 cold starts never locks (N = 16 with the target at place 0 of its band,
  next to the range's fast rail, a pending row). The other 17 take 977 to 1269 ns. Relock with
  shifting on takes 484 ns there, inside its 500 ns row and over the stretch row (logic before the
  hop shift).
- The DCO mismatch bench now finds its element under the run's own wire load (commit ad9381c,
  2026-12-22). At wlscale = 2 it takes element 149 of band 8, and over the 10 seeds the overlap of
  bands 31 and 32 is at least 44.86 % and the fine step at most 1.815 MHz, both rows met. In the
  run of commit fa07784 the bench took the codes of wlscale 1, which ran at 3.61 GHz, and stopped.
  The detector's offset over 10 seeds has a standard deviation of 0.727 ps.

## Plots

- `plots/dco_tuning.png`: band ends at fine code 0 and 192 at each corner over the bands that reach
  into 2.0 to 4.0 GHz, and the top of the range, from the `dco` bench runs of
  `make wire-load-reference` at commit 1b2521d on 2026-12-21 (schematic, wlscale 1), made by
  `tools/plots.sh tuning`.
- `plots/phase_noise_tt.png`: phase noise of the 4.0 GHz output in the tracking gear at tt from the
  model with each noise source alone, every source together and no noise (the sigma-delta's and
  the limit cycle's deterministic part), from the fit of `signoff sim signoff/nosgear.toml model
  --corner tt` at commit 93e4752 on 2026-12-21 (the logic with the gain taper), made by
  `tools/plots.sh phase-noise` (`make phase-noise`). Every curve is a model estimate.
- `plots/lock_transient_tt.png`: phase error at the detector per reference cycle through the
  pull-in, lock, the shift and the taper into the tracking gear, from the `loop` bench at tt,
  `signoff sim` at commit fa07784 on 2026-12-21 (whole loop on transistors, noiseless), made by
  `tools/plots.sh lock`.

## Not yet characterised

These stand in `signoff/pending` with every other row, case and fault that is not met or not
built:

- The OpenROAD flow, with its routing and slack rows and its hold fault, and the sequencer's
  standby state are not built.
- The fine step at 4.0 GHz misses at ss_hot with wlscale = 1 (2.093 MHz).
- With doubled wire loads one of the 18 cold starts at ss_hot never locks.
- At the corner crossings the DCO's overlap falls to 16.07 % at slow and cold, and its fine step
  misses with slow transistors and low passives. The loop bench was not run there, and the model
  bench at slow and cold only. There cold lock misses 2 us at a 100 ps logic delay.
- The run limit of a locked loop in the wide gear is not changed, the cause of the falls of lock
  in the transfer runs (once in the wide gear at N = 8 at tt) is not found, and the wide gear's
  bandwidth at N = 8 reads 25.32 MHz at ff_cold, over 25 MHz.
- The wire-load runs predate the divider's restart and the searches' offset by N.
- Only the hop from 12 to 16 is held to its row. The cases of the other hops, of large phase and
  frequency errors, of a reference tone and of 6 dB more white ring noise and ten times its
  flicker are not built, lock falls in the tracking gear with 3 dB more white ring noise, and the
  jitter transfer does not yet start below 1 MHz.
- A target just above band 0 at fine code 0 repeats the searches without `cal_fail`.
- The loop bench's closed run takes 93,040 to 105,861 time points a corner since it runs 24
  cycles past the hand-over, 18.3 to 21.6 CPU-minutes a corner on the machine of 2026-12-22 and
  about 1.8 times that on the slower machines of earlier runs, over the 20 we aim at. CI (147.3
  CPU-minutes in the run at bd730e7 on a slow machine, before that) leaves room for the flow's 30
  only when the machine runs fast (`ci_budget`).
- The phase error over the gear's hand-over reaches 13.01 ps pk-pk at ss_hot on transistors, and
  its figure turns on single decisions near the detector's threshold (`hand_over_jitter`).
- The loop bench's step check shows 3 ps safe at tt and ff_cold but only 1.25 ps at ss_hot.

Besides these, the supply sensitivity gives no measured supply-noise or supply-tone response, only
the estimates under Blocks. Seed 0 of the mismatch benches, the divider's top input frequency and
the checks of the noise bench's method were not run on these sources.
