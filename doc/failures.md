# Design failures

Each failure met on the way, with its cause and the fix. The newest are at the end of each section.

## Blocks

- **DCO band overlap under 25 % at tt (13.6 %) and ff_cold (10.4 %), and 24.7 % at ss_hot.** The coarse bits were not binary in effect, because the fixed 0.15 fF plate wire and the switch junctions took a larger share of the small bits, so every carry into a high bit was 1.04 to 1.39 ordinary steps. Bit k is now 2^k copies of the bit-0 cell, plate wire, switch fins and junctions included, and the range was re-centred for the extra off-state plate capacitance. The attempts, with band-end frequencies (top / bottom of the range):
  - unit cells of 3.0 fF on two-fin switches, 100-fin dummies: top 3.72 GHz at ss_hot, short of 4.0 GHz;
  - 3.2 fF, 56-fin dummies: ss_hot 4.115 / 0.763 GHz, ff_cold bottom 1.938 GHz;
  - 3.2 fF, 44-fin dummies: the band step at ss_hot ran from 74 LSB (band 0) to 130 LSB near 1.4 GHz, because a two-fin switch (5.1 kohm at ss_hot) loads its unit at the top of the range;
  - six-fin switches: the band step flattened (134 / 131 / 138 LSB in band 0) but the top at ss_hot fell to 3.665 GHz;
  - four-fin switches, 24-fin dummies: overlap 26.4 % at ff_cold;
  - four-fin switches, 15-fin dummies, 3.15 fF units and 0.212 fF fine elements: overlap 30.7 / 33.1 / 28.8 % at tt / ss_hot / ff_cold with the range and fine step met (the design now in `spice/dco.sp`).
