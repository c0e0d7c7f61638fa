# nosgear datasheet

nosgear is an integer-N bang-bang digital PLL that makes 2.0 to 4.0 GHz in 250 MHz steps from a
250 MHz reference, on ASAP7 at 0.7 V. A five-stage ring tuned by a 6-bit binary coarse bank and a
192-element thermometer fine bank is divided by N = 8 to 16 and compared with the reference by a
StrongARM bang-bang detector. Logic clocked by the reference turns one early/late bit a cycle into
bank codes through a proportional-integral filter with two gears. The wide gear acquires, and the
tracking gear, at half the wide gear's proportional gain, holds lock.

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

The logic is clocked by the reference. After reset it runs the cold path at N = 16: a band search
of six aligned restarts, each counting divided edges over a window of up to 32 reference cycles
that closes as soon as the count has decided, a fine search on the detector's sign that also
finds the target in a neighbouring band to measure the band step in fine LSB, a wide gear that
runs at the pull-in gains (registers `kp_pull` and `ki_pull`) for its first 64 cycles, lock, and
the tracking gear 16 cycles later. A level write (N and a slot) while locked hops to the slot's
stored codes on one reference edge with no restart. The register map, the search schedule and
the stale-code and loss rules are in `rtl/README.md`.

| port | direction | description |
|---|---|---|
| `reg_write`, `reg_address[5:0]`, `reg_data[15:0]` | in | register write on a reference edge; address 0 is the level change (N and slot) |
| `lock`, `gear` | out | lock, and 1 for the tracking gear |
| `cal_fail` | out | the target lies outside the DCO's range; lock never asserts with it |
| `reg_error` | out | a write was refused (N outside 8 to 16, a band step above 192, and others) |
| `state[2:0]` | out | sequencer state |

