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
transistors with low passives has its own open note in the failure notes. The loop and model
benches were not run at the crossings.

## Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. `make
wire-load-short` and `make wire-load-dco-tt` (and `-ss_hot`, `-ff_cold`) run the block benches
whose rows bear on transistors at wlscale = 2 at the three corners. The reference at wlscale = 1
comes from the same benches and sources, run with `make wire-load-reference`, which writes
`doc/figures_rebuilt_dco_2026-12-21.csv` from its runs, because no CI run has measured the rebuilt
DCO. Every run used commit 1b2521d and ran on 2026-12-21 on the transistor schematics. A margin
moved is the change of the distance to the nearer limit, so a negative figure is margin lost.

| runs (CPU-minutes) | wlscale = 1 | wlscale = 2 |
|---|---|---|
| dco at tt / ss_hot / ff_cold | 7.8 / 6.8 / 11.8 | 8.3 / 6.2 / 11.8 |
| refrx, bbpd, divider, outbuf at the three corners | 18.3 | 17.4 |

Generated by tools/gen_wire_load_table.sh from doc/figures_rebuilt_dco_2026-12-21.csv (wlscale = 1) and build/signoff/wire_loads/{dco-ff_cold, dco-ss_hot, dco-tt, short} (wlscale = 2).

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
| divider_hop_count | tt | at most 0 | periods | 0.0 | 0 | 0 |
| divider_hop_count | ss_hot | at most 0 | periods | 0.0 | 0 | 0 |
| divider_hop_count | ff_cold | at most 0 | periods | 0.0 | 0 | 0 |
| bbpd_sign | tt | at most 0 | cases | 0.0 | 0 | 0 |
| bbpd_sign | ss_hot | at most 0 | cases | 0.0 | 0 | 0 |
| bbpd_sign | ff_cold | at most 0 | cases | 0.0 | 0 | 0 |
| bbpd_offset | tt | -2 to 2 | ps | -0.502528 | -0.8668 | -0.364249 |
| bbpd_offset | ss_hot | -2 to 2 | ps | -0.54369 | -0.9351 | -0.39138 |
| bbpd_offset | ff_cold | -2 to 2 | ps | -0.499909 | -0.6377 | -0.137766 |
| outbuf_swing | tt | at least 90 | % | 100.0 | 100 | 0 |
| outbuf_swing | ss_hot | at least 90 | % | 99.96 | 99.9 | -0.1 |
| outbuf_swing | ff_cold | at least 90 | % | 100.0 | 100 | 0 |
| refrx_edge | tt | at most 20 | ps | 7.983 | 8.881 | -0.898 |
| refrx_edge | ss_hot | at most 20 | ps | 12.543 | 14.15 | -1.609 |
| refrx_edge | ff_cold | at most 20 | ps | 5.443 | 5.923 | -0.480 |
| refrx_duty | tt | 48 to 52 | % | 50.048 | 50.05 | +0.001 |
| refrx_duty | ss_hot | 48 to 52 | % | 50.037 | 50.04 | 0 |
| refrx_duty | ff_cold | 48 to 52 | % | 50.055 | 50.05 | +0.001 |

Rows with no figure at either load, by bench: `dco_mismatch` (band_overlap_mismatch, fine_step_mismatch); `model` (relock, relock_stretch, relock_no_shift, cold_lock, random_jitter, random_jitter_stretch, bandwidth_tracking, bandwidth_tracking_corners, bandwidth_wide, lock_noise); `loop` (lock_tt, lock_all, deterministic_jitter, power, model_agreement); `logic` (logic_failures, logic_cases, logic_reset_unknowns); `flow` (flow_route_violations, flow_setup_slack, flow_hold_slack); `bbpd_mismatch` (bbpd_offset_mismatch).

Every row of the DCO and block benches is met with doubled wire loads at every corner:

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

The rows of the `model` and `loop` benches listed above have no figure at wlscale = 2 yet. These
benches run the logic, and they wait for a change to it, so the relock, cold-lock, jitter,
bandwidth, lock, power and model-agreement margins under doubled wire loads are still open. The
mismatch benches were not run at wlscale = 2, and the logic and flow rows have no transistors.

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