- **Carries read too large when a band was measured soon after its switches opened** with the ring running. An opened plate settles toward vdd through its bias resistor with a time constant of about 10 ns, so band 32 at fine 0 read 0.2 % slow 1 to 3 ns after the carry from band 31 (settled, the carry is 1.007 steps). The DCO bench runs each band on its own, from the operating point.
- **Fine steps at ss_hot read 0.79 to 1.30 MHz** right after the ring started, because the open plates' mean creeps back to vdd over about 10 ns and the frequency rises about 0.2 % in 40 ns. The fine-step points are taken after a 30 ns lead.
- **The loop deck started 1.5 LSB slow and crept for tens of nanoseconds (tt), and after the placement the ring in the closed loop still ran about 2 LSB fast.** The coarse units' plates had a 10 ns time constant (3 Mohm a unit), so after any start or band change they stayed pumped below vdd for tens of nanoseconds. A 45 ns open-loop deck at code 40 crept 1.85 MHz, and the DCO alone and the deck differed by 2.4 to 2.9 LSB at each corner. The coarse unit now takes 0.4 Mohm, the fine element's 1.4 ns time constant, and the same deck holds within 0.05 MHz from 3 ns on, where the DCO alone and the deck now agree to 0.004 LSB at tt. It costs 1.2 uW a closed coarse unit, about 55 uW at 4.0 GHz at tt. The fine-step lead went from 30 ns to 5 ns.
- **"Timestep too small" at node band0 in the band-ends run of band 17 at ff_cold with a 4 ps step,** after the plate resistors were lowered. The code line (1 kohm and 1 fF, a 1 ps time constant) is stiff at that step. The DCO bench caps its step at 3 ps, which ran through.
- **"Timestep too small" at ss_hot in band 9 with a 7.3 ps step,** with no code change. The DCO bench caps its step at 4 ps.
- **The bottom of the range at ff_cold moved 2.5 times from ss_hot with ideal bank capacitors** (ring drive spread 1.87 times the capacitor spread 1.35). The fixed part of each ring node is gate capacitance of dummy inverters, which tracks the drive, and the ring uses SLVT devices. f_low at ff_cold is still only 2.7 % below 2.0 GHz.
- **MOS capacitors with drain, source and bulk on one rail broke the operating point at tt and ff_cold.** They were replaced by dummy inverters.
- **"Timestep too small" in the DCO bench when an open bank plate swung to 0.3 V below ground** and its switch clamped it. Every plate now has a DC path to vdd (3 Mohm for a unit, times rspread), so an open plate sits near vdd, and the bench runs without the retries it used to need (reltol = 1e-4 and xmu = 0.4, then a 20 % shorter step).
- **The kit's inverter cell would not simulate as the DCO's clock load.** The kit netlist names devices M* and gives W=, which the OSDI model rejects. The bench renames them N* and drops W= when it extracts INVx1_ASAP7_75t_L.
- **The divider's fourth cell counted 24 instead of 16 at N = 16 (tt).** In the TSPC flops the first-stage node floats low while the clock is high and rose about 0.2 V, so the low-threshold device it drives let the next node leak away. That device is high-threshold (nmos_sram) in every flop.
- **div glitched at restart release (tt).** A TSPC output that stays high across a clock edge dips briefly. The output flop is a static master-slave, and the mod flops store their level high-true so that it is never high two cycles running.
- **After an aligned restart the first divided edge came on the third ck edge,** so every search step started with the divided clock two DCO periods and the start delay late (0.6 ns at 4 GHz, 1.1 ns at 2 GHz), and the fine search ended tens of LSB fast at every N. No restart state alone gives a full first count, because with N = 8 the first three cells are a plain counter and sel is high in half of its states. The cells now restart one state past the wrap, and a blank latch, set by restart and cleared by the first rise of mod1, keeps the partial count off div. The first divided edge comes on ck edge N + 1 at every N and corner.
- **The divider's fmax at N = 16 fell from 9.6 to 8.3 GHz (tt)** when the blank gating was first one-fin, because the output flop's input could no longer settle before out0 rose. The blank device in the output NOR is three fins and the sel device two, which gives 9.6 GHz again.
- **The output buffer's swing read 103 %,** because it was taken as maximum less minimum and counted overshoot. It is now the settled high less the settled low over the last quarter of each half period, with the DCO's own output stage and the divider on ck.
- **The detector's metastability bound was given as 0.005 ps,** half of the bisection's last bracket. The bench now prints the bracket itself, 0.0098 ps, as the bound.
- **The divider's operating point failed at ff_cold,** because the latches have no unique DC state. The transient starts from zero volts (uic) under restart, which sets every state node.
- **"Timestep too small" on the divider bench's clock driver at 1.5 GHz with 13 ps steps (tt, ff_cold).** The maximum step is capped at 5 ps.
- **Detector signs all reversed in its first bench.** The bench's div driver had three inverters, so div reached the detector inverted. The driver now has an even number of stages.
- **Detector offset of -4.5 ps at tt.** div and ref went straight into the StrongARM input pair, whose two sides then saw unequal slopes and drivers. Each input now passes through a matched inverter pair first.
- **Detector offset moved from -0.14 ps to -1.19 ps (tt) and -1.94 ps (ss_hot) when the receiver's edge was sharpened to 5.6 ps.** The delay of the detector's first buffer depends on its input edge rate, so ref and div no longer matched. That buffer became an SLVT n3 over RVT p1 stage and the receiver's last stage was cut to 24 fins (8 ps edge), which gives about -0.5 ps at every corner.
- **"Timestep too small" at ref_in.** 50 ohm driving about 0.2 fF of gate with a 20 ps maximum step. The receiver bench now uses a 2 ps maximum step, and ref_in carries its 1 fF of wire.
- **The DCO bench took about 19 CPU-minutes a corner.** Each band run spent about 12 of its 25 to 35 s on the operating point (about 600 iterations) and the 2 ns lead, and about half of the 46 bands run at tt lay outside 2.0 to 4.0 GHz, where no figure but the range ends reads them. The pilot now saves every node of the ring 6 ns after its start at band 0 fine 0, when the open plates have settled, and each band run starts from that state with en high and its codes only closing switches. A restarted run at band 20 (tt) read the settled frequency from its second cycle on, so it needs no lead. Only the bands that reach into 2.0 to 4.0 GHz are run, with one band beyond each end. The bench took 9.5 CPU-minutes at tt (signoff sim, 2026-12-21).
- **Band ends taken from the operating point read up to 0.05 % slow** at 1.8 ns after en, because the ring's first swings kick the open plates, which then settle with their 1.4 ns time constant. At the first point of the earlier band runs this left about 0.01 % (band 20 at tt). The runs from the saved state read the settled frequency, which moved the least overlap at tt from 30.23 to 30.31 %.
- **The band overlap read two fine ranges that do not meet as a large overlap,** because it took the top of band b+1 less the bottom of band b, which holds only if band b+1 runs lower. With the coarse bank's top bit at 16 unit cells (fault `coarse_msb_halved`) band 32 runs above band 31. The overlap is now the part of the two ranges that both hold, as a share of the larger range, and is negative when they lie apart. With that fault the DCO bench at tt reads -610.52 % (signoff sim, 2026-12-21).
- **With the coarse bank's top bit halved, the DCO bench stopped at band 13 (tt) with 2 cycles in a window.** Band 63 then holds 47 units instead of 63, so the pilot's estimate, linear in the band code between band 0 and band 63, put the middle bands about 13 % too fast, more than the windows' 15 % margin less their spare cycle. A band's cycle is now also taken from the two bands below it once they are measured, and a band whose window held under 3 cycles runs once more with windows half as long again. The faulty run at tt then needed that second run at bands 13 and 14 only.
- **A fine step read 1.256 MHz against 1.280 MHz for the same codes (band 9, tt)** in a run started from the saved state instead of the operating point. Each point at the 2.4 ps step carries about 50 kHz of numerical error that depends on the whole deck before it, so a single step moves by up to 8 %. The fine-step runs still start from the operating point with the same codes before the five measured ones, so the figure repeats for the same five codes. Those codes follow the band ends (0.05 % on the top of a band moves its centre code by about 1.5 codes), so with the band ends now read from the saved state the figure moved from 1.90 to 1.94 MHz at ss_hot and from 0.92 to 0.88 MHz at ff_cold, where the four steps read 0.51 to 0.88 MHz. Not mended: at ss_hot the figure lies 3 % under its limit, about its own numerical error, and its error against a finer step has not been measured.
- **The band step at band 9 (tt) read 127.38 LSB in one bench and 125.81 LSB in the next,** while 8 ns windows at the same 3 ps step give 126.53 LSB. A 4-cycle window near 4 GHz carries about 0.01 % of numerical error at a 3 ps step, which is about 0.7 % of one band step. Not mended: the band step has no limit, and longer windows near 4 GHz would cost about a minute a corner.
- **The DCO bench cost 364, 302 and 534 CPU-seconds at tt, ss_hot and ff_cold** (the CI run of commit 1a80c72, schematic, 2026-12-22), and its figures carried more numerical error than its comments gave. The band runs took 62 to 64 % of the Newton iterations and the fine points 27 to 35 %. A run from the saved state spends about 0.2 s on its operating point and state load, so the cost lies in the time points, most of which went to windows of about four cycles on ck and to fixed settling. Carrying several bands in one run would save only that start, because each band change kicks the ring as the start does, so each band still runs alone. The points are now read on the ring nodes (`dco_freq.sh --ring`) over short windows, with the steps unchanged for the band ends (3 ps) and halved for the fine points (1.2 ps). The pilot is unchanged, because its 6 ns run saves the state that every other run starts from.
  - ck is the output stage's sharp edge into the clock load, and it meets the time grid at a phase that moves from cycle to cycle. Single periods of band 22 at ff_cold scatter by 0.15 ps (6e-4) at 3 ps and by 0.10 ps at 2.4 ps, with cubic crossings too, and by 0.005 ps at 1.2 ps. The ring nodes' slower edges hold within about 1e-4 at ff_cold and 2e-5 at tt and ss_hot at 3 ps. The band ends on ck carried up to about 2e-4 of this error. Read on the ten ring streams over 1.5 cycles, they come within 3e-5 of runs of several nanoseconds at the same step (band 20 at tt, bands 4 and 20 at ss_hot, bands 22 and 63 at ff_cold). The least overlap at ss_hot, between bands 18 and 19, reads 26.79 % against 26.78 % before and 26.80 % from about 30 ring periods a point at 3 ps.
  - The first period on ck that starts 0.1 ns after a run's start read 2.7 % short at band 20 (ss_hot). Closing the band's switches from the saved state kicks the ring, and single periods on the ring nodes read 4e-3 short at 0.19 ns and come within 1e-5 only from 0.44 ns there, about eight stage delays. The first point therefore settles 0.3 ns and 0.7 cycles, and a fine-code step 0.05 ns and 0.6 cycles.
  - Band ends at 2.4 ps would have moved every end by 1.5e-4 (tt) to 4e-4 (ss_hot) toward the value at 1.2 ps, which is the step's own error and cancels in the overlap. They stay at 3 ps, so the ends move only by the old error.
  - Fine points on the ring nodes at 2.4 ps over 3 cycles alternated by 75 kHz from window to window at ff_cold (band 24, code 87), 5 % of a step. At 1.2 ps the same windows hold within 15 kHz.
  - A band's cycle comes from the two nearest measured bands, with the step between them taken as positive, so that a carry that runs the wrong way cannot shorten it. With the coarse_msb_halved patch applied to a copy, the bench at tt runs bands 11 to 53 without a second run and reads an overlap of -434.82 % (44,000 time points).
  - The line-bounce check (`DCO_BOUNCE=1`), which had read -6.0 % at ff_cold with wlscale 1 on ck, reads -0.45 % there on the ring nodes at 1.2 ps, within the error of a mean step, so the code line's bounce does not move the fine step measurably at that corner either.
  - The fine step at ff_cold read 1.7305 MHz from one step of band 25 (code 17) that reads 1.4987 MHz in the new bench and 1.5092 MHz over ten cycles at 1.2 ps. On ck the steps of bands 23 to 25 spread from 1.17 to 1.73 MHz, so the old figure was good to about 20 % there, not the 8 % its comment gave. At ss_hot the old 2.0773 MHz came from code 60 of band 4, which reads 2.0009 MHz over ten cycles at 1.2 ps, while code 61 reads 2.0992 MHz there and 2.0928 MHz in the new bench. The fine step row at ss_hot stays missed, by about 5 %.
  - Not mended: after a start from the saved state the open plates still relax, and the ring speeds up by about 40 kHz a ns over the first 4 ns at ss_hot (band 4, code 60, twelve windows of 0.8 ns at 1.2 ps from 2735 to 2949 kHz above 4.0 GHz), by about 20 kHz a ns at tt (band 11, code 140) and by under 10 kHz a ns at ff_cold. Each fine step at ss_hot therefore reads up to about 2 % small, against about 4 % with the old points 3.5 ns apart. A state saved later in the pilot would remove it, but the model bench shares the pilot.

  The same bench before and after (dco bench, signoff sim, schematic; before from the CI run, after from runs of 2026-12-22 at a load of 5 to 8 on 8 cores):

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| f_low_ghz | 1.2023 | 1.2023 | 0.7481 | 0.7481 | 1.9293 | 1.9293 |
| f_high_ghz | 7.2566 | 7.2566 | 5.1670 | 5.1670 | 9.8281 | 9.8281 |
| overlap_min_pct | 42.30 | 42.30 | 26.78 | 26.79 | 59.66 | 60.22 |
| fine_step_mhz | 1.7650 | 1.7220 | 2.0773 | 2.0928 | 1.7305 | 1.5175 |
| kdco_mhz | 1.6986 | 1.6884 | 2.0092 | 2.0069 | 1.4337 | 1.4774 |
| band_step_lsb (min, max) | 96.41 (96.41, 108.91) | 96.42 (96.42, 108.92) | 106.26 (106.26, 138.65) | 106.23 (106.23, 138.61) | 69.58 (69.25, 75.84) | 69.60 (69.60, 74.78) |
| carry_max_steps (band) | 1.0037 (21) | 1.0011 (15) | 1.0037 (5) | 1.0035 (5) | 1.0304 (61) | 1.0035 (47) |
| power_mw | 1.0927 | 1.0917 | 0.7733 | 0.7728 | 1.6006 | 1.5987 |
| start_ps | 113.97 | 113.97 | 160.47 | 160.47 | 83.64 | 83.64 |
| supply_sensitivity_mhz_per_mv | 6.0738 | 6.0717 | 6.1288 | 6.1293 | 5.2892 | 5.2873 |
| plate_max_v, plate_min_v | 0.6790, 0.0337 | 0.6790, 0.0337 | 0.6379, 0.0295 | 0.6374, 0.0291 | 0.7140, 0.0351 | 0.7140, 0.0351 |
| time points | 64,453 | 33,386 | 54,792 | 27,788 | 91,602 | 47,351 |
| Newton iterations | 224,286 | 113,083 | 183,725 | 90,125 | 332,138 | 167,218 |
| CPU (s, the bench's own) | 364.0 | 183.5 | 301.7 | 152.7 | 533.7 | 285.2 |

## Logic and co-simulation

- **A 40-bit output port hung ngspice under ivlng.** The ivlng shim carries one 32-bit word a port. The wrapper's outputs are split into ports of at most 32 bits.
- **One 228-bit dac_bridge crashed ngspice 45** (a realloc of -2147483648 bytes). The cause was not found. The outputs are bridged in groups of at most 32 bits.
- **Logic outputs unknown at 1 ps in the unit bench, and 13 unknowns in the first reset test.** A reset set by a declaration initializer gives no falling edge. Both benches drive the reset in an initial block.
- **Icarus 13's `$isunknown` gave wrong answers on wide concatenations.** The benches reduce each output with XOR instead.
- **The fine search ended 5 to 10 LSB off with 8 steps,** because it could not undo an early decision made wrong by the restart offset. It has 10 overlapping steps.
- **A 32-edge band count reads "at or above the target" for a DCO up to about 59 ps a cycle slow.** The band search raises its fine code by that much, so that a target between two bands' crossings lands mid-range.
- **A late run held on fine 0 drove the fine search down wrongly.** Such a run now leaves the search code where it is.
- **cal_fail from fine rails alone was unreliable,** because the phase wraps when the frequency is far off. A search that ends in band 0 or 63 counts once more at the end code of that band.
- **A leftover of 2 to 4 LSB after the searches took the wide gear up to 2.8 us to close.** For 64 cycles after the searches the wide gear runs at the pull-in gains (`kp_pull` and `ki_pull`, whose reset values are twice KP and four times KI of the wide gear).
- **The restart offset taken by the searches was 100 ps, while the model fit gives 270 ps at tt** (ring start 209 ps, divider 87 ps, less the receiver's 26 ps). Cold lock in the model then took 2.3 to 5.2 us at tt, or never settled. The offset is 270 ps, and runs may now be shifted by up to 40 LSB before they are lengthened, which brings cold lock to 1.4 to 1.6 us at tt. A target within about 12 LSB of fine code 0 then ends a few LSB high, which the unit bench lists as a miss.
- **The first lock block after a preset never passed,** because the block's mark was the edge count that the synchroniser still held from before the clear. The first block now takes its mark on the second edge after the clear, from a count sampled after it, so the first lock comes W + 2 cycles after the first reference edge.
- **Stale codes took 5.5 us to recover after a hop,** because a hop waited 16 failed blocks (acquire_blocks) before it cleared the slot. A hop now clears the slot and takes the cold path on the first slip, where the edges counted since the block's mark differ from the cycles since it. Good stored codes start a hop tens of ps off and never slip; a DCO 1 % off slips within about 50 cycles.
- **A run of 34 late decisions before a downward band hop,** because the proportional step was clamped at fine code 0 while the integrator crept down. The band now hops as soon as the proportional step would be clamped.
- **Lock was lost after an upward band hop** (53 decisions of one sign), because the band-step register (129 LSB) missed the DCO's step. After a hop the filter runs the pull-in gains for 64 cycles.
- **Lock was then lost 87 to 157 cycles after a hop** with the ff_cold fit, because 64 pull-in cycles left the integrator up to about 1 LSB off. The hop is followed by 128 cycles at the wide gains, and a hop made in the tracking gear corrects the band step that the next hop uses.
- **False cal_fail at the slow end at N = 8 (ff_cold fit),** because a count of exactly 32 leaves the sign open from about 69 ps a cycle fast to 54 ps slow, more than a band there. At band 63 the range check also takes the detector's sign after 30 periods. The same rule at band 0 gave a false cal_fail for a target 3.8 LSB inside the top, so band 0 keeps the count alone.
- **Verilator found a combinational loop** (block_end to clear to load to cold start to time-out). block_end is no longer gated by clear.
- **Yosys built a divider for the offset weight.** The run lengths come from a short list with a constant table.
- **Cold lock never completed once the model took the ring's real restart.** The held DCO parks ck high, and the divider's clock gate, NAND(ck, restart_n), took the release as a clock edge, so the first divided edge came on ck edge N and not N + 1 as the searches, the model's fit and the divider bench (which held ck low) took it. The ring's start also follows its period, 205 ps at 4.0 GHz and 398 ps at 2.0 GHz (tt), while the fit took the 4.0 GHz figure for every band. A restart run of the DCO driving the divider, added to the model bench, put the first divided edge 180 / 199 / 237 ps before the searches' 270 ps at N = 16 / 12 / 8 (tt), and with the count and the start by frequency taken from it, 16 of 18 cold starts in the model never settled. The divider now enables its cell-0 clock only while ck is low, so the release is never counted, and restarts in the state that a divided edge leaves, so the first divided edge comes on ck edge N whether ck rests high or low. The searches take the offset by N (97 ps at N = 16 to 40 ps at N = 8), with 50 ps of logic output delay in it, and the model runs at that delay. A first edge on ck edge N + 1 with an offset by N (350 to 540 ps) was tried first: at N = 8 the fine runs shifted by up to 40 LSB, cold lock took about 1.5 us, and a target 45 LSB into band 63 at ff_cold was never reached. The worst cold lock over N = 8 to 16 and six places is now 1097 / 1125 / 1209 ns at tt / ss_hot / ff_cold, and the transistor offset lies within 34 ps of the one taken at every corner (model bench, 2026-12-22, commit 885c9e4).
- **With shifting disabled the loop did not acquire, and a band hop in lock lost lock.** `shift_disable` held the tracking gear, and the filter then also skipped the pull-in after the searches and the pull-in and wide stages after a band hop, so the tracking gains were left with the searches' error of a few LSB; and before lock the tracking gear was judged by `run_max` (8), which its ordinary runs under noise pass in few blocks. In the model on the committed fits, cold starts with the bit set from reset (N = 8, 12, 16, six places, 50 ps logic delay, noise off) never locked within 16 us in 18 of 54 (5 / 9 / 4 at tt / ss_hot / ff_cold, the 9 also in the `model` bench at ss_hot) and only 14 settled within 2 us; at ss_hot the lock at N = 12 before the hop never settled, so relock with shifting disabled had no figure; and the logic bench's drifts through a fine rail lost lock at the hop. The pull-in and the band hop's stages now run in either gear, and before lock the tracking gear is judged by `run_max_track` capped at W/2 - 1, below the half-block run of a slipping loop (with `run_max_track` alone a loop 1 % off asserted lock). All 54 starts then settle within 1101 / 1037 / 1149 ns at tt / ss_hot / ff_cold, and with noise on (seed 1) within 1149 ns with lock asserted by 1369 ns; with shifting on the 54 runs' figures are unchanged.

## Loop bench

- **A node named vdd lost its connection past the 100th node of an instance line.** ngspice read it as the .param vdd. The top netlist's supply ports are named vdda and vssa, and the loop deck's supply net vdd_macro.
- **The first phase error came out 77 ps instead of 30 ps.** The placement run wrote more registers than the closed run, and the wrapper's set-up takes a fixed time per register, so the ring started 46 ps later in one run than in the other. Every run now writes the same registers.
- **The measurement tool refused the loop's waveform ("time does not increase").** ngspice printed ten digits, and two time points 1 fs apart at an event looked equal. The loop deck prints fifteen digits.
- **ngspice's wrdata with an unknown vector name wrote no file and still exited 0.** The benches check the log and the record's end time, and the measurement tool fails on a missing file.

- **Lock was lost 16 cycles after the gear shift** in the first closed loop (transistor receiver, detector and buffer, behavioural DCO and divider, tt). After the shift the tracking gear's 0.25 LSB step let the phase drift one way for about 15 cycles, well inside 3 ps, and the run limit of 8 failed the block, so the loop fell back to the wide gear. The tracking gear now has its own run limit (`run_max_track`, 32 by default), and the count of exactly W edges still catches a slipping loop.
- **The closed loop at ff_cold stopped with "Timestep too small" at 158.8 ns** (reference cycle 38, just after the phase error crossed zero in the wide gear, before lock). Floating bank plates were the likely cause. With every plate biased to vdd the loop at ff_cold runs past that point to its gear shift with the standard tolerances.
- **The DCO alone and the whole deck disagreed by 9.8 LSB at the same code (tt).** The DCO bench starts from an operating point and the loop deck from zero volts, so the open plates settle differently. A placement run of the whole deck measures the deck's own frequency and moves the preset, and the open plates start at 0.54 vdd (coarse) and 0.76 vdd (fine), which held the frequency within 0.02 % over 40 ns where a start at vdd crept 0.26 %.
- **The DCO fit at ff_cold with a 5 ps step stopped with "Timestep too small" at 0.22 ns.** The fit uses the loop's own 2.5 ps step.
- **The band guess at ff_cold missed the 4.0 GHz band (near band 22).** The coarse pass extrapolates past its last point and moves the band by the fine-code estimate.
- **With the final DCO the loop locked late at every corner and each run passed the bench's 50-minute limit.** In the first ten cycles at tt the ring ran about 2 ps a cycle fast once the decisions turned, about 2.3 LSB against the placement, and the wide gear's integrator took some 70 cycles to take it up. The first lock block also never passes after a preset, because the edge counter's synchroniser still holds the count it read during the set-up. The transistor loop now runs its wide gear at the reset values of the pull-in registers, the gains the logic uses for the 64 cycles after its searches, and shifts on the cycle after lock. The first-block fault in the lock detector was mended later: the first block after a clear counts from a mark sampled after the clear.
- **The ten-cycle step check fails at 2.5 and 5 ps (tt).** The ring's frequency itself moves with the maximum step, about 0.14 % between 1.25 and 5 ps, so even with each step placed on its own the phase differs by 1.9 ps and one decision in ten. The loop runs at 2.5 ps, because 1.25 ps costs 1.8 times as much.
- **The ten transistor cycles of the split run counted two wrong-sign corrections at ss_hot.** The measurement tool reads EARLY at the falling reference edge, and the detector updates its output just after that edge, so the column holds the decision of the cycle before. The check reads each decision and the filter level a quarter period after the falling edge.
- **The ten transistor cycles then counted one wrong-sign correction at ss_hot,** because the check asked for a level step of at least KP while the filter's proportional step is KP times the band's scale, 22/16 LSB there against KP 24/16. The check asks for half of KP, since the scale is never under 13/16.
- **The model comparison over the ten cycles failed with "the transistor error never stays within 3 ps",** because a run started 8 ps late in the tracking gear had not settled by its tenth cycle. The split run's cycles are compared over every cycle (`window all`).
- **In the tracking gear the ten-cycle comparison could not tell a doubled fine step** (9.6 % against 18.2 % with the fine step doubled at ss_hot), because a 0.25 LSB proportional step moves the phase too little in ten cycles. The ten cycles run in the wide gear, where the doubled step reads 79 to 119 %.
- **A two-point coarse pass (bands 0 and 20) stopped at ss_hot,** because band 20 runs near 1.8 GHz and a 2 ns window held only two cycles. The pass keeps its four bands.
- **The placement chased its own noise.** Two runs of the deck at the same static code read 0.27 LSB apart at ff_cold, so a quarter-LSB tolerance took up to four placement runs of a minute each. The tolerance is now half an LSB, the placement runs at most twice, and the second time moves the preset to the deck's target without another run, with the first divided edge moved by the predicted change of the static code's period.
- **Editing loop.sh while it ran would have corrupted the running job,** because bash reads a script as it goes. The bench bodies are one function, read whole before the first run, and the call ends with `exit` on its own line, because a run at tt that had printed every figure still ended with a syntax error when bash read on past the call into the edited file.

- **The loop bench stopped at every corner in a CI run with "the step to band 10 fine 96 opens a switch"** (2026-12-21, commit b507b68). The DCO frequency runs had gained a check that every code step only closes switches, which the band runs from a saved ring state need, but the loop bench's coarse pass steps across bands in one run on purpose. The check now holds only the first codes of a run that starts from a saved state, and the coarse pass gives the same four frequencies as before the check.

- **The step check's rule could not pass for a bang-bang loop.** Asking for the same decisions within 0.2 ps over ten cycles fails whenever an error sits within numerical noise of zero, where the loop may decide either way. The check now compares each step's closed run with the finest up to the first decision whose error lies within 0.5 ps of zero in either run, and an open run with every gain at zero over all its cycles, both within 1 ps. At tt (signoff sim of the step check, 2026-12-21, schematic, 14 ps start, each step placed on its own) the closed runs agreed over the six cycles before that decision, within 0.78 ps at 3 ps and 2.17 ps at 4 ps with no decision changed, and the open runs differed by 1.05 ps at 3 ps and 2.86 ps at 4 ps. So only 1.25 ps passed. The 4 ps run's own placement put its first edge 2.1 ps early. At 3 ps the open runs differed because their presets had different fractions (98.375 and 95.8125 LSB), so the sigma-delta gave each a different code pattern and the 1.25 ps record zigzagged by about 0.5 ps a cycle. The open runs now take the finest step's preset and first edge, and the straight line of their difference (start and frequency, which the loop bench's own placement takes out) is removed before the comparison. Rerun with open runs alone at 1.25 and 3 ps (`LOOP_CHECK_KINDS=open`, same day), the 3 ps open run differed from the finest by 0.091 ps once the line was taken out, so with the closed runs above 3 ps is the largest step shown safe and the loop runs there. The 4 ps step was not run again, because its closed run already missed. The first check cost 50.8 CPU-minutes at a load of 5 to 7, of which 1.25 ps took 25.1 (32,832 points and 102,261 iterations for eight closed cycles), 3 ps 13.1 and 4 ps 10.4. The rerun cost 19.7 CPU-minutes at a load of 2 to 5 (open runs of 32,825 points and 102,242 iterations at 1.25 ps, 14,249 and 54,016 at 3 ps).
- **A 14 ps start locked a block late at ff_cold** (loop bench, 2026-12-21, schematic). The pull-in slews about 2 ps a cycle there, so the first run held nine late decisions against W/2 = 8, lock came at cycle 35 instead of 19 and the run grew from 52 to 68 cycles (105,833 points against 71,421 at ss_hot). The model with that corner's comparison fit locked on the first block from 11 to 13 ps and a block late from 14 ps. The deck now starts 12 ps late, and its first two decisions lie outside the +-10 ps window. At 12 ps every corner locked on the first block at cycle 19 and ran 52 cycles with exactly 32 tracking cycles.
- **The model comparison of the whole run read 195.5 % at ss_hot and 49.4 % at ff_cold** (14 ps start, 2026-12-21, schematic). At ss_hot the transistor error at cycle 6 was -0.11 ps and the model's +0.15 ps, so the two decided differently there, and each decision that differs moves the wide gear's integrator by KI (1/8 LSB). The model then shifted with its level about 0.25 LSB lower and drifted to -19 ps in the slow tracking gear while the transistors held -3 ps. The settling window never closed because the tracking gear's error passes 3 ps at ss_hot (dj_pp 3.66 ps), so all 52 cycles were compared. The comparison now also prints the figure up to the first decision within 0.5 ps of zero (`model_error_before_zero_pct`), which read 0.82 % over six cycles at ss_hot (57.5 % with the fine step doubled) and 20.05 % over 16 cycles at ff_cold. The row still judges `model_error_pct`. Not mended.
- **From the 12 ps start the comparison read 29.8 % at tt and gave no figure at ff_cold** (loop bench, 2026-12-21, schematic). At tt the model slewed about 0.3 ps a cycle slower than the transistors from the second cycle, stood about 1 ps later by cycle 5, and decided the other way at cycle 12 (-0.70 ps on transistors, +1.36 ps in the model). Before the first decision within 0.5 ps of zero it read 5.4 % over six cycles (43.2 % with the fine step doubled). At ff_cold the tracking gear ended at -6.8 ps, inside the lock window, so the settling window never closed and the comparison stopped, which also took the lock, jitter and power figures of the run with it. The comparison now leaves only its own figure out when it fails, and at ff_cold it read 10.5 % over 12 cycles before the first zero (82.4 % with the fine step doubled). Not mended.
- **The model comparison over the whole settling judged numerical noise,** as the step check's old rule did: past the first decision within 0.5 ps of zero the two loops decide either way, and each differing decision moves the wide gear's integrator by KI. `model_error_pct` now covers the step response up to that decision, and the settling figure is printed beside it for reference. In the CI run of 2026-12-21 at 3aa6363 it read 5.44 / 0.79 / 10.51 % over 6, 5 and 12 cycles (43.2 / 44.8 / 82.4 % with the fine step doubled, so the figure still tells a doubled fine step), against 29.8 / 46.2 % and no figure for the whole settling.

- **The loop bench took 41.1 CPU-minutes at tt and the benches around it pushed CI over its budget** (CI run of 2026-12-21). We now measure each bench's cost in time points and Newton iterations, which do not move with the machine's load, beside its CPU. The changes:
  - the deck runs at a 3 ps step (2.5 ps before) and locks on the first block from a 12 ps start, so the whole run is 52 cycles at every corner;
  - the loop bench measures the ends of the target's band alone, and a neighbour only when the target sits within about 30 codes of a rail (six DCO runs before, two now);
  - the model comparison and the model bench take the detector's offset and window from a fit mode of the detector bench, which runs the +-20 ps cases and the offset search and gives the same offset and window (-0.544477 ps and 0.00976 ps at ss_hot);
  - the model bench measures the three bands around each target instead of five, 13 bands at tt;
  - the divider bench runs its frequency sweep only with DIVIDER_FMAX=1, because no row reads fmax and the sweep took 63 of its 344 CPU-seconds at tt.

  The whole loop took 27.5, 26.4 and 29.7 CPU-minutes at tt, ss_hot and ff_cold at loads of 3 to 8 (signoff sim, 2026-12-21, schematic), with 76,913, 73,940 and 84,259 time points and 291,251, 270,119 and 326,782 Newton iterations. The model bench took 5.3 CPU-minutes at tt (2.6 in the block benches, 2.3 for the DCO table). With the smaller DCO table its relock at tt moved from 80 to 152 ns (292 ns with shifting off, 432 before) and cold lock from 1593 to 1597 ns. The relock move is larger than the 44 to 84 ns spread noted under Model for a table moved by 0.01 %, and still within the 250 ns of the stretch row. Not traced further.


- **The loop bench's cost had been judged 1.6 times lower on a quiet machine than in CI, and it is not.** On the rebuilt DCO the three corners run at once on an otherwise idle machine took 23.8 / 22.7 / 26.5 CPU-minutes (signoff sim at commit fa07784, load 3 on 8 cores), and the same benches in the CI run at 9f8ff86, with every core loaded, took 23.5 / 21.9 / 26.0 for the same 74,336 / 71,475 / 81,406 time points. The factor of 1.6 came from runs with other CI runs or helpers on the machine as well. CI's 151.6 CPU-minutes are therefore about its quiet figure. A second CI run of the same design (commit cbac968, same day, same figures) then took 127.1 CPU-minutes, with every bench 15 to 20 % cheaper for the same time points, so the machine's speed moves by that much between runs whatever our own load. `ci_budget` stays open.
- **A placement run paused on time took other time steps from the pause on** (loop bench at tt, schematic, 2026-12-22). To end the placement run on its divided edge we first paused it at 3 ns with `stop when time`, but ngspice puts a breakpoint at that time and restarts small steps after it, so the deck's ring read 3.9993857964 GHz instead of 3.9993840381 GHz. Resuming after a pause on a node changed the record from its 14th digit on, and with doubled wire loads at tt that moved the placement from 1298.739303 to 1298.739304 ps, enough to change the closed run's deck. The placement run now pauses once, on the first time point with `v(ref)` and `v(div)` both high, and never resumes. Its record is then the start of the uninterrupted run digit for digit, and the placement is unchanged at every corner with wlscale 1 and 2.
- **The fit and placement could not come down from about 140 to 90 CPU-seconds a corner with the same preset** (loop bench, signoff sim, schematic, 2026-12-22). In the CI run of 1a80c72 they took 18,451 time points at tt: 4,704 in the coarse pass, 2,358 for the band ends, 8,722 for the seven fine points and 2,667 in the placement run. The fine points set the preset, which at tt rounds from 2233.42 sixteenths of an LSB, 0.005 LSB from the next level (947.45 at tt with doubled wire loads). Each point carries about 50 kHz of numerical error that depends on the whole run before it, about 0.03 LSB, so a fine run from a saved state or with a shorter lead would move the preset and with it the whole closed run. The band ends pick the seven fine codes in the same way: at tt the target's code from the ends lies 0.18 codes from the next choice, and 0.04 % on a band end moves it by about one code. Both runs therefore stay as they were. The coarse pass now runs short windows and the placement run ends on its divided edge:

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| coarse pass, points (before, after) | 4,704, 3,020 | 4,704, 3,020 | 4,710, 3,032 |
| placement run, points (before, after) | 2,667, 2,119 | 2,539, 2,028 | 2,878, 2,262 |
| fit and placement, points and Newton iterations (before) | 18,451, 68,824 | 18,323, 64,381 | 18,681, 74,834 |
| fit and placement, points and Newton iterations (after) | 16,219, 60,086 | 16,128, 56,540 | 16,387, 65,200 |
| fit and placement, CPU-seconds (before, after) | 141.8, 122.6 | 121.5, 114.6 | 141.6, 117.9 |

  The CPU before is the CI run's, with every core loaded, and after is ours at a load of 6 to 7 on 8 cores. The band, the fine codes, the band ends, the preset and the first reference edge came out to the last printed digit at every corner with wlscale 1 and 2, and the closed runs repeated the CI run's 74,336 / 71,475 / 81,406 time points and 279,519 / 260,506 / 315,210 Newton iterations, with lock at cycle 19, 33 cycles held, a deterministic jitter of 9.35 / 8.46 / 6.70 ps and a power of 1.175 / 0.869 / 1.693 mW. The cut is about 2,200 points and 10 to 25 CPU-seconds a corner, not the 70 we aimed at. Going further needs a fine run that no longer repeats the CI run's points, and a closed run checked again at every corner with its new preset.
- **The step check on the rebuilt DCO passed only 1.25 ps at tt, because each closed run's sigma-delta rounded its own preset differently** (`loop_step_check`, signoff sim of bench/blocks.toml, schematic, 2026-12-22, 12 ps start). The closed runs agreed with no decision changed over the four cycles before the first one within 0.5 ps of zero, but the 3 ps run differed from the 1.25 ps run by 1.19 ps and the 4 ps run by 0.66 ps, and the open runs by 0.12 and 0.29 ps. Each step places its own preset (141.3125, 139.625 and 138.5 LSB), and the same filter levels then became other codes: in the second reference cycle the 3 ps run held code 137 for a preset of 139.625 while the 1.25 ps run held 139 for 141.3125, 0.31 LSB more below its preset for 16 ring periods, which is 0.52 ps at 0.103 ps a code. The check now takes each closed run's sigma-delta phase out before it compares them: the code in force less the preset, times the fine step in period at the preset band's points, over every ring period since the first decision. The raw difference is printed beside it. On the same records the closed runs at tt then differ by 0.16 ps at 3 ps and 0.26 ps at 4 ps.

  With that change the check ran at every corner:

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| closed cycles compared (3 ps, 4 ps) | 4, 4 | 8, 8 | 8, 4 |
| closed difference at 3 ps (ps, sigma-delta phase out, raw) | 0.16, 1.19 | 1.40, 2.32 | 0.38, 1.25 |
| closed difference at 4 ps (ps, sigma-delta phase out, raw) | 0.26, 0.66 | 2.52, 2.60 | 1.22, 1.09 |
| open difference at 3 ps and 4 ps (ps) | 0.12, 0.29 | 0.08, 0.14 | 0.19, 0.39 |
| largest step shown safe (ps) | 4 | 1.25 | 3 |
| CPU-seconds (load at start and end) | 2197 (4.4, 1.0) | 2066 (4.6, 3.8) | 2455 (4.6, 3.5) |
| time points of the closed runs (1.25, 3, 4 ps) | 32,861, 14,370, 12,233 | 32,913, 13,801, 10,432 | 32,789, 15,701, 15,188 |
| Newton iterations of the closed runs (1.25, 3, 4 ps) | 102,856, 53,892, 48,325 | 100,046, 50,276, 40,708 | 107,006, 60,689, 60,647 |

  The rerun at tt repeated the first run's records to the last digit (the first run took 2026 CPU-seconds at a load of 2.7 to 6.2). At ss_hot the closed runs at 3 and 4 ps drift from the 1.25 ps run along a straight line, 0.21 and 0.34 ps a cycle with 0.11 and 0.13 ps about it, so the loop's response agrees and the ring runs 0.1 to 0.17 LSB apart at the same preset from one step to the next. The placement reads the deck's frequency before the open plates settle, so it does not take that offset out. Not mended: by the check's rule the 3 ps step of the loop bench is shown safe at tt and ff_cold but not at ss_hot, where 1.25 ps would cost about 2.4 times the closed run's time points. At ff_cold the 4 ps runs take about as many time points as the 3 ps runs, so a larger step would buy little there.

- **The deterministic jitter at ss_hot moved from 8.46 to 13.01 ps, over its 12 ps row, when the divider's restart changed** (loop bench, schematic, 2026-12-22). The window ran from the gear shift through the filter's three halving stages from the pull-in gains, where the phase follows the integrator error that the pull-in's limit cycle leaves at the shift. The two records agree within 0.1 ps up to cycle 19, where the detector sat 0.02 to 0.1 ps from its threshold, and part from there; the divider delays differ by 0.015 ps. In the model's step runs of the bench's set-up, over starts of 10 to 20 ps and presets within 0.5 LSB, that window read 4.7 to 14.6 ps at ss_hot, and the tracking gains alone at most 2.9 / 3.6 / 2.9 ps at tt / ss_hot / ff_cold over starts of 10 to 14 ps. The bench now runs 24 cycles past the hand-over (68 cycles, 31 % more time points) and takes the jitter there: 2.20 / 3.47 / 2.27 ps at tt / ss_hot / ff_cold. The hand-over's own figure, 9.27 / 13.01 / 9.62 ps, is printed beside it and stands open in `signoff/pending`.

## Model

- **A run whose phase settled while lock was never asserted counted as locked.** The settle check asked only for 32 cycles within 10 ps and then waited for lock, and returned the settle even when lock never came: with shifting disabled one ss_hot start (N = 16, place 0.2) read 1473 ns with lock never asserted in 16 us. A run now counts as settled only when lock is also held for its hold cycles.
- **The model's settling check rescanned the whole history every cycle,** so 100,000 cycles took 13 s. It checks only the run ending at the newest cycle (0.6 s).
- **The limit cycle read 3.02 ps instead of 3 ps,** because a code change after a count has begun acts on part of a DCO cycle and the pattern creeps about 1 fs a cycle. This is real, so the test takes the peak to peak over one period.
- **A one-band fit crashed on a DCO scale change,** because the ring started at band 0, which the fit did not hold. Codes are applied before the scale, and the ring starts at the lowest fitted band.
- **Relock with shifting disabled never reached its hop at ss_hot and ff_cold,** because the scenario disabled shifting from reset, so the levels were acquired in the tracking gear. Shifting is disabled just before the hop.
- **One ring start delay is wrong away from 4.0 GHz.** ck rests high while en is low, so the first rising edge comes about half a period after the first fall: 209, 274 and 400 ps at the 4, 3 and 2 GHz codes at tt. The fit carries one value, the one at 4.0 GHz, so cold lock at N = 8 and 12 in the model uses a start delay up to 190 ps short. Not mended yet.
- **The model bench's grouped DCO runs moved later points by about 3 LSB,** because a bank switch opened mid-run. It runs one band at a time with the fine code rising.
- **The model's comparison read 90 to 104 % because its DCO table came from a ring that had not settled.** With the coarse plates' 10 ns time constant the loop bench's fine points (3 ns apart, soon after the start) gave a fine step of 0.060 ps a DCO cycle at tt where the settled ring has 0.077 ps, and the ring 1.6 LSB slow. With the plates mended and the points taken at every code near the target after a 5 ns lead, the figure at tt fell to 47 %.
- **The model's sigma-delta entered cycle 0 one edge out of phase with the co-simulation,** so its codes in the first cycles were one LSB off (96 against 97). The model's step run writes the same registers as the loop deck (shift_delay included) and takes one more edge with the preset held, as the co-simulation's set-up does. The figure at tt fell to 9.4 % on the same transistor record.
- **A bench line read input without a trailing newline** and, under `set -e`, stopped the model bench silently. It reads with mapfile, and an ERR trap names the line.
- **The model's jitter transfer scattered by up to 0.8 dB from point to point at 16384 cycles a point,** because the loop's own noise at the modulation frequency reached -23 dB of the 0.5 ps modulation in a lock-in sum that short. Each point now takes 32768 cycles (floor -25 to -30 dB), and the run without modulation prints the floor as `lockin_floor_db`.
- **Lower wide gains slowed the cold lock at N = 16 with the target near fine code 0, from 1.5 us to 4.3 us** (kp_wide 3 and ki_wide 64, model with the tt fit, noise off, `cold n=16 place=0`; 3.6 us at kp_wide 4 and ki_wide 64, 1.8 us at kp_wide 6 and ki_wide 128, against the specification's 2 us). The pull-in after the searches ran at twice KP and four times KI of the wide registers, so it weakened with them, and it is what takes up the searches' error there. The pull-in now has registers of its own (`kp_pull` and `ki_pull`, reset values 24 and 512, the gains it had before), and with them the same run at kp_wide 4 and ki_wide 64 locks in 1.47 us, as at the reset values (3.55 us with the pull-in at 8 and 256, twice and four times those wide gains). The wide gains still keep their reset values.
- **With their first defaults the gears ran at 25 MHz (tracking) and 53 MHz (wide) at tt,** from the jitter transfer of 0.5 ps of reference modulation with the noise of the fit on (model, `transfer`, N = 16). The ring's period jitter of about 90 fs and the reference's 0.1 ps leave the detector 0.8 to 1.0 ps rms, under the plan's 1 to 2 ps, so its gain is higher than planned, and KP 4/16 and 12/16 LSB gave loop gains two and five times too high. The defaults are now kp_track 2 and ki_track 32, and kp_wide 4 and ki_wide 64, one value for every corner, which give 7.5, 6.9 and 7.5 MHz (tracking) and 23.1, 18.3 and 22.3 MHz (wide) at tt, ss_hot and ff_cold. At kp_wide 3 the wide gear fell to 14 MHz, but the transfer run at N = 8 never locked in one of two runs that differed only by one more register write, so kp_wide stays at 4.
- **At kp_track 2 a locked loop lost lock hundreds of times in 2^15 cycles of the transfer runs,** because noise alone gave runs of up to 43 equal decisions against the tracking run limit of 32. `run_max_track` is now 64, and the runs and losses of the lock_noise case are printed by the model bench.
- **The flicker test first read 0.8 dB low at 300 kHz,** because it divided the power of a few Welch bins by the nominal width of the band instead of the bins' own. It averages the bins' density.
- **The relock times at tt moved from 80 and 432 ns to 64 and 312 ns (shifting on and off) when the DCO table's band runs started from the pilot's saved state,** while cold lock moved from 1593 to 1597 ns. The relock runs are that sensitive to the table: moving every point of the new table by a random amount within 0.01 % (six fixed seeds) gave 44 to 84 ns with shifting on and 64 to 528 ns with it off, and a worst cold lock of 1593 to 1601 ns. The table's points carry about 0.01 to 0.04 % of numerical error at a 3 or 4 ps step. Not mended: every relock time seen is within its limit, but one run's relock figure does not repeat to better than about 30 % with shifting on, and far worse with it off.

- **With the fine element at twice its capacitor (the planted fault), the model bench stopped at band 16 (tt) with 2 cycles in a window,** so the fault's run gave no bandwidth and could not be caught. The windows are sized from the pilot with the period linear in the band code, which a fine range 2.6 times wider breaks. A DCO table run whose window held under 3 cycles now runs once more at twice the window, and the fault's run then printed a tracking bandwidth of 13.48 MHz.
- **No band run of the model bench's DCO table is measured and left unread.** Taking any one of the 14 band runs (13 at ff_cold) out of the fits of the CI run at 1a80c72 moved at least one of the 18 cold-lock runs by a reference cycle or more, and taking out band 11 or 19 (tt), 4 or 9 (ss_hot), or 24 or 37 (ff_cold) moved the relock figure, from 64 to 296 or 56 ns at tt, from 260 to 196 or 280 ns at ss_hot and from 132 to 188 or 128 ns at ff_cold (model runs on those fits, 2026-12-22). The grid bands 16, 32 and 48 left every row as it was at every corner, but the periods interpolated across them miss the measured ones by 0.03 to 0.25 %, and by 2.1 % for band 16 at ff_cold, well beyond the points' own 0.01 to 0.04 %. The table keeps every band run.
- **The relock runs move with the ring's start delay and the divider's delay too, not only with the table** (model runs on the same fits, 2026-12-22). At tt a start delay 0.01 ps longer gave 60 ns instead of 64 and one 0.1 ps longer gave 236 ns. A divider delay 0.01 ps or 0.1 ps longer gave 60 and 236 ns, and a detector offset 0.01 ps earlier gave 60 ns. At ss_hot a start delay or divider delay 0.1 ps shorter gave 88 ns instead of 260, and at ff_cold none of these moved it from 132 ns. So a cut that changes the start deck, the divider or detector fit or a table point by numerical noise can move the relock row fourfold at tt and ss_hot. The model bench's cost cuts leave those decks as they were, and their figures came out bit for bit the same. Not mended.
- **The model bench took 305, 319 and 294 CPU-seconds at tt, ss_hot and ff_cold in the CI run at 1a80c72 (2026-12-22),** of which its noise bench took 78.6, 77.7 and 79.2. The noise bench searched for its 4.0 GHz code with a pilot and up to five check runs, started its kick run from the operating point after a 4.5 ns lead and took 40 kicks. It now runs after the DCO table, at a code read off the table, from the pilot's saved state, with 30 kicks (see the notes on the noise bench under Measurement). At tt it ran 8,596 time points and 27,064 Newton iterations in 39.2 CPU-seconds, against 14,239 and 46,332 in 73.5 for the earlier bench on the same netlist at a load of about 6, and the model bench took 233.2 CPU-seconds at a load of 5 to 7 (signoff sim, schematic, 2026-12-22). At ss_hot and ff_cold the model bench took 248.6 and 223.9 at loads of 5 to 7, with the noise bench at 39.1 and 41.7 (8,597 and 8,607 time points). The table, the start deck and the block fits came out bit for bit as in the CI run, and so did the relock and cold-lock rows. The noise fit moved by -0.1, -2.0 and -1.3 % in white jitter (108.8, 149.6 and 75.45 fs) and by -0.8, -2.8 and -4.6 % in HM1 (1.098e-10, 1.199e-10 and 7.846e-11), from the start-up drift that the earlier kick run carried, from the code at ff_cold and from the kick count. The noise rows of one run are single draws (see the next note), so they were compared as means over noise seeds 1 to 6 on the CI run's fits and on the new ones:
  - random jitter 1.276, 1.799 and 0.891 ps on the CI run's fits and 1.264, 1.743 and 0.879 on the new ones (standard deviations 0.010 to 0.025 ps), which follows the noise fit;
  - tracking bandwidth 7.52, 6.85 and 9.04 MHz, and 7.67, 7.05 and 9.21 (0.28 to 0.59 MHz);
  - wide bandwidth 17.23, 16.27 and 19.72 MHz, and 17.37, 16.68 and 19.65 (0.62 to 1.73 MHz).

  The run's own figures were 1.250, 1.749 and 0.875 ps, 8.14, 7.50 and 9.10 MHz and 15.65, 13.55 and 18.85 MHz, against 1.291, 1.822 and 0.898 ps, 7.60, 6.60 and 9.30 MHz and 15.98, 13.68 and 18.43 MHz in the CI run, with no loss of lock in the lock_noise case. Under fine_unit_doubled the tracking bandwidth read 13.24 MHz at tt (14.34 in the CI run) and the bench took 225.1 CPU-seconds (252.8), so the fault is still caught.
- **With the noise bench that starts from the saved ring state, the wide gear's bandwidth at N = 8 read 25.17 MHz at ff_cold, over its 25 MHz** (model bench, `signoff sim` at commit 2040f59, 2026-12-22, noise seed 1; 24.62 MHz with the earlier noise fit in the CI run at 1a80c72). The same run's tracking transfer at N = 16 at ss_hot lost lock 4 times, where the earlier fit's run lost it once at tt. The noise fit moved by -0.1 to -4.6 %, and a single draw of the wide bandwidth spreads by 0.6 to 1.7 MHz over seeds, so both are draws of a loop that sits at the edge: the wide gain scaled by 16/N does not hold 25 MHz at N = 8 at ff_cold with margin, and noise alone drops lock now and then in the tracking transfer, for a cause not yet found. Not mended: listed as bandwidth_wide_n8 and transfer_lock_losses. The rows at N = 16 are met.
- **The noise rows of one model bench run do not repeat when the noise fit moves by a few parts in a thousand.** On the CI run's fit at tt, HM1 scaled by 0.99, 1.001 and 1.003 gave random jitter of 1.254, 1.287 and 1.265 ps against 1.291, and every group's white jitter scaled by 0.99 gave 1.261 ps, while the ring nMOS group's white jitter scaled by up to two parts in 10^5 left it within 0.005 ps (model, seed 1, 2026-12-22). Each such change redraws the loop's noise, so one run's figure carries the spread of the draws: over noise seeds 1 to 6 the random jitter has a standard deviation of 0.014, 0.025 and 0.009 ps at tt, ss_hot and ff_cold, the tracking bandwidth 0.28, 0.46 and 0.39 MHz and the wide bandwidth 1.05, 1.56 and 0.88 MHz. Not mended: the rows take one draw at seed 1.
- **The ring never ran in the first restart deck of the DCO and divider** (tt, 2026-12-22): ck sat at 0 V from the operating point on, because the supply node was named vdd and stood past the 100th node of the DCO's instance line, where ngspice reads a node named like a .param as that parameter. The deck's supply is vdd_dut, as the other DCO decks name theirs.
- **Relock 12 to 16 with shifting on missed the stretch row at every corner in its slow outcome, and the 500 ns row at ss_hot with the DCO table scaled** (model on the fits that the `model` bench wrote at 885c9e4, 50 ps logic delay, noise off, 15 scales from 0.998 to 1.002, logic of d781ee7, 2026-12-22). It took 164 to 484 / 336 to 544 / 112 to 404 ns at tt / ss_hot / ff_cold, and 544 and 536 ns at ss_hot at scales 0.9997 and 1.0002. Cause: the hop starts with an error of 34 / 43 / 30 ps, of which the logic delay adds about 12 ps (the delay times 1 - N_old/N_new), and how far the wide gear then overshoots decides between a fast and a slow settling; a table change of parts in 10^4 moves a hop from one to the other. The model bench judged relock at one scale of its table (372 ns at ss_hot), so the miss ran only outside CI; the bench now judges the slowest of the 15 (`bench/relock_sweep.sh`), and on this logic gave 544 ns at ss_hot (model bench at ss_hot, 2026-12-23, commit 03febb8). The error is known: the divided edge on the hop's reference edge came from the ring's edge one divider delay D_div earlier, and the codes reach the ring the logic delay L after that edge, so the new count runs (L + D_div) at the old period and the first divided edge comes (L + D_div)(1 - N_old/N_new) late, 43 ps at ss_hot from 12 to 16. Fixed in the first attempt: the hop hands the filter that error at L + D_div = 141 ps (50 ps and the divider delay at the middle of its corner spread) in LSB cycles at the new N's scale, and the filter pays it out on the fine level from the hop edge, at most 48 LSB a cycle, never past a rail, within 16 cycles, without moving the integrator. The divider delay and the fine step both grow with slow transistors, so what is left is a few ps at every corner. Over the same 15 scales relock with shifting on then settles in 0 ns at tt, ss_hot and ff_cold (the phase never leaves +-10 ps) and in at most 172 ns at the slow and cold crossing (592 ns before), lock is asserted again 268 or 524 ns after the hop at the three corners (780 or 1036 before), and relock with shifting disabled takes at most 380 / 320 / 376 ns (1092 / 940 / 980 before). From 0 to 100 ps of logic delay relock with shifting on stays within 276 ns at every corner and the crossing (308 to 732 ns before). A pay-out of 16 LSB a cycle, tried first, left 12 ns at ss_hot and took 16 to 8 in up to 116 ns, against 40 ns at 48 LSB. The model takes a code step at once; on transistors (`bench/dco_freq.sh` at ss_hot, schematic, 2026-12-23, not a CI bench) the ring's mean frequency over the 4 ns after a step of 20 or 48 LSB down at 4.0 GHz and 48 LSB up at 2.0 GHz reached 99.99, 99.94 and 99.68 % of the settled step, within 0.2 ps of phase, and the step back left under 0.2 ps. The cold-lock sweeps at the three corners and the crossing are unchanged start for start, and the model bench's noise runs at ss_hot gave the same figures. The hops between other levels and the rows for the worst of the 72 hops stay on the pending list (`hops_all_levels`).
- **With about 3 dB more white ring noise the tracking gear falls out of lock** (model `lock_noise` at N = 16, 2^16 cycles, the same fits and logic, 50 ps logic delay, 2026-12-22). At ss_hot with `dco_jitter_ps=0.153` added it fell 6 / 10 / 11 times at seeds 1 / 2 / 3, where the fitted noise gives none. Cause, in part: sigma at the detector grows from 1.75 to 1.78 ps to 2.66 to 2.81 ps over the three seeds and runs of equal decisions reach 70 to 80 against `run_max_track` 64, failing 2 to 5 blocks a run. The falls outnumber those blocks, and at tt with 3 dB of its own ring noise two falls came at seed 2 with no run over 64, so another block check fails too; that was not traced. Not mended: the tracking gains and run limit are not yet sized for the noise cases (`noise_cases` in `signoff/pending`).

## Measurement

- **Reference edges at the ends of a run were paired with the wrong divided edge,** giving an error of about one reference period. The divided edge had fallen outside the record. Reference edges whose nearest divided edge may lie outside the record are now dropped, and a test covers it.
- **The DCO noise bench read phase steps of up to 80 fs a kick in a run without kicks** (tt, band 9). The open bank plates settle for tens of nanoseconds after the start (an open fine plate read 0.61 V at 3 ns and 0.93 V at 14 ns, at nearly the same phase of the cycle), which changes each node's edge shape on its own and the ring's frequency by about 2.5e-5 over 15 ns, and a fit with one offset for each node and direction took both for phase steps. The fit now weighs every node and direction the same in each segment between kicks and starts one cycle before the kicks, and the kicks alternate in sign by pairs. The same run without kicks then read 0.4 fs mean and 6 fs rms a kick, against up to 500 fs from a kick.
- **"Timestep too small" at node band0 in the noise bench's pilot at ff_cold with a 5 ps step,** at band 0 (8.3 GHz). The pilot now runs at band 8 with a 3 ps step.
- **The detector's noise bias was taken 0.24 V out of balance** when the divided edge was placed from the skew between the pins read in a separate run, because the reference edge's delay at the pin depends on the latch's state by about 4 ps. The latch then regenerated in large signal and its fitted time constant read 0.46 ps against 3.9 ps from the detector bench. The divided edge is now placed at the flip point by bisection.
- **The DCO's fine steps at tt read 1.165 to 1.280 MHz with linear crossings and 1.212 to 1.229 MHz with cubic ones on the same waveform,** a rerun of the DCO bench's fine points at 2.4 ps. At 100 samples a cycle the chord put single crossings up to about 20 fs off, which moved a 12-cycle frequency by up to 35 kHz. `nosmeas` takes `--cubic`, and the mismatch bench uses it. The DCO bench still takes linear crossings, so its 1.28 MHz at tt lies about 50 kHz above the largest step.
- **At 4.0 GHz the ring crept up by about 1.5 MHz over the first 5 ns after a start, and by 35 kHz more up to 8 ns (tt).** The operating point has the ring parked at the rails, so each open plate's capacitor holds up to vdd/2 more or less than in the running ring, and the plates relax with their 1.4 ns time constant. Holding the ring nodes at vdd/2 in the operating point cut the creep to about 200 kHz, and at 0.338 V, their running mean, the period settled within about 1 fs by 1 ns. Setting the open plates' voltages instead left a creep of 13 fs the other way, because each plate's own capacitance to ground also holds charge, and about 15 fs with coupling shares (0.48 and 0.89) read from a run.
- **"Timestep too small" at the first time point with the ring nodes held at 0.338 V (band 32, mismatch seed 2).** The first Newton pass of the operating point ended with a closed plate at -5e30 V, and ngspice took it. Runs with the ring held go straight to gmin stepping (noopiter), which found 2.9 mV there and is faster.
- **At a 3 ps step the fine run's period wandered by 50 to 100 fs from cycle to cycle at 4.0 GHz (tt), in a three-cycle pattern, and at 4 ps four adjacent steps read 0.56 to 1.54 MHz.** At 6 ps band 31 stopped with "Timestep too small" at node band0. The mismatch bench keeps the DCO bench's steps, 2.4 ps for the fine points (the period holds within about 4 fs) and 3 ps for band ends.

- **The model bench's ring-start deck took 375 s of CPU for 1.5 ns at tt,** more than the bench's whole DCO table (178 s), on the rebuilt DCO (model bench, schematic, 2026-12-21, the deck alone at a load of about 5). It still ran the default solver, which spent about 87 ms on each of its 4297 Newton iterations (1514 time points) against the varactors' nearly singular internal nodes. It now takes the DCO deck's `rshunt=1e9 klu` and runs the same 1514 time points in 4300 iterations and 7.6 s. The start delay moved from 205.855 to 205.854 ps at tt, and every other figure of the model bench at tt stayed the same. At ss_hot and ff_cold the old deck took 16 and 48 s and the new one about 8 and 8.7 s, with start delays of 210.920 and 210.919 ps and of 202.032 and 202.028 ps. The model bench at tt took 306 CPU-seconds instead of 870 (loads of 3 to 6 against about 8).
- **On the rebuilt DCO the benches around the loop would have kept CI over its budget** (one bench at one corner at a time, signoff sim of 2026-12-21, schematic). At tt the model bench took 870 CPU-seconds and the DCO bench 669 at a load of about 8, the mismatch bench 401 and the fault coarse_msb_halved's rerun of it 533 at loads of 6 to 7. Each bench now runs only what its rows and the model's fit read:
  - the model bench's start deck, above;
  - the divider's fit mode runs its restart and two periods (3225 time points) without the probe run and the third period (6479 before), because the probe only times writes that the fit run does not make. Delay and restart count at tt are unchanged (86.95 ps, 1);
  - the detector bench's twelve search runs stop 0.6 ns after the measured edge and read the SR latch (2445 time points each instead of 3557). Every figure of the bench at tt, and the fit's offset at tt and ss_hot (-0.50727 and -0.544477 ps), came out unchanged;
  - the DCO bench's line-bounce comparison, which no row reads, runs only with `DCO_BOUNCE=1` (`make dco-bounce`). The bench at tt took 64,453 time points instead of 71,780, with every other figure unchanged;
  - the mismatch bench starts no further seed once a seed's pair of fine ranges lies apart, because the overlap row then fails whatever the other seeds give. It prints the worst overlap of the seeds run, with a note and the seed count, and no fine step. Under coarse_msb_halved it stopped after seeds 1 and 2 at -434.55 % (78 and 90 CPU-seconds in two runs, against 533 for all ten seeds at -436.95 %).

  Every DCO, divider and detector run now records its time points and Newton iterations.

- **A 10 ps step in the divider bench put every div edge 1.9 ps late and stopped the slow run at ff_cold** (the bench's own decks rerun alone, 2026-12-22, schematic). At tt the main run took 9,939 time points and 42,521 Newton iterations at 10 ps against 17,068 and 62,197 at 5 ps (55.8 and 82.6 CPU-seconds at loads of 4.5 to 6.6). Every count stayed right, but the delay read 88.72 ps against 86.95, and writes timed from the 5 ps lag landed 1.9 to 2.0 ps closer to the div edge. The slow run at 1.5 GHz stopped with "Timestep too small" on clock_mid at 10.55 ns at ff_cold with a 10 ps step, and at tt and ff_cold with 13.3 ps. The step record shows why the error follows the step. After each corner of a source ngspice restarts at a tenth of the step and doubles it (0.5, 1, 2, 4 and 5 ps at a 5 ps cap), whatever the transistors do, so the flat steps fall across the divider's own edges. The bench keeps its 5 ps cap.
- **At a 2.5 ps step the divider's delay read 85.84 ps against 86.95 ps at 5 ps (tt),** with every div edge 1.0 ps earlier (main run alone, 30,786 time points, 101,960 iterations, 133.5 CPU-seconds at a load of 3.4 to 6.6, 2026-12-22, schematic). Writes timed from the 5 ps lag landed 1.0 to 1.1 ps further from the div edge. The bench's delay and the fit's delay both come from 5 ps, so they agree with each other and carry about 1 ps of step error. Not mended: the delay has no row.
- **The divider bench still takes about 150 CPU-seconds a corner against the 100 wanted** (signoff sim, 2026-12-22, schematic, commit cc96084). The restarts now stop at their first div edge, the restart run gives the lag that the probe gave, and the decks keep only the vectors the bench reads. At tt, ss_hot and ff_cold the bench took 33,358, 33,400 and 33,331 time points and 114,130, 113,471 and 114,048 Newton iterations (42,650, 42,759 and 42,491 points and 148,009, 147,015 and 147,566 iterations in the CI run at 1a80c72), and 147.7, 149.1 and 150.3 CPU-seconds at loads of 4.4 to 7.3. Every figure came out unchanged. At the 5 ps step a 4.0 GHz cycle costs about 64 time points and a 1.5 GHz cycle about 150. The cases left take 49 cycles for the delay, duty and power, 104 for the four hops at two write times, 80 for the writes to every N, 125 for the restarts at every N and 56 at 1.5 GHz, with a 0.9 ns hold in each restart (15 % of the restart run's time points). A larger step is ruled out above, so a further cut needs fewer cases or a shorter hold.
- **The noise bench's fit carried 0.4 to 2.7 % of error from the ring's start-up drift.** With the codes of the CI run at 1a80c72, a kick run started from the pilot's saved state instead of the operating point moved the white jitter and HM1 by -0.4 and -0.6 % at tt, -1.5 and -2.7 % at ss_hot and -0.7 and -1.4 % at ff_cold, and the phase fit's residual fell from 68, 122 and 25 fs to 12, 17 and 15 fs (dco_noise alone on each corner's netlist, 2026-12-22). The bench's 1 % came from tests of the step and the kick size at tt, which this error does not show. The model bench now starts the noise bench's check and kick runs from the saved state, the kick run after a 1.2 ns lead instead of 4.5 ns.
- **Taking the ring-start deck's code for the noise bench moved the white jitter by -2.0 % and HM1 by -3.3 % at tt** (band 11 fine 138, nearest fine code 96, against the search's band 12 fine 43, both from the operating point: 106.7 fs and 1.071e-10 against 108.9 fs and 1.107e-10). The code decides which bank units are closed, so the ring itself differs. The model bench now gives the noise bench the slowest band that holds 4.0 GHz, with the fine code read off that band's points in period (band 12 fine 42, band 4 fine 59 and band 25 fine 15 at tt, ss_hot and ff_cold), next to where the search ended at tt and ss_hot. At ff_cold the search had stopped at fine code 3, whose ring ran at 4.0216 GHz, and fine code 15 (4.0035 GHz) moved HM1 by a further -2.3 % and the white jitter by -0.6 %.
- **Four kicks a node instead of eight moved the white jitter by -0.9 % and HM1 by -1.1 %** (20 phases with kicks 1.25 cycles apart and a guard of 0.2 cycles, band 12 fine 42 from the saved state at tt: 107.5 fs and 1.088e-10 against 108.5 fs and 1.100e-10, 32.7 CPU-seconds against 49.5). The sensitivity is then sampled too coarsely. Six kicks a node, 41/30 cycles apart so that the five nodes interleave them into 30 phases, moved the white jitter and HM1 by +0.3 and -0.2 % at tt, -0.9 and -0.5 % at ss_hot and 0.0 and -0.9 % at ff_cold against eight, and the bench now takes six. The kick run fell from 6,682 to 5,542 time points at tt.

- **Read on ck, the mismatch bench's nominal fine points put element 138 ahead of 139 at tt,** so a search for the largest step there would have left the CI run's codes (band 11 codes 138 to 142 of the design without mismatch, tt, wlscale 1, 2.4 ps, 7 cycles a code, 2026-12-22, schematic). On ck the four steps read 1.7260, 1.7246, 1.6680 and 1.7164 MHz for elements 138 to 141. On the ring nodes the same run read 1.7196, 1.7268, 1.6607 and 1.7238 MHz, and with its windows 50 ps later 1.7096, 1.7313, 1.6673 and 1.7177 MHz. These runs took 4,812 to 4,833 time points and 16,757 to 16,834 Newton iterations (28 to 35 CPU-seconds each at a load of about 3.5). Elements on nodes 1, 3 and 4 lie within about 1 % of each other, which is about the scatter between the two ring readings, and node 0 reads about 3 % lower. The bench's nominal run reads its five codes on the ring nodes, where 139 came first in each of three runs.
- **The mismatch bench's first nominal search window of 1 ns held 2 cycles at 3.80 GHz** (band 11 at fine code 0 with the wire loads doubled, tt). A window needs 4 periods of its slower end to hold 3 whole cycles, and 1 ns spans only 3.8 there. The search windows are now 1.25 ns, 4 periods at 3.2 GHz, and a window that still holds fewer than 3 cycles runs again half as long again.

## Behavioural views

- **One B-source summing all 198 code lines made the behavioural DCO run 1.7 times slower,** because every line's derivative carried the whole denominator. The band and fine lines are summed in separate sources.
- **d_osc refused a table starting at 0 Hz** ("frequency 0 is not positive"). The table starts at 1e-3 Hz and a stopped ring's control is 1e-12.
- **The behavioural blocks' edges came 1.5 to 4 ps late at a 1 ps step, and div jittered by about a step at 5 ps,** because XSPICE bridges act only at time points. The views are run at a step of 1 ps or less, and `spice/behavioural/defaults.sp` says so.
- **`make dco` left only ff_cold for the tuning plot,** because every `signoff sim` empties its run folder and the target called it once a corner. It now runs the three corners in one call.

## Doubled wire loads

- **The band overlap fell to 9.6 % at tt and 7.0 % at ff_cold with the wire loads doubled,** because an open fine switch leaves the 0.212 fF element in series with its plate wire, and a 0.3 fF wire keeps more of it on the ring. The fine step shrank to 0.70 of its value while the coarse unit, 3.15 fF on the same wire, kept 0.96, so the band step grew to 167 and 174 fine LSB. Not mended: the mend is a change to the DCO, listed as wire_load_dco_overlap.
- **No band held 4.0 GHz at ss_hot with the wire loads doubled.** The ring topped out at 3.52 GHz, against 4.32 GHz at wlscale = 1, so the DCO, model and loop benches stopped there. The rebuilt DCO reaches 4.098 GHz there.
- **The model's searches failed with the wire loads doubled:** at tt 12 of 18 cold starts never locked, and at ff_cold 5. They meet a band step of 167 to 174 LSB against their 129-LSB default and an overlap under 10 %. Not traced further. The rebuilt DCO (below) mended these three.

- **With the rebuilt DCO and the wire loads doubled, the model's step response missed the transistor loop's by 20.9 / 34.1 / 28.7 %** at tt / ss_hot / ff_cold (`make wire-loads`, loop bench, schematic, commit e1ca8f8, 2026-12-21), against 0.80 / 10.73 / 5.98 % at wlscale = 1. Both records apply the same codes cycle by cycle, and the model's phase falls 0.3 to 0.6 ps a cycle more slowly from the first cycle on, so the ring in the deck runs about 0.2 to 0.35 fine LSB faster than the model's points times the deck's ratio. The ratio is read from the placement run between 1 ns and the first reference edge, while the open coarse plates still settle toward their level under the ring's swing, and doubled wire slows that settling. Model step runs on the ss_hot record with the loop bench's points raised by 4, 8 and 12 parts in 10^5 bring the rms difference over the first 7 cycles from 23.8 % to 24.3, 7.9 and 2.1 %, so a table about 1e-4 slow accounts for the miss. Mended on 2026-12-22: the ratio is read from the closed run's own tracking cycles (the note below).
- **One cold start at ss_hot with the wire loads doubled never locked** (N = 16, target at place 0 of its band, model bench, `make wire-loads`, 2026-12-21). Band 0 there ends 98 MHz above 4.0 GHz, so the target lies next to the range's fast rail, and the wide gear failed 744 blocks. The other 17 cold starts took 977 to 1269 ns. Not traced, listed as wire_load_cold_lock.
- **The DCO mismatch bench stopped with the wire loads doubled** (`signoff sim` of dco_mismatch and bbpd_mismatch at tt with wlscale 2, commit fa07784, 2026-12-21, the run that `make wire-load-mismatch` now makes). Its band and fine code for the fine step are the tt design's at wlscale 1, which run at 3.61 GHz at wlscale 2, so no seed gave a fine step, and seed 8's run of band 32 at fine 192 (1.99 GHz) held only 2 cycles in its window. The nine seeds that finished read overlaps of 44.86 to 45.37 %. The detector's mismatch run met its row (0.727 ps). Mended on 2026-12-22: the bench finds its element on the design without mismatch under the run's own wire load (notes below).

- **The DCO mismatch bench's 2-cycle window was a 2.0 ns window at 1.994 GHz** (seed 8, band 32 at fine code 192, tt with wlscale 2, rerun alone on 2026-12-22). It spanned 3.99 periods, and the rising ck edges fell 0.5 ps before its start and 5.6 ps after its end, so it held 3 edges and 2 whole cycles. The bench now finds the codes of its fine step from the design without mismatch at the run's own corner and wire load, and sizes the window of band 32 from the seed's own band 31. That window spans at least 4 periods of a bound on band 32's slowest point, which is band 31's period at fine code 192 plus 1.05 times band 31's fine range. With the wire loads doubled (`signoff sim` of dco_mismatch at tt with wlscale 2, 2026-12-22, schematic) the design without mismatch gives band 8 and element 149 (ring node 4), whose step of 1.6846 MHz leads 1.6219 to 1.6786 MHz for elements 150 to 152. Band 32's windows came to 2.031 to 2.047 ns, and no run needed a second try. Over seeds 1 to 10 the overlap of bands 31 and 32 reads 44.86 to 45.44 % and the fine step 1.6215 to 1.8152 MHz (seed 6), so both rows are met at wlscale 2. The bench made 36 ngspice runs, 74,648 time points and 246,003 Newton iterations, and took 618 CPU-seconds at a load of 3.2 to 4.7. Its nominal search took 6 of those runs, with 10,713 time points and 36,766 iterations.
- **The deck's ratio to the DCO alone is now read from the closed run's own tracking cycles** (loop bench, signoff sim, schematic, 2026-12-22). The placement run read it between 1 ns and the first reference edge, while the open coarse plates still settled, and with doubled wire loads it came out 0.9 to 1.3 parts in 10^4 below what the same deck shows over its tracking cycles. The bench now counts the ring's cycles over the closed run's 31 tracking cycles (495 ring cycles) and divides them by the cycles that the preset band's DCO-alone points give for the code held at each time point. The closed runs did not change (the same time points, iterations, lock, jitter and power as before), so both columns compare the model with the same transistor records. Before is the CI run of 1a80c72 with wlscale 1 and the `make wire-loads` run of e1ca8f8 (2026-12-21) with wlscale 2.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| ratio, wlscale 1 (placement run, tracking cycles) | 1.00001605, 1.00002520 | 1.00000368, 1.00002071 | 1.00011379, 1.00015054 |
| model agreement, wlscale 1 (%, before, after) | 0.80, 0.78 | 10.73, 2.87 | 5.98, 3.15 |
| cycles compared, wlscale 1 (before, after) | 4, 4 | 15, 19 | 4, 4 |
| with the fine step doubled, wlscale 1 (%, before, after) | 70.0, 71.1 | 110.5, 116.9 | 11.8, 60.3 |
| ratio, wlscale 2 (placement run, tracking cycles) | 0.99993138, 1.00001406 | 0.99989148, 1.00002019 | 0.99999291, 1.00011874 |
| model agreement, wlscale 2 (%, before, after) | 20.88, 6.15 | 34.12, 3.47 | 28.66, 10.56 |
| cycles compared, wlscale 2 (before, after) | 8, 9 | 8, 23 | 10, 9 |
| with the fine step doubled, wlscale 2 (%, before, after) | 122.1, 92.9 | 91.3, 95.2 | 110.6, 83.3 |

  Every figure now lies within the 20 % row, and the doubled fine step still reads far past it. At ff_cold with wlscale 1 the doubled step now reads 60.3 % instead of 11.8 %, so the figure there tells a wrong fine step as well.

## Rebuilt DCO

The DCO was rebuilt for doubled wire loads on 2026-12-21: single-gate ring stages, a fine bank of pMOS varactors driven by the code lines, two-fin LVT coarse switches and coarse plates held at vdd/2. It met band overlap and range at every corner with wlscale 1 and 2, and the fine step everywhere but ss_hot with wlscale 1. The logic gained a band-step measurement in the fine search and a gain scale by N for it. In a CI run of that state (commit f914c46, stopped during its faults) every model row was met at every corner, but the transistor loop did not hold the +-10 ps window through its 32 tracking cycles at tt (-10.5 ps at the end) and ff_cold (-18.4 ps), and the model comparison read 36.9 % at ss_hot and 28.4 % at ff_cold. We first suspected the code lines' transitions kicking the ring through the varactors, and the release of that day kept the earlier DCO. The last notes of this section trace the drift to the tracking gear taking over the pull-in integrator's swing, with a placement offset at ff_cold that the model did not see. The filter now tapers a fall in its gains, and the rebuilt DCO is in the release.

- **With doubled wire loads the switched-capacitor fine bank lost both its overlap and the top of the range.** The DCO was rebuilt with single-gate SLVT ring stages, a fine bank of pMOS varactors whose source, drain and body sit on the code line, two-fin LVT coarse switches and coarse plates held at vdd/2 by a divider on each plate. The attempts below are band ends from short runs of `bench/dco_freq.sh` on the schematic (2026-12-21) unless a bench is named:
  - 24-fin stages, 4-fin dummies, 4-fin varactors, 2.2 fF units on 2-fin switches: ss_hot band 0 ran 5.490 to 4.729 GHz, a fine LSB of 0.154 ps (about 2.4 MHz at 4.0 GHz), and band 63 ended at 0.830 GHz;
  - the varactor body on the code line instead of vdd gave the same frequencies to five digits, and the operating point then converged in 0.65 s instead of 27 s of source stepping;
  - the same DCO at wlscale 2 topped out at 4.094 GHz at ss_hot instead of 5.490 GHz, because each node's 63 open plates add about 10 fF of doubled wire through their capacitors. ff_cold ran 11.50 to 2.114 GHz;
  - 32-fin stages, 80-fin dummies, 2.85 fF units: ss_hot 5.118 / 4.595 GHz (wlscale 1) and 4.082 / 3.743 GHz (wlscale 2), band 15 to 16 at 122 LSB, but ff_cold ended at 2.088 GHz;
  - 76-fin dummies, 3.15 fF units (committed): the `dco` bench met every row at tt, ff_cold and ss_hot at wlscale 2 (overlap 30.97 %, fine step 1.895 MHz), but at ss_hot with wlscale 1 the fine step read 2.077 MHz and the overlap 26.78 % (see the next note).
- **Fine step of 2.077 MHz at ss_hot with wlscale 1** (`dco` bench, schematic, 2026-12-21), with 2-fin LVT coarse switches. The switch's on-resistance decouples a closed unit at the top of the range, so from band 2 to band 18 the band step grew from 12.6 to 18.1 ps (102 to 139 LSB) and the fine LSB from 0.124 to 0.134 ps. With wlscale 1, 4.0 GHz lies in bands 3 and 4, where the LSB is already 11 % above that of band 0 (which holds 4.0 GHz with wlscale 2). Lowering the whole fine step would raise the band step in LSB, and the overlap at ss_hot had no room for it. Attempts with a larger switch:
  - six LVT fins, 3.0 fF, 60-fin dummies, 34-fin stages: the LSB was flat (0.1112 ps in band 3, 0.1126 ps in band 18);
  - six fins with 32-fin stages and 2.8 fF: the top at ss_hot with wlscale 2 fell to 3.718 GHz and ff_cold ended at 2.094 GHz, because the larger switch drain loads every open plate and narrows the tuning ratio;
  - two SLVT fins, 3.0 fF: LSB 0.1261 ps in band 3 (about 2.02 MHz), ff_cold ending at 2.005 GHz;
  - four LVT fins, 3.0 fF, 50-fin dummies: ss_hot top 4.065 GHz at wlscale 2, LSB 0.1203 ps in band 3 at wlscale 1, ff_cold ending at 2.008 GHz;
  - four LVT fins, 3.15 fF, 50-fin dummies: ss_hot top 4.049 GHz at wlscale 2, LSB 0.1206 ps in band 3 at wlscale 1 (about 1.93 MHz), ff_cold ending at 1.925 GHz. The `dco` bench at ss_hot then read a fine step of 2.039 MHz and an overlap of 22.91 % with wlscale 1 (4.0 GHz moved up to band 2, and the band step reached 146 LSB near 2 GHz), and 1.842 MHz and 26.25 % with wlscale 2.

  Not mended. The two-fin design stays, with its fine step 4 % over the limit at ss_hot with wlscale 1. The fine step at ss_hot, the overlap at ss_hot and the bottom of the range at ff_cold leave no common window for this topology at these sizes: a larger switch flattens the fine LSB but its drain loads every open plate, which costs the range at ff_cold and, once the range is restored with larger units, the overlap at ss_hot.
- **The varactor bank stalled Newton at ff_cold.** A 2 ns run took 137 s of CPU against 10 s at ss_hot, and every operating point printed singular matrices at the varactors' internal nodes. A 1 Gohm shunt from every node to ground (`rshunt`) cured ff_cold but slowed ss_hot sevenfold. With KLU as well, both corners ran the same 2 ns in about 6 s. The DCO bench's deck and the noise bench's kick run take `rshunt=1e9 klu`. The noise decks keep the default solver, because KLU breaks `.noise`.
- **The noise bench would have failed on every run of the new DCO,** because it treated any "singular matrix" line in a log as a failure, and the varactors print one in the first Newton passes of each operating point before gmin stepping clears it. A singular matrix now fails a run only when no stepping completed after it.
- **With the coarse bank's top bit halved, the mismatch bench stopped on the fine step instead of reading the overlap.** The fault removes 16 open plates from every node, so band 11 ran at 4.28 GHz instead of 4.00 GHz. The seed still fails the row, and its message now gives the overlap of bands 31 and 32 (-434.50 % for seed 1 at tt on the committed two-fin DCO, schematic, 2026-12-21).
- **The mismatch bench stopped at seed 4 (tt) with "Timestep too small" on band0** in the band 32 run at a 3 ps step, on the rebuilt DCO. The band runs now take 2.4 ps, and all ten seeds ran (overlap of bands 31 and 32 at least 42.37 %, fine step at most 1.827 MHz, `dco_mismatch` at tt, schematic, 2026-12-21).

- **A band step far from the register's 129 LSB broke cold lock and hops.** With the coarse unit of the tt fit rescaled to a band step of about 70 and about 136 LSB (`tests/cases/fit_step70.txt`, `fit_step136.txt`), the earlier logic took 2.79 us and 7.19 us to lock from cold at N = 8, because the scale table and the search code assumed a fixed step. The fine search now measures the step in a neighbouring band, the band scale is computed from the fixed capacitance and the measured step, and a hop in either gear refines the step (model, tt delays, the runs of 2026-12-21).
- **The first measurement after the fine search's last step cost 95 cycles at N = 8 and left 65 to 100 ps at the hand-over** (cold lock 2.1 to 8 us with the 70 LSB fit), because the last step alone could not correct a search code found with a scale 40 % off. The measurement now follows step 5, and steps 6 to 10 run with the first estimate.
- **The measurement read the seed instead of the step when the slower neighbour held the target below its offset shift** (tt at N = 8, target at fine 14 of band 34). Runs held on fine 0 now count as the rail, and the slower neighbour is taken only from code 112 up.
- **The first band search after reset used a step of 0,** because the estimate was seeded on the same edge as the cold start. The estimate now resets to the register's default.
- **The computed scale lowered the transfer test's gain at 0.5 MHz to -2.1 dB,** because `fit_check.txt` holds a fixed capacitance of 5000 fine LSB against the default 2150. The test writes the fit's own `scale_fixed` and `band_step`.
- **The neighbour's code read from a band it could not reach gave a step 9 LSB off** (tt at N = 16, 136 against 127), because the last steps then ran in the neighbour and the other code was the coarse one. The last steps now leave the search's own band only when the neighbour holds the target more than 16 LSB farther from the rails, or when the own band's last run sat on fine 0.
- **The computed scale lowered the tracking bandwidth at N = 16 from 7.85 to 6.56 MHz** (model, tt fit with the datasheet's tt noise), because the table had run 12 % above 16 x 1.16 ps / dt there. The filter's gains take a weight of 20/4096 (7.26 MHz). The same weight in the searches lengthened the runs at band 63 and N = 8 from 18 to 24 periods and cold lock there to 2.15 us, so the searches keep 19/4096.
- **A hop whose step estimate is about 6 LSB off still loses lock for one or two blocks** (the 136 LSB fit at N = 16, where most targets lie in one band and the measurement keeps the seed of 129 against 135). The step is then not learned, because learning needs lock held through the window. This is open.
- **Cold lock with the 70 LSB fit takes 2069 and 2053 ns at N = 8 and 9,** because the searches run with the seed's scale at bands 49 to 59 (runs of 18 periods) before the measurement corrects it. This is open.
- **The band search's fixed windows took 864 ns of the 2 us cold lock,** six steps of 36 cycles whatever the distance to the target. A window now closes as soon as its count proves the sign (above k edges after k periods, or k - 2 or fewer), which gives the same decision as the full window. The band search takes 130 to 170 cycles in the model, and cold lock at the tt fit fell from 1929 to 1665 ns at N = 8 with no other change.
- **A search that ended 4 LSB off rang for several hundred cycles at the pull-in gains of 24 and 512** (the 136 LSB fit at N = 16, `place` 0.6, 1.2 to 4.4 us). Moving `scale_fixed` by 5 to 10 % changed that case between 1.2 and 4.4 us. The pull-in defaults are now 48 and 768. 64 and 1024 overshot and lengthened the worst cases by 200 to 500 ns.
- **A seed of 100 LSB for the step estimate broke the logic bench's drift cases,** which lock from a preset on the tt fit (step 128 to 131) with no calibration, so their first hop ran 30 LSB off and lost lock. A seed of 115 failed in the same way. The seed stays 129 until the tt fit holds the rebuilt DCO.
- **A 64 LSB allowance for the offset shift in the first five fine steps** (runs of fewer periods at N = 8) sped most cold locks by 100 to 200 ns, but four of 162 runs then took 2.9 to 6.7 us. The allowance stays 40 LSB.
- **Two other estimates for a neighbour search on its rail read worse than the midpoint** between the distance and 150 LSB. The larger of h and 192 - h (h the own code) gave up to 155 LSB where the slower neighbour's runs sat on fine 0 (rms error 10.7 LSB over 162 runs, against 9.3). Half the neighbour's search code added to the distance gave an rms error of 13.1 LSB.
- **With the 136 LSB fit the first hop still loses lock** (the logic bench's `band_step136`, 121 LSB calibrated against 135, two falls). The target at N = 16 lies in one band only, so only a bound is known. The loss of lock after the hop then runs into `loss_limit`, and the searches run again and calibrate 142 LSB. The step is now learned on the first locked cycle after a hop that lost lock (the 70 LSB case ends at 69 LSB after one fall), but here the searches come first. After the hop the wide gear rings with 470 to 700 ps of phase error for over 1000 cycles, so `acquire_blocks` runs out. Pull-in gains for 64 cycles after each loss of lock did not damp it. This is open.
- **Cold lock with the 70 LSB fit at N = 8 and 9** (the open note above) is 1633 and 1577 ns after the early close of the band windows, the shorter neighbour search (steps of 14, 10 and 7 LSB) and the fine search's last step of 2 LSB.
- **The band formula for the gain scale did not follow the rebuilt DCO over corners** (model bench, merged logic, 2026-12-21). At ff_cold it gave a tracking bandwidth of 19.2 MHz and a wide one of 42.8 MHz, no cold lock at N = 16 `place` 0.2 in 16 us and 6785 ns at N = 12 `place` 0.6. The rebuilt DCO's period is close to linear in its capacitance, so the fine step in period is nearly one value over bands (0.100 to 0.107 ps at tt, 0.116 to 0.134 at ss_hot, 0.085 to 0.094 at ff_cold) and dt goes as N. The band code at 4.0 GHz runs from 5 at ss_hot to 24 at ff_cold, and the measured step scattered from 56 to 129 LSB at ff_cold, so the scale by band overestimated Ctotal there. The scale is now S16 x 16/N (`scale_n16`, 1/64). On the same fits ff_cold then gives 9.27 and 18.6 MHz, and every cold lock within 1229 ns.
- **Sizing the gains for the scale by N** (model, the three fits, N = 16, 2026-12-21). With `scale_n16` = 42 and the earlier gains (KP/KI wide 4/64, tracking 2/32) the tracking bandwidth was 4.29 MHz at tt and 5.45 at ff_cold, and `lock_noise` lost lock 9 and 6 times in the tracking gear (longest runs 76 and 70). Tracking 3/48 with wide 6/96 gave 7.90 and 21.9 MHz at tt, but a wide bandwidth of 23.8 MHz at ff_cold (31.7 at N = 8). Wide 5/80 gave 16.2 and 18.8 MHz at tt and ff_cold and is kept. Wide 5/64 lowered the wide bandwidth by about 1 MHz but lost lock in the tracking transfer at tt and ss_hot, so it was dropped.
- **The logic bench on the rebuilt DCO's tt fit failed 8 of 47 cases** after the earlier fit (old DCO, 22 failures under the scale by N) was replaced. The drift cases lost lock at the first hop with the seed of 129 LSB against a step of about 98, so the seed is now 100. The cal_fail case at 6.4 GHz lay inside the rebuilt DCO's range (band 0 reaches 7.25 GHz at tt) and now asks for 8.0 GHz. The 70 LSB fit never reached a rail at 100 ppm a microsecond and now drifts at 200. The range-end cases scaled the tt table by 1.65 and 0.55, which gives a fine step in period far outside any corner, and one never locked. They now run on the ff_cold and ss_hot fits, whose ranges end at those targets (1141, 1089 and 957 ns).
- **Some jitter transfer runs still lose lock** (model, reset values): the tracking gear at N = 16 at ss_hot (3 losses), and the wide gear at N = 8 at tt (6), ss_hot (3) and ff_cold (1). `lock_noise` holds at every corner. The wide bandwidth at N = 8 at ff_cold is 24.99 MHz, and the tracking bandwidth at N = 8 at ss_hot is 6.39 MHz. These are open.

- **The first loop runs on the rebuilt DCO compared the transistors with another logic** (2026-12-21, schematic). The model comparison runs `build/bin/nosgear_model` at the end of the loop bench, and the model was rebuilt with the scale by N while the three loops still ran with the band formula, so the model slewed 4.4 ps a cycle against the transistors' 6.3 ps at tt and the figure read 35.8 / 38.2 / 94.2 %. Nothing in a run folder records which logic the model was built from, so the build tree must not change while a loop bench runs. The same runs locked at cycle 19 at every corner and held 34 and 36 cycles at tt and ff_cold, while at ss_hot the tracking gear, then at KP 2/16 and KI 32/4096 on the band formula's scale, drifted to -13 ps by the end of the run (0 cycles held). That run was not traced further.
- **The noise bench stopped under the fine_unit_doubled fault** ("the ring ran at 3.957 GHz at band 10 fine 62, more than 1 % from 4.0 GHz"), because its code search assumed that the fine range spans about 1.5 band steps, and with doubled varactors it spans about four. A secant on band plus fine/128 then wandered to 3.83 GHz. The search now steps along the fine code within one band from the assumed slope and then the secant, moving the band only past a rail, and stops within 0.5 % (at most five check runs). Under the fault it found band 9 fine 96 at 4.0026 GHz and the model bench gave a tracking bandwidth of 14.34 MHz, which fails its row as the fault must.
- **The DCO mismatch bench stopped under the coarse_msb_halved fault,** because the halved MSB lightens every open plate's load and band 11's fine points moved to 4.28 GHz, outside the 3.9 to 4.1 GHz its fine step needs. The bench now gives the overlap of every seed and leaves out only the fine step of a seed whose points moved (-436.95 % at worst under the fault, tt).
- **The tracking gear's drift on the transistor loop came from the hand-over of the pull-in integrator, with a placement offset at ff_cold, and not from the code lines.** The loop bench on the rebuilt DCO and the logic of commit 1b2521d (signoff sim, schematic, 2026-12-21) ended its 32 tracking cycles at -10.53 ps at tt and -18.43 ps at ff_cold with no cycle held in the window, and its model comparison read 1.75 and 28.35 %, as in the CI run. We took the ring period of every reference cycle from the ck edges of `closed.txt`, the code in force from the code lines, and compared them with the bench's DCO-alone points of the preset band:
  - The ring's offset from the table follows the code, not the gear or the code activity. At tt the tracking codes 139 and 140 ran within 0.12 LSB of the table in both gears and at the static preset before the first decision. At ff_cold every code ran 0.36 to 0.46 LSB fast from cycle 0 on, 0.46 LSB at the static code 86 and 0.36 to 0.40 LSB at the same code in the tracking gear. The earlier runs on the same DCO (the logic before the gain scale by N) gave the same picture at all three corners, and at ss_hot the tracking codes sat within 0.09 LSB of the table. The pull-in moves the code by 4 to 6 LSB every cycle and the tracking gear by one code every few cycles, and the offset at a given code moved by less than 0.1 LSB between them, against the 0.14 to 0.42 LSB that the drift needed. We therefore ran no deck with toggling code lines.
  - At ff_cold the bench's own placement run had found the deck's ring 0.30 LSB (114 ppm) faster than the DCO alone, and left the preset there because that lies within its half-LSB tolerance. The model ran on the DCO-alone points, so it started on target while the transistors started about 0.4 LSB fast, which made the 28.35 %. With the points times the deck's ratio, the same comparison of the same record reads 5.98 % (0.80 % at tt). The loop bench now hands the model the scaled points.
  - In the tracking gear every decision had one sign. At tt the sigma-delta gave a mean code of 139.61 over the 31 tracking cycles and the phase fell about 0.25 ps a cycle, and the model did the same from +3.7 ps at the shift where the transistors stood at -3.3 ps. The bench runs the pull-in gains (48 and 768) as its wide gear and shifts one cycle after lock, so the tracking gear (3 and 48, a proportional step of about 0.12 LSB and an integral step of about 0.008 LSB a cycle at N = 16) took over an integrator that swings by a few pull-in steps of 0.12 LSB. After the fix below the same run settled on a mean code of 139.81 at tt and 86.58 at ff_cold, against 139.61 and 86.19 before.
  - The model with the bench's registers left the window as well (`step` runs on the model bench's three fits of the rebuilt DCO at N = 8 and 16, starts of 6, 9, 12 and 15 ps and a preset frequency error of -0.3 to +0.3 LSB in steps of 0.05): 4 to 10 of the 52 runs of each fit and N left it, by up to 20.4 ps. At the bench's 12 ps start with 0, +-0.1, +-0.2 and +-0.3 LSB, 4 of 42 runs left it. The model held in the CI run only because its preset sat on its own table's target.

  The filter now takes a fall of the selected gains in halving stages of 8 cycles (see `rtl/README.md`, filter). The same 312 model runs then all stay in the window, and so do 144 more with a preset 0.4 to 0.6 LSB off either way. The worst is 9.98 ps at ss_hot, N = 16, in the first two tracking cycles, which the pull-in's last steps set, and from the third tracking cycle on it is 8.59 ps. The logic bench stayed at 0 failures in 47 cases, and the model bench at tt met every row (relock 64 ns, relock with shifting off 412 ns, cold lock 1245 ns, random jitter 1.29 ps, tracking bandwidth 7.60 MHz, wide bandwidth 15.98 MHz, no loss of lock; 11.8 CPU-minutes). The transistor loop bench then held the window through all 32 tracking cycles at every corner (signoff sim, schematic, 2026-12-21):

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| cycles held in the window from lock (`lock_cycles`) | 50 | 50 | 50 |
| worst phase error in the tracking cycles (ps) | -6.3 | -4.7 | -5.4 |
| phase error at the end (ps) | -0.43 | -0.92 | -1.09 |
| model agreement (%) | 0.80 | 10.73 | 5.98 |
| the same with the fine step doubled (%) | 70.0 | 110.5 | 11.8 |
| deterministic jitter (ps pk-pk) | 9.35 | 8.46 | 6.70 |
| time points, Newton iterations (whole bench) | 77,003, 289,472 | 74,014, 269,723 | 84,284, 326,336 |
| CPU (minutes, three benches in parallel on a shared machine) | 25.4 | 24.4 | 30.0 |

  The comparison at ff_cold spans only the 4 cycles before the first decision within 0.5 ps of zero, and there the doubled fine step moves it only to 11.8 %, so at that corner the figure does not show that it could tell a wrong fine step. With the model bench's fits the model's relock 12 to 16 at ss_hot took 260 ns against 88 ns, above the 250 ns stretch row. No gain falls during that relock, but the cold locks before it end in another state, and the wide gear's overshoot after the hop's 31 ps start reaches -11.4 ps instead of -9.6 ps. The model bench at ss_hot with the taper measured the same 260 ns (relock row met, stretch row missed; every other row met, 6.8 CPU-minutes, and every row met at ff_cold). The relock is bimodal in either logic: with the fits' DCO table scaled by 0.99996 to 1.00004 in nine steps it took 60 to 110 ns or 236 to 308 ns at tt and ss_hot, and 4 of the 9 runs at ss_hot passed 250 ns without the taper, 6 with it. We have not traced which state before the hop selects the slow branch.

## Corner crossings

The runs below are the block benches at the crossings of 2026-12-21 on the rebuilt DCO (commit 1b2521d, schematic), with `make crossing-NAME`. The check runs repeat five fine codes with `bench/dco_freq.sh` from the crossing run's own saved state.

- **Band overlap of 16.07 % at slow and cold** (`crossing_slow_cold`, ss_hot at -40 C, `dco` bench). The band step grew from 132 fine LSB between bands 6 and 7 (4.2 GHz) to 160 LSB between bands 22 and 23 (2.0 GHz), so every pair from bands 9 and 10 (3.5 GHz) down fell below 25 %. At ss_hot the same DCO gives 26.78 % with a band step of 106 to 139 LSB (`wire_load_reference/dco-ss_hot`). The band step in LSB is the coarse unit over the varactor's capacitance swing, whatever the drive, so the varactor swings 15 to 20 % less at -40 C than at 125 C, while the coarse unit is an ideal capacitor that does not follow temperature. Not mended, because it is a change to the DCO: coarse units built partly from the fine bank's varactor would track it over process and temperature.
- **Fine step of 2.0825 MHz at fast and hot with low supply** (`crossing_fast_hot_low_supply`, ff_cold at 125 C and 0.665 V, `dco` bench). The worst single step (band 15, code 143 to 144) read 2.0825 MHz beside 1.80 to 1.84 MHz for its neighbours, and the band ends give 0.1203 ps a code, 1.925 MHz at 4.0 GHz. The same five codes run alone read 1.82 to 2.01 MHz at the bench's 2.4 ps step and 3 ns window (0.8 CPU-minutes) and 1.88 to 1.93 MHz at 1.2 ps and 6 ns (2.9 CPU-minutes). The miss is the bench's numerical error on a single step, which its own comment puts at up to 8 %, against a margin of 4 %. Not mended: the bench would need a smaller step or a longer window for its fine points, and the bench is outside these studies.
- **Fine step of 2.128 MHz with slow transistors and low passives** (`crossing_slow_passives_low`, ss_hot with rspread and cspread 0.85, `dco` bench). The band ends give 0.1262 ps a code in band 5 and 0.1272 ps in band 6 (2.02 and 2.04 MHz at 4.0 GHz), and the five codes of band 5 run alone at 1.2 ps and 6 ns read 1.95 to 2.02 MHz (2.5 CPU-minutes), so the row is missed in fact. It is the ss_hot miss of the pending list (2.077 MHz, 0.1274 and 0.1298 ps a code in bands 3 and 4): the lower passives move 4.0 GHz to bands 5 and 6 and leave the step about where it was. Not mended, for the reasons given under the rebuilt DCO's fine step at ss_hot.
- **Cold lock failed at slow and cold for targets near either end of a band** (`cold_crossing` bench on the model fitted at ss_hot with -40 C, 2026-12-23, commit 14c98c8). Over N = 8 to 16 and 39 places, 21 of 351 starts never locked and 27 took over 2 us, all at N = 8 to 11 with the target 0.08 to 0.12 or 0.90 to 0.94 of its band, and 23 never locked with shifting disabled. The model bench's six places at the three corners missed these places, and no model run had taken the crossing's DCO. The band step there is 132 to 161 fine LSB, while the fine search's measurement in the neighbouring band started 104 LSB away with steps of 14, 10 and 7 and so reached only about 70 to 135 LSB. A target near a band's end lies in both bands, so the measurement ran, and its search stopped at the end of its reach. The last steps then ran from a code up to 16 LSB off the target (N = 8, place 0.06 with the band step at 150: fine 28 against about 11.5), the phase error grew to about 560 ps during the pull-in, the wide gear slewed it at about 0.34 ps a cycle, and `acquire_blocks` expired before lock after 1026 cycles; each repeated search ended the same way. Fixed: the neighbour's search starts 118 LSB away with steps of 28, 20, 14, 10 and 7, which reach steps of about 50 to 185 LSB for two more runs (about 11 cycles). The same sweep then gives 1125 / 1129 ns at the crossing with shifting on / disabled and 1205 / 1229 / 1253 ns at tt / ss_hot / ff_cold, and on fits with the band step scaled to 60, 150, 160 and 170 LSB (`tests/cases/band_step_fit.sh`, places by 0.02) no start passed 1437 ns. A fit with every band 4 to 24 measured, merged from the `dco` bench at the crossing (2026-12-23), gave the same failure before the fix (17 never locked) and 1137 ns after it, so the committed fit's interpolation between measured bands does not hide it.
- **At the slow and cold crossing cold lock misses 2 us at a 100 ps logic delay** (`bench/cold_sweep.sh` on `tests/cases/fit_slow_cold.txt`, logic of the fix above, 2026-12-23). It holds from 0 to 75 ps (at most 1213 ns), but at 100 ps 10 of 351 starts take 2001 to 6321 ns with shifting on, and 12 with shifting disabled, one of which never locks, at places spread across the band. Before the fix the same sweep at 100 ps gave 5 such starts with shifting on and 8 with it disabled, 2 of which never locked. The restart offset there reads 19 ps above the one taken at 50 ps, so 69 ps above it at 100 ps, beyond the 40 ps of the `restart_offset` row, and the crossing's smaller fine step (dt 1.23 ps at N = 12 against 1.61 at ss_hot) turns that error into more LSB. Not mended: the rows are judged at the datasheet's 50 ps, where they hold.