Every register default is one value for every corner. The searches take the restart offset as
270 ps (the model fit's ring start, divider and receiver delays at tt). The band step, which the
rebuilt DCO spreads from about 70 fine LSB at ff_cold to about 106 at ss_hot because its
varactors follow the transistor corner and its coarse capacitors the passive spread, is measured
in the fine search from a seed of 100 LSB and learned again at each band hop made in lock. The
gains are scaled by 16/N, because the fine LSB moves the period by nearly the same amount in
every band and the phase step a reference cycle, dt, is N times that.

## Results

Figures from `signoff sim` runs and the CI run of 2026-12-21 (commit 3aa6363) with the sources of this release,
each row naming its bench. "schematic" means transistor schematics with junction areas and
estimated wire loads; nothing is drawn or extracted. "model" means the loop model fitted at that
corner by the `model` bench from the block benches run there, with its noise off. Bold figures
miss their row.

| row | specification | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|---|
| output range, lowest frequency | at most 2.0 GHz | 1.230 | 0.763 | 1.968 | `dco`, schematic |
| output range, highest frequency | at least 4.0 GHz | 6.153 | 4.320 | 8.365 | `dco`, schematic |
| band overlap over 2.0 to 4.0 GHz | at least 25 % | 30.3 | 32.6 | 27.7 | `dco`, schematic |
| fine step at 4.0 GHz | at most 2.0 MHz | 1.28 | 1.94 | 0.88 | `dco`, schematic |
| band overlap over 2.0 to 4.0 GHz, worst of 10 mismatch seeds | at least 25 % at tt | 30.05 | | | `dco_mismatch`, schematic |
| fine step at 4.0 GHz, worst of 10 mismatch seeds | at most 2.0 MHz at tt | 1.270 | | | `dco_mismatch`, schematic |
| relock N = 12 to 16 from stored codes, shifting on | at most 500 ns (stretch 250) | 152 | 124 | 104 | `model`, model |
| relock, shifting disabled | at most 3000 ns | 292 | 212 | 180 | `model`, model |
| cold lock with the searches, worst of 18 runs | at most 2000 ns | 1597 | 1577 | 1893 | `model`, model |
| lock held at the end of the run | at least 32 cycles | 50 | 50 | 50 | `loop`, schematic |
| deterministic jitter, tracking gear, N = 16 | at most 12 ps pk-pk | 1.79 | 4.36 | 4.47 | `loop`, noiseless, schematic |
| power at 4.0 GHz | at most 12 mW at tt | 0.99 | (0.65) | (1.53) | `loop`, schematic, analog blocks only |
| receiver: edge of ref, duty cycle (project rows) | at most 20 ps, 48 to 52 % | 7.98, 50.05 | 12.54, 50.04 | 5.44, 50.06 | `refrx`, schematic |
| model against transistors, phase step | within 20 % | 5.44 | 0.79 | 10.51 | `loop` and model |
| random jitter, 1 to 125 MHz at 4.0 GHz, tracking gear | at most 5 ps rms (stretch 4) | 0.98 | 1.48 | 0.67 | `model`, model estimate, noise on |
| tracking-gear bandwidth, N = 16 | 6.4 to 9.6 MHz at tt (stretch: every corner) | 7.49 | **6.16** (stretch) | 7.62 | `model`, model estimate, noise on |
| wide-gear bandwidth, N = 16 | below 25 MHz | 22.04 | 19.05 | 21.24 | `model`, model estimate, noise on |
| falls of lock in 2^16 locked cycles with noise, both gears | 0 (project row) | 0 | 0 | 0 | `model`, model estimate, noise on |
| logic bench failures, cases, reset unknowns | 0, at least 6, 0 | 0, 45, 0 | | | `logic`, RTL around the model |
| routing violations, setup and hold slack | 0, at least 0, at least 0 | not built | | | `flow` |

Relock is the time from the level write to the first of 32 reference cycles with the phase error
within 10 ps. Cold lock is the same from the reset release. The relock times depend on the DCO
table to well below its numerical error: at tt, moving every table point by up to 0.01 % gave 44
to 84 ns with shifting and 64 to 528 ns without, while the worst cold lock stayed within 1593 to
1601 ns. The figures above come from the model bench before its DCO table started from a saved
ring state; with it, tt gave 64, 312 and 1597 ns. The cold-lock sweep places the target
at six points across its band (0, 0.2, ... 1) by scaling the DCO's table, at N = 8, 12 and 16.
The worst runs are N = 8 at place 0.8 (tt), N = 16 at place 0 (ss_hot) and N = 8 at place 1
(ff_cold), where the range check at band 63 takes the detector's sign after its count.

The transistor loop runs whole at every corner. It starts in the wide gear from preset codes with
the divided edge 12 ps late, outside the +-10 ps window, with W = 16, the wide gear at the gains
the logic gives it after its searches (the pull-in registers' reset values, KP 24/16 LSB and KI
512/4096 LSB a cycle), the tracking gear at its reset values (KP 2/16, KI 32/4096) and the gear
shift on the cycle after lock (`shift_delay` 1). The pull-in closes the start within the first
block, lock asserts at cycle 19, the end of that block, the tracking gear follows one cycle later
and the run holds 32 tracking cycles. The cycles held are counted within +-10 ps at the end of
the record, and the deterministic jitter is taken over the tracking cycles, so its window holds
the hand-over from the wide gear. The step is 3 ps, the largest that `make loop-step-check`
showed safe at tt (the closed runs compared up to the first decision within 0.5 ps of zero, the
open runs with the gains at zero within 1 ps). The power figure leaves out the logic, which runs
in Icarus in this run; the plan budgets it at 0.5 mW. The ss_hot and ff_cold power is shown for
reference.

| loop run, CI run of 2026-12-21 (load about 8 on 8 cores) | tt | ss_hot | ff_cold |
|---|---|---|---|
| time points, placement and closed run | 76,913 | 73,940 | 84,259 |
| Newton iterations | 291,251 | 270,119 | 326,782 |
| CPU of the bench, whole (min) | 34.5 | 32.4 | 37.7 |

The model's phase record follows the transistor record within 5.44 / 0.79 / 10.51 % rms
(43.2 / 44.8 / 82.4 % with the fine step doubled) over the step response, from the first decision
to the last one before either record comes within 0.5 ps of zero (6, 5 and 12 cycles). Past that
point both loops sit in their limit cycles, where a decision that differs on numerical noise moves
the wide gear's integrator by KI, and the rms difference over the whole settling read 29.8 and
46.2 % at tt and ss_hot and gave no figure at ff_cold, where the tracking error ends at -6.8 ps.
The model takes the DCO points that the loop bench measures on the DCO alone at its corner (the
preset band's ends and every code within 3 of the target), and it writes the loop deck's
registers, so that its sigma-delta enters cycle 0 in the same phase.

## Loop noise and bandwidth

With its noise on, the model draws the ring's white and flicker FM of every device group from the
fit's noise lines (the `dco_noise` figures below), the detector's input noise, and the white phase
noise of a 250 MHz reference whose floor of -160 dBc/Hz gives 0.10 ps rms from 0 to 125 MHz. Every
source has a seeded generator of its own (seed 1 in every run here). Random jitter is the output's
phase noise, from Welch spectra of the DCO's edge times once a reference cycle over 2^15 cycles in
the tracking gear at N = 16, integrated from 1 to 125 MHz. That run also holds the sigma-delta's
and the limit cycle's deterministic part (the noiseless row of the table below), so the figure
is taken whole and not reduced by it. The bandwidth is the -3 dB point of the
jitter transfer from 0.5 ps of sinusoidal reference phase modulation, measured by lock-in over
whole modulation periods at six points a decade from 1 to 100 MHz and 32768 cycles a point. The
wide gear's transfer is taken with its gains written into the tracking registers, because no
register holds the wide gear in lock. Sigma is the rms phase error at the detector in the same run.
Every figure is a model estimate, from `signoff sim signoff/nosgear.toml model --corner C` on
2026-12-21 (commit 8d69c94, one run a corner, 9.1 to 9.5 minutes of CPU each with the noise bench
and 20 to 24 s of noise runs).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| random jitter, 1 to 125 MHz (ps rms) | 0.98 | 1.48 | 0.67 |
| the same run without noise, sigma-delta and limit cycle (ps rms, deterministic) | 0.41 | 0.84 | 0.22 |
| tracking gear at N = 16: bandwidth (MHz), peaking (dB), sigma (ps) | 7.49, 1.34, 0.99 | 6.15, 1.50, 1.49 | 7.62, 1.54, 0.68 |
| wide gear at N = 16: bandwidth (MHz), peaking (dB), sigma (ps) | 22.04, 1.51, 0.86 | 19.05, 1.26, 1.25 | 21.24, 1.16, 0.59 |
| tracking gear at N = 8, bandwidth (MHz) | 6.63 | 6.07 | 8.00 |
| wide gear at N = 8, bandwidth (MHz) | 23.09 | 20.60 | **25.04** |
| longest run of equal decisions in 2^16 locked cycles, tracking gear / wide gains | 47 / 22 | 53 / 22 | 41 / 21 |
| falls of lock in those runs | 0 | 0 | 0 |

The register defaults, one value for every corner, were set from these runs: KP 2/16 LSB and KI
32/4096 LSB a cycle in the tracking gear, KP 4/16 and KI 64/4096 in the wide gear, and a tracking
run limit of 64. The first defaults (KP 4/16 and 12/16) put the gears at 25 and 53 MHz at tt, and
a tracking run limit of 32 lost lock hundreds of times in the transfer runs at the new gains. KP
is set in sixteenths of an LSB, and one sixteenth more in the tracking gear (3) gives 11 to 13 MHz
at tt, so the tracking gear sits at 6.15 MHz at ss_hot, under the stretch row's 6.4 MHz, and the
wide gear at N = 8 and ff_cold reaches 25.04 MHz, over the specification's 25 MHz. The rows are
judged at N = 16 (4.0 GHz), where the random jitter is defined, and both misses stand in
`signoff/pending`. With the wide gains the longest runs reach 21 to 22 against the wide gear's run
limit of 8. The wide gear runs in lock only for the 16 cycles after lock and the 128 cycles of a
hop's settle, and no loss of lock was seen in any model run, but that limit is not yet changed for
a locked loop.

The model bench's relock and cold-lock figures at the new defaults are 152, 124 and 104 ns of
relock, 292, 212 and 180 ns with shifting disabled, and 1597, 1577 and 1893 ns of cold lock at tt,
ss_hot and ff_cold, from the same runs (model, noise off). The planted fault `fine_unit_doubled`
(every fine element at twice its capacitor) moved the tracking bandwidth at tt to 13.48 MHz and
the wide gear's to 31.93 MHz, and its relock and cold-lock runs never settled (same bench on a
patched copy, 2026-12-21).

## Mismatch

ASAP7 has no mismatch models, so two benches give every device of the block under test a
threshold offset, the BSIM-CMG instance parameter DELVTRAND, drawn with 20 mV sigma for one fin
over the square root of the device's fin count. `bench/mismatch.sh` writes a copy of the netlist
for each of the fixed seeds 1 to 10 (seed 0 is the design without mismatch). Its generator
(Park-Miller with Box-Muller) uses exact double arithmetic, so mawk, gawk and nawk draw the same
offsets. A positive DELVTRAND lowers |Vt| of either device type, as a one-device operating point
on the TT cards showed. Both benches run at tt only, with two workers.

The DCO bench (`dco_mismatch`) measures the carry pair 31/32 and the fine step at 4.0 GHz with
the DCO bench's definitions. The capacitors are ideal and the ring is common to both bands of a
pair, so a pair's overlap moves with the switches that change state. 31/32 changes the most
(bits 0 to 4 open and bit 5 closes), and without mismatch it has the least overlap of all pairs
in 2.0 to 4.0 GHz at tt. The fine step is that of element 96 in band 9, on ring node 1 and within
2 MHz of 4.0 GHz, whose step is the largest of the five ring nodes' at tt. The other carry pairs
and the other nodes' elements are not measured, because each would add about 40 s of CPU a seed.
Each run starts with the ring nodes held at 0.338 V, their running mean, so the open plates start
at their running charge, and crossings are interpolated by a cubic.

The detector bench (`bbpd_mismatch`) draws offsets for every device of the receiver and the
detector. It keeps the circuit of the detector bench, but the cycle before the measured one is
1 ns high and 1 ns low and the decision is read from the SR latch 0.4 ns after the measured ref
edge. After a first run with the source edges together, seven bisection steps on the divided-edge
delay at the detector leave a last bracket of 0.07 to 0.18 ps. No run was left unresolved.

| seed | band overlap 31/32 (%) | fine step at 4.0 GHz (MHz) | detector offset (ps) |
|---|---|---|---|
| 0, no mismatch | 30.49 | 1.2202 | -0.48 |
| 1 | 30.46 | 1.2285 | 0.11 |
| 2 | 30.11 | 1.2457 | -0.89 |
| 3 | 30.47 | 1.2096 | -0.14 |
| 4 | 30.73 | 1.2319 | -0.13 |
| 5 | 30.05 | 1.2698 | -0.17 |
| 6 | 30.52 | 1.2130 | -0.44 |
| 7 | 30.30 | 1.1929 | -0.86 |
| 8 | 30.44 | 1.2069 | -1.49 |
| 9 | 30.45 | 1.2020 | -1.03 |
| 10 | 30.31 | 1.2425 | 0.31 |
| worst of seeds 1 to 10 | 30.05 (seed 5) | 1.2698 (seed 5) | 1.49 in magnitude (seed 8) |

Over seeds 1 to 10 the detector's offset has a mean of -0.48 ps and a standard deviation of
0.57 ps, which our own row (`bbpd_offset_mismatch`) holds to at most 2 ps. The fine step spreads
over 1.193 to 1.270 MHz and the overlap over 30.05 to 30.73 %, so the specification's two
mismatch rows hold with a wide margin.

Without mismatch the DCO bench gives 30.2 % and 1.28 MHz at tt, and the mismatch bench 30.49 %
and 1.220 MHz. The DCO bench reads its band ends 2.85 ns after a start without the preset, while
the open plates still relax, and a run at 1.5 ps with 4 ns windows and the preset gave 30.41 %.
Its fine step is the largest of four steps read with linear crossings. A rerun of its fine points
with its settings, read with cubic crossings, gives 1.229 MHz for element 96, the largest of the
four, and a run at 1.2 ps gave 1.231 MHz, so the mismatch bench reads element 96 about 11 kHz
low without mismatch. Without
mismatch the detector's offset is -0.48 ps in the mismatch bench (bracket 0.13 ps) and -0.50 ps
in the detector bench.

The figures come from `signoff sim signoff/nosgear.toml dco_mismatch --corner tt` and
`signoff sim signoff/nosgear.toml bbpd_mismatch --corner tt` on 2026-12-21, on the schematics.
They took 10.6 and 3.0 minutes of CPU at a load average of about 6 on 8 cores. Seed 0 is the
same scripts run with the argument 0 on the netlists of those runs.

## Blocks

Figures at tt / ss_hot / ff_cold from each block's own bench, run with `signoff sim` on
2026-12-20, the DCO's on 2026-12-21 (transistor schematics). The receiver's bench is in `bench/blocks.toml`, the others in
the sign-off configuration.

| block | design | figures | bench |
|---|---|---|---|
| refrx | four-stage LVT inverter taper (3, 6, 12, 24 fins) | delay 28.2 / 36.0 / 22.6 ps, output edge 8.0 / 12.5 / 5.4 ps, 1.9 / 1.9 / 2.2 uW | `refrx` |
| bbpd | matched input inverters, StrongARM latch on the ref rising edge, NAND SR latch, static flop on the ref falling edge | offset -0.50 / -0.54 / -0.50 ps, early settled 1.97 ns before the next ref edge, 1.4 / 1.4 / 1.5 uW. No run of the offset search was unresolved at the retiming edge, so the metastability window is narrower than the search's last bracket, 0.0098 ps. The latch regenerates with a time constant of 3.9 / 5.4 / 2.9 ps and its slowest decision took 43 / 59 / 29 ps, about 1.95 ns before the retiming edge | `bbpd` |
| dco | five single-gate SLVT stages (32 fins, stage 0 a NAND with en), 76-fin SLVT inverters as fixed load, coarse bit k as 2^k unit cells of 3.15 fF on two-fin LVT switches with each cell's plate wire and junctions and each open plate held at vdd/2 by a divider of two 2 Mohm legs, 192 fine elements of 4-fin SLVT pMOS varactors whose source, drain and body are the code line, LVT output buffer | see the DCO table below | `dco` |
| divider | four TSPC 2/3 cells, the fourth held in its start-of-count state while bypassed, static output flop; restart starts the cells one state past the wrap and a blank latch keeps the partial count off div | delay 87 / 123 / 63 ps, duty 62.5 % at N = 16 (42.9 % at least over N = 8 to 16), first divided edge on ck edge N + 1 after restart at every N, counts right up to 9.6 / 6.1 / 12.4 GHz, 15.0 / 14.0 / 17.0 uW at 4.0 GHz | `divider` |
| outbuf | LVT taper of 1, 4, 12 and 40 fins | driven by the DCO's own output stage with the divider on ck: settled swing 100.0 / 99.96 / 100.0 % of the supply into 20 fF at 4.0 GHz (103.0 / 102.2 / 103.7 % peak to peak with overshoot), delay 33 / 47 / 24 ps, 67 / 65 / 70 uW | `outbuf` |

The receiver's bench (`refrx`) is in the sign-off configuration but is not run there, because no row judges its figures yet. The block figures
come from the final design's own runs of each bench (the divider after its restart change, the
output buffer and detector after their bench changes).

## DCO phase noise

Every figure in this section is an estimate of random noise from the transistor schematic. The
ASAP7 model cards give no noise parameters, so every .noise run uses BSIM-CMG's default flicker
parameters (NOIA, NOIB, NOIC, EF), and the flicker figures depend on them.

The `dco_noise` bench runs the DCO at the band and fine code nearest 4.0 GHz, found from a pilot
at band 8 and a check run at the estimated code, and lands within about 4 fine LSB of it. One
transient at 100 steps a cycle (trap) gives the ring's impulse sensitivity from 40 charge kicks
of 1 % of a node's swing charge, eight a node at interleaved phases, so that the five nodes
cover the cycle at 40 phases. The timing shift of each kick comes from a fit of every ring
node's crossings, both ways, with one common period and a phase offset for each segment between
kicks. We take the sensitivity as the same for every node against the phase from that node's own
rising crossing, because the stages are alike. Each device group is then biased again at 24
points of one cycle with the voltages of the transient, and .noise (default sparse solver) gives
its short-circuit noise current into its ring node, white at f0 and flicker from a fit of
S = A/f + B between 1 kHz and 1 MHz. A group's period jitter is the integral over the cycle of
h^2 S/2, and its flicker FM is HM1 = (H/T0)^2 A, with H the integral of h weighted by the
flicker's modulation over the cycle.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring frequency of the run, band / fine code | 4.0048 GHz, 9 / 93 | 4.0077 GHz, 0 / 160 | 3.9999 GHz, 22 / 104 |
| white period jitter, ring nMOS stacks | 64.7 fs | 86.9 fs | 46.8 fs |
| white period jitter, ring pMOS stacks | 60.5 fs | 82.4 fs | 43.3 fs |
| white period jitter, coarse bank | 19.7 fs | 23.5 fs | 11.6 fs |
| white period jitter, fine bank | 3.0 fs | 7.9 fs | 1.5 fs |
| white period jitter, dummies, hold device, buffer input | 1.2 fs | 2.2 fs | 0.7 fs |
| white period jitter, all groups (rms a period) | 90.8 fs | 122.3 fs | 64.9 fs |
| flicker FM HM1, ring nMOS / pMOS stacks | 1.26e-11 / 1.15e-11 | 1.25e-11 / 1.22e-11 | 9.8e-12 / 8.9e-12 |
| flicker FM HM1, all groups | 2.40e-11 | 2.47e-11 | 1.87e-11 |
| free-running phase noise at 1 MHz | -91.4 dBc/Hz | -89.4 dBc/Hz | -93.8 dBc/Hz |
| free-running phase noise at 10 MHz | -112.6 dBc/Hz | -110.1 dBc/Hz | -115.5 dBc/Hz |
| 1/f^3 corner | 364 kHz | 206 kHz | 556 kHz |
| impulse sensitivity, rms (normalised) | 0.674 | 0.646 | 0.681 |
| detector input-referred timing noise, rms | 20.8 fs | 38.3 fs | 15.8 fs |
| CPU of the bench | 133 s | 130 s | 134 s |

The phase noise is L(f) = F^3 sum(WHITE^2)/f^2 + F^2 sum(HM1)/(2 f^3) at the run's frequency F.
The sensitivity is normalised as Gamma = 2 pi q h/T0, with q the supply charge of one cycle over
the five nodes. Every figure comes from `bench/dco_noise.sh` at commit 26bed67, run on its own on
2026-12-21 with the header and cells that `signoff sim signoff/nosgear.toml model --corner C`
wrote for each corner. The `model` bench runs the same script at each corner, and in the CI
run of 2026-12-21 at commit e0978ef it gave the same figures.

The stacks' thermal noise sets the jitter, and their flicker sets all of HM1. The coarse bank's
share is its switches' channel noise reaching the ring node through the bank capacitor. In one
check of the method at tt, 200 steps a cycle moved every figure by under 0.6 %, kicks of 2 %
moved them by under 1 %, and in a run without kicks the same fit read a mean shift of 0.4 fs and
6 fs rms a kick (the kicks move the edges by up to 0.5 ps). The open bank plates settle for tens
of nanoseconds after the start, so each node's edge shape still drifts after the 4.5 ns lead,
most at ss_hot (74 fs rms fit residual against 24 fs at tt and 4 fs at ff_cold). The fit weighs
every node and direction the same in each segment, which takes out a drift that differs between
nodes, and the kicks alternate in sign by pairs, which takes the common drift out of the mean.

What the method leaves out:

- The bank groups' noise current rises with frequency, since it reaches the ring through a
  capacitor, and it is taken at f0 for every harmonic of the sensitivity. Their flicker gives no
  1/f current at the ring node, so their HM1 is 0. A slow change of a closed switch's resistance
  moves the bank's capacitance and so the frequency, and that is not covered.
- Each stack is one source, so the flicker of its two devices counts as fully correlated.
- The output buffer's second stage is left out. Its noise moves the ck edge but does not build
  up in the ring's phase.
- The detector figure is the white noise of the StrongARM input pair only, from .noise at the
  bias of the sampling instant with the divided edge at the flip point (found by bisection),
  over the noise bandwidth 1/(4 tau) of the regeneration (tau 3.8 / 5.4 / 4.2 ps from the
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
`make -j3 crossings`. Each crossing is a locked corner with some settings moved by `signoff sim
--at`, so each bench keeps the corner's name (the divider's frequency sweep starts from that
corner's value). The runs used commit 454c6ac, whose design and benches are those of the CI run of
2026-12-21, and ran on 2026-12-21 on the transistor schematics. They took 151 CPU-minutes (DCO 23
to 32 minutes a crossing, divider 8 to 11, the rest under 2).

| crossing | process | supply | temperature | passives | from the corner | run folder |
|---|---|---|---|---|---|---|
| slow and cold | ss | 0.665 V | -40 C | 1.15 | ss_hot, temp = -40 | `crossing_slow_cold` |
| fast and hot at low supply | ff | 0.665 V | 125 C | 0.85 | ff_cold, temp = 125, vdd = 0.665 | `crossing_fast_hot_low_supply` |
| slow transistors, low passives | ss | 0.665 V | 125 C | 0.85 | ss_hot, rspread = cspread = 0.85 | `crossing_slow_passives_low` |
| fast transistors, high passives | ff | 0.735 V | -40 C | 1.15 | ff_cold, rspread = cspread = 1.15 | `crossing_fast_passives_high` |

Every row was met at every crossing, and no block stopped working. The divider counted right well
above the DCO's top frequency at the same crossing.

| block | crossing | figures | rows |
|---|---|---|---|
| dco | slow and cold | 0.891 to 5.136 GHz, overlap 31.77 %, fine step 1.806 MHz, 4.0 GHz in band 4, band step 118 to 129 LSB, start 173 ps | met |
| dco | fast and hot, low supply | 1.536 to 6.499 GHz, overlap 28.37 %, fine step 1.010 MHz, band 13, band step 131 to 137 LSB, start 134 ps | met |
| dco | slow, low passives | 1.001 to 4.762 GHz, overlap 29.44 %, fine step 1.418 MHz, band 3, band step 125 to 134 LSB, start 186 ps | met |
| dco | fast, high passives | 1.511 to 7.686 GHz, overlap 30.79 %, fine step 1.240 MHz, band 15, band step 128 to 132 LSB, start 114 ps | met |
| divider | slow and cold | 0 wrong counts, delay 108 ps, counts right up to 7.03 GHz | met |
| divider | fast and hot, low supply | 0 wrong counts, delay 81 ps, up to 10.75 GHz | met |
| divider | slow, low passives | 0 wrong counts, delay 114 ps, up to 7.04 GHz | met |
| divider | fast, high passives | 0 wrong counts, delay 68 ps, up to 12.43 GHz | met |
| bbpd | slow and cold | 0 sign errors, offset -0.85 ps, regeneration 4.9 ps, slowest decision 67 ps | met |
| bbpd | fast and hot, low supply | 0 sign errors, offset -0.39 ps, regeneration 3.8 ps, slowest decision 50 ps | met |
| bbpd | slow, low passives | 0 sign errors, offset -0.53 ps, regeneration 5.2 ps, slowest decision 63 ps | met |
| bbpd | fast, high passives | 0 sign errors, offset -0.45 ps, regeneration 2.7 ps, slowest decision 30 ps | met |
| outbuf | slow and cold | swing 100.0 %, delay 40 ps | met |
| outbuf | fast and hot, low supply | swing 99.99 %, delay 31 ps | met |
| outbuf | slow, low passives | swing 99.99 %, delay 43 ps | met |
| outbuf | fast, high passives | swing 100.0 %, delay 26 ps | met |
| refrx | slow and cold | delay 33.7 ps, edge 9.6 ps | no row |
| refrx | fast and hot, low supply | delay 26.6 ps, edge 7.5 ps | no row |
| refrx | slow, low passives | delay 34.6 ps, edge 10.9 ps | no row |
| refrx | fast, high passives | delay 23.4 ps, edge 6.2 ps | no row |

The loop and model benches were not run at the crossings.

## Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. `make -j3
wire-loads` runs every bench whose rows bear on transistors at wlscale = 2 at each of the three
corners (the logic bench has no transistors). The runs used commit 454c6ac and ran on 2026-12-21,
with 263 CPU-minutes in all (loop 57 minutes at tt and 34 at ff_cold, DCO 20 to 34 minutes a
corner, model 16 to 20, the short benches 30 for the three corners). The wlscale = 1 figures are
those of the CI run of 2026-12-21 (commit f6353a7, the same design), as this datasheet gives them.
A margin moved is the change of the distance to the nearer limit, so a negative figure is margin
lost.

Generated by tools/gen_wire_load_table.sh from doc/figures_ci_2026-12-21.csv (wlscale = 1) and build/signoff/wire_loads/{dco-ff_cold, dco-ss_hot, dco-tt, loop-ff_cold, loop-ss_hot, loop-tt, model-ff_cold, model-ss_hot, model-tt, short} (wlscale = 2).

| row | corner | limit | unit | wlscale = 1 | wlscale = 2 | margin moved |
|---|---|---|---|---|---|---|
| range_low | tt | at most 2 | GHz | 1.230 | 1.23 | 0 |
| range_low | ss_hot | at most 2 | GHz | 0.763 | no figure | - |
| range_low | ff_cold | at most 2 | GHz | 1.968 | 1.967 | +0.001 |
| range_high | tt | at least 4 | GHz | 6.146 | 5.157 | -0.989 |
| range_high | ss_hot | at least 4 | GHz | 4.318 | no figure | - |
| range_high | ff_cold | at least 4 | GHz | 8.370 | 7.241 | -1.129 |
| band_overlap | tt | at least 25 | % | 30.2 | 9.59 | -20.6 |
| band_overlap | ss_hot | at least 25 | % | 32.4 | no figure | - |
| band_overlap | ff_cold | at least 25 | % | 27.8 | 7.03 | -20.8 |
| fine_step | tt | at most 2 | MHz | 1.28 | 0.8971 | +0.38 |
| fine_step | ss_hot | at most 2 | MHz | 1.90 | no figure | - |
| fine_step | ff_cold | at most 2 | MHz | 0.92 | 0.6433 | +0.28 |
| relock | tt | at most 500 | ns | 80 | no figure | - |
| relock | ss_hot | at most 500 | ns | 48 | no figure | - |
| relock | ff_cold | at most 500 | ns | 40 | 64 | -24 |
| relock_stretch (stretch) | tt | at most 250 | ns | 80 | no figure | - |
| relock_stretch (stretch) | ss_hot | at most 250 | ns | 48 | no figure | - |
| relock_stretch (stretch) | ff_cold | at most 250 | ns | 40 | 64 | -24 |
| relock_no_shift | tt | at most 3000 | ns | 432 | no figure | - |
| relock_no_shift | ss_hot | at most 3000 | ns | 664 | no figure | - |
| relock_no_shift | ff_cold | at most 3000 | ns | 116 | 164 | -48 |
| cold_lock | tt | at most 2000 | ns | 1593 | no figure | - |
| cold_lock | ss_hot | at most 2000 | ns | 1629 | no figure | - |
| cold_lock | ff_cold | at most 2000 | ns | 1885 | no figure | - |
| lock_tt | tt | at least 32 | cycles | 52 | 68 | +16 |
| lock_all | tt | at least 32 | cycles | 52 | 68 | +16 |
| lock_all | ss_hot | at least 32 | cycles | 50 | no figure | - |
| lock_all | ff_cold | at least 32 | cycles | 50 | 66 | +16 |
| deterministic_jitter | tt | at most 12 | ps pk-pk | 3.82 | 2.141 | +1.68 |
| deterministic_jitter | ss_hot | at most 12 | ps pk-pk | 4.76 | no figure | - |
| deterministic_jitter | ff_cold | at most 12 | ps pk-pk | 2.47 | 2.38 | +0.09 |
| power | tt | at most 12 | mW | 0.99 | 0.974 | +0.02 |
| model_agreement | tt | at most 20 | % | 6.8 | 1.667 | +5.1 |
| model_agreement | ss_hot | at most 20 | % | 1.8 | no figure | - |
| model_agreement | ff_cold | at most 20 | % | 7.6 | 20.21 | -12.6 |
| divider_hop_count | tt | at most 0 | periods | 0 | 0 | 0 |
| divider_hop_count | ss_hot | at most 0 | periods | 0 | 0 | 0 |
| divider_hop_count | ff_cold | at most 0 | periods | 0 | 0 | 0 |
| bbpd_sign | tt | at most 0 | cases | 0 | 0 | 0 |
| bbpd_sign | ss_hot | at most 0 | cases | 0 | 0 | 0 |
| bbpd_sign | ff_cold | at most 0 | cases | 0 | 0 | 0 |
| bbpd_offset | tt | -2 to 2 | ps | -0.50 | -0.8668 | -0.37 |
| bbpd_offset | ss_hot | -2 to 2 | ps | -0.54 | -0.9351 | -0.40 |
| bbpd_offset | ff_cold | -2 to 2 | ps | -0.50 | -0.6377 | -0.14 |
| outbuf_swing | tt | at least 90 | % | 100.0 | 100 | 0 |
| outbuf_swing | ss_hot | at least 90 | % | 99.96 | 99.9 | -0.1 |
| outbuf_swing | ff_cold | at least 90 | % | 100.0 | 100 | 0 |

Rows with no figure at either load: band_overlap_mismatch, fine_step_mismatch, random_jitter, random_jitter_stretch, bandwidth_tracking, bandwidth_tracking_corners, bandwidth_wide, logic_failures, logic_cases, logic_reset_unknowns, flow_route_violations, flow_setup_slack, flow_hold_slack.

The doubled loads break the DCO, and the loop's cold start with it:

- Each fine element's plate carries a 0.15 fF wire against its 0.212 fF capacitor, and an open
  switch leaves the two in series on the ring. Doubling the wire raises that residual, so the
  fine step shrinks (1.28 to 0.90 MHz at tt) and the band step grows from 127 to 167 fine LSB at
  tt and to 174 at ff_cold. The series estimate, junctions left out, keeps 0.71 of the switched
  fine capacitance and 0.96 of the coarse unit's (3.15 fF on its own 0.15 fF wire), so the band
  step in LSB grows 1.35 times, where the bench gives 0.70 of the fine step and 1.31 of the band
  step. Against the fine range of 192 LSB, the least overlap of adjacent bands falls to 9.6 % at
  tt and 7.0 % at ff_cold, below the specification's 25 %.
- At ss_hot the ring tops out at 3.52 GHz (band 0, fine code 0, against 4.32 GHz at wlscale = 1),
  so no band holds 4.0 GHz. The DCO bench stops there with no figure, and so do the model bench
  (its DCO table misses 4.0 GHz) and the loop bench (4.0 GHz would need fine code -412 of band 0).
- In the model at tt, 12 of the 18 cold starts never lock within 16 us, and the other six take
  1853 to 4073 ns. The relock case cannot run, because its first two locks never settle. At
  ff_cold 5 of 18 cold starts never lock and the rest take 2277 to 4081 ns, while relock takes
  64 ns (164 ns with shifting disabled). The searches assume a band step of 129 LSB (a register
  default), where the DCO now steps 167 to 174 LSB with under 10 % overlap. Which step of the
  searches fails was not traced.
- The transistor loop still locks from its preset at tt (whole run) and ff_cold (split run), but
  one block later, at cycle 35 instead of 19. At tt the first block holds two runs of 9 equal
  decisions (the pull-in from 10 ps late and its overshoot), one more than the run limit of 8.
  The run is a block longer, so the lock rows read 16 cycles more. The deterministic jitter
  falls to 2.14 and 2.38 ps. The model agrees within 1.7 % at tt but 20.2 % at ff_cold, just
  over the 20 % limit. The whole-transistor run at tt took 56.9 minutes of CPU against 27.3 at
  wlscale = 1.
- The divider, detector and output buffer meet their rows. The divider counts right up to only
  4.53 GHz at ss_hot (7.15 at tt, 10.73 at ff_cold), so a mended DCO that runs above that at
  ss_hot would also need a faster divider. The detector offset moves by up to 0.40 ps.

These misses stand in `signoff/pending`. The random jitter, bandwidth, lock_noise and mismatch
rows, and the new gain defaults, came after these runs, so those rows have no figure at
wlscale = 2 and the loop and model figures above are those of the earlier defaults.

## Plots

- `plots/dco_tuning.png`: band ends at fine code 0 and 192 at each corner over the bands that reach
  into 2.0 to 4.0 GHz, and the top of the range, from the `dco` bench
  (schematic), made by `tools/plots.sh tuning`.
- `plots/phase_noise_tt.png`: phase noise of the 4.0 GHz output in the tracking gear at tt from the
  model with each noise source alone, every source together and no noise (the sigma-delta's and
  the limit cycle's deterministic part), from the fit of `signoff sim signoff/nosgear.toml model
  --corner tt` of 2026-12-21 (commit 8d69c94), made by `tools/plots.sh phase-noise` (`make
  phase-noise`). Every curve is a model estimate.
- `plots/lock_transient_tt.png`: phase error at the detector per reference cycle through the wide
  gear, lock, the shift and the tracking gear, from the `loop` bench at tt in the CI run of
  2026-12-21 at commit 3aa6363 (whole loop on transistors, noiseless), made by `tools/plots.sh lock`.

## Not yet characterised

The OpenROAD flow and the sequencer's standby state are not built, and the doubled wire loads
break the DCO's band overlap and its range at ss_hot. A DCO rebuilt for doubled wire loads (a
varactor fine bank driven by the code lines) held its overlap and range there but not the
transistor loop's window in the tracking gear, so it is not in this release
(`doc/failures.md`, rebuilt DCO). The supply sensitivity of this release's DCO is not measured.
These stand in `signoff/pending` with every other row, case and fault that is not met or not
built.
