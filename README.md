# nosgear

nosgear is the per-tile clock generator of a many-tile accelerator. It is an integer-N bang-bang
digital PLL that makes 2.0 to 4.0 GHz in 250 MHz steps (N = 8 to 16) from a 250 MHz reference, on
the ASAP7 predictive FinFET kit at 0.7 V. The loop acquires in a wide gear and shifts to a narrow
tracking gear once locked, so that a tile can hop between voltage-frequency levels and relock fast.
A register bit disables the shift and holds the tracking gear.

```
 ref_in -> REFRX --ref--> BBPD (StrongARM, SR latch, --early--> LOGIC (ref clock)
                           ^   flop on falling ref)           | two-gear PI filter in 1/16 LSB,
                           | div                              | sigma-delta, thermometer decoder,
                           |                                  | lock detect, gear shift
  clk_out <- OUTBUF <- DCO (5-stage ring) <---band[5:0]-------+
                        |     ^ en          <---fine[191:0]---+
                        +--ck--> DIVIDER (TSPC 2/3 x 4) <--p[3:0], ext, restart
                                    | div --> BBPD, and the edge counter in LOGIC
```

The five analog blocks are hand-written SPICE subcircuits under `spice/`, one a file, with the
top level in `spice/nosgear.sp`. The DCO, a five-stage single-gate ring with a 6-bit binary coarse bank and 192 pMOS varactors driven by the fine code lines, is written by `tools/gen_dco.sh`. The logic is
SystemVerilog under `rtl/`: the start-up sequencer with its band and fine searches, the two-gear
filter, lock detection and the registers with eight stored levels. In the closed-loop bench the
logic runs in Icarus Verilog inside ngspice through XSPICE `d_cosim`, while every analog block is
transistors. The C++17 loop model under `model/` wraps the same logic, Verilated, and is fitted at
each corner from the block benches.

## Using the block

The tile sets its level with one register write: address 0 takes N in bits 4 to 0 (8 to 16, so
2.0 to 4.0 GHz from the 250 MHz reference) and the level slot in bits 10 to 8 (0 to 7). While the
loop is locked, a slot that holds codes stored in lock hops to them on the next reference edge
without stopping the clock. Any other write (unlocked, or a slot with no stored codes) starts the
cold path: band search, fine search, acquisition in the wide gear
and the shift to the tracking gear. `lock` and `gear` report the state, and `cal_fail` a target
outside the DCO's range. Every register, its reset value and its range are in `rtl/README.md`,
and the loop model's scenarios and figures in `model/README.md`.

`make model` runs the model bench at tt. Its figures are printed at the end and land with the
fit and every run in `build/signoff/nosgear.sim.model/spec/model/tt/` (`fit.txt` is the fitted
model). `tools/plots.sh` redraws the plots from those runs into `build/plots/`; with
`PLOTS_OUT=doc/plots` it replaces the committed ones.

## Results

Figures from the CI run of 2026-12-21 at commit 9f8ff86 (clean clone, `.ci/run`), each row naming
its bench, except the rows of the `dco`, `model` and `loop` benches, which changed on 2026-12-22
and come from their `signoff sim` runs at each corner that day (`dco` at commit c3e2359, `model` at
commit 885c9e4 with the 50 ps logic delay that the datasheet names, and `loop` at commit 6183ce6).
The relock rows come from the logic of commit e517ff8 (2026-12-23): the `model` bench's `signoff
sim` run at ss_hot, and at tt and ff_cold `bench/relock_sweep.sh` on the fits that the `model` bench
wrote at 885c9e4 (`tests/cases/fit_*.txt`), which at ss_hot gives the bench's figures. The
cold-lock rows come
from the `model` bench's `signoff sim` runs at each corner of 2026-12-23 and the `cold_crossing` and
`logic` benches' run of that day, all on the sources of commit f7011e8, run before it was committed;
these runs gave the same jitter, bandwidth and lock figures as the table's, and so did the `model`
bench at ss_hot on the logic of e517ff8. "schematic"
means transistor schematics with junction areas and estimated wire loads (nothing is drawn or
extracted); "model" means the loop model fitted at that corner by the `model` bench, with its noise
off. Bold figures miss their row.

| row | specification | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 2.0 | 1.202 | 0.748 | 1.929 | `dco`, schematic |
| highest frequency (GHz) | at least 4.0 | 7.257 | 5.167 | 9.828 | `dco`, schematic |
| least band overlap (%) | at least 25 | 42.30 | 26.79 | 60.22 | `dco`, schematic |
| fine step at 4.0 GHz (MHz) | at most 2.0 | 1.722 | **2.093** | 1.518 | `dco`, schematic |
| least band overlap of bands 31 and 32, worst of 10 mismatch seeds (%) | at least 25 at tt | 42.37 | | | `dco_mismatch`, schematic |
| fine step at 4.0 GHz, worst of 10 mismatch seeds (MHz) | at most 2.0 at tt | 1.827 | | | `dco_mismatch`, schematic |
| relock N = 12 to 16, shifting on, slowest of 15 DCO table scales (ns) | at most 500 (stretch 250) | 0 | 0 | 0 | `model` at ss_hot; `bench/relock_sweep.sh` on the `model` bench's fits; model |
| relock, shifting disabled from reset or just before the hop, slowest of the same 30 runs (ns) | at most 3000 | 380 | 320 | 376 | as above |
| cold lock, worst over N = 8 to 16 and 39 places in the band, by 0.01 at its ends (ns) | at most 2000 | 1205 | 1229 | 1253 | `model`, model |
| cold lock with shifting disabled from reset, the same 351 starts (ns) | at most 2000 (project row) | 1209 | 1233 | 1257 | `model`, model |
| cold lock at the slow and cold crossing, the same 351 starts, shifting on; disabled (ns) | at most 2000 (project rows) | 1125; 1129 | | | `cold_crossing`, model fitted at the crossing |
| restarts at N = 16, 12, 8 whose first divided edge misses ck edge N | 0 (project row) | 0 | 0 | 0 | `model` restart runs, schematic |
| restart offset against the one the searches take, worst of N = 16, 12, 8 (ps) | within 40 (project row) | -7.0 | 33.7 | -34.2 | `model` restart runs, schematic |
| random jitter, 1 to 125 MHz at 4.0 GHz, tracking gear (ps rms) | at most 5 (stretch 4) | 1.27 | 1.75 | 0.87 | `model`, model estimate, noise on |
| tracking-gear bandwidth at N = 16 (MHz) | 6.4 to 9.6 at tt (stretch: every corner) | 8.00 | 7.12 | 8.89 | `model`, model estimate, noise on |
| wide-gear bandwidth at N = 16 (MHz) | below 25 | 15.77 | 14.19 | 18.93 | `model`, model estimate, noise on |
| falls of lock in 2^16 locked cycles with noise, both gears | 0 (project row) | 0 | 0 | 0 | `model`, model estimate, noise on |
| reference cycles held within +-10 ps at the end of the run | at least 32 | 66 | 66 | 66 | `loop`, schematic |
| divided-clock phase error in the tracking gear after the hand-over, noiseless (ps pk-pk) | at most 12 | 2.20 | 3.47 | 2.27 | `loop`, schematic |
| supply power at 4.0 GHz in lock, analog blocks (mW) | at most 12 at tt | 1.18 | | | `loop`, schematic |
| model against the transistor loop, phase step (%) | at most 20 | 0.85 | 2.09 | 2.46 | `loop`, schematic and model |
| logic bench: failed cases, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 63, 0 | | | `logic`, model around the RTL |
| divided periods with a wrong count, hops and restarts included | 0 (project row) | 0 | 0 | 0 | `divider`, schematic |
| detector sign errors, offset (ps) | 0, within 2 (project rows) | 0, -0.50 | 0, -0.54 | 0, -0.50 | `bbpd`, schematic |
| detector offset over 10 mismatch seeds, standard deviation (ps) | at most 2 at tt (project row) | 0.57 | | | `bbpd_mismatch`, schematic |
| output swing into 20 fF at 4.0 GHz, settled levels (% of supply) | at least 90 (project row) | 100.00 | 99.96 | 100.00 | `outbuf`, schematic |
| receiver: edge of ref (ps), duty cycle (%) | at most 20, 48 to 52 (project rows) | 7.98, 50.05 | 12.54, 50.04 | 5.44, 50.05 | `refrx`, schematic |

The `model` rows with noise on are estimates: the model draws the ring's white and flicker FM from
the DCO noise bench (impulse sensitivity from charge kicks and .noise at the cycle's bias points,
with BSIM-CMG's default flicker parameters), the detector's input noise and a reference with a
white floor of -160 dBc/Hz (0.10 ps rms). The relock and cold-lock rows have the noise off. Every
model row is given with the logic's outputs acting 50 ps after the reference edge. Relock is
judged at the slowest of 15 scales of the DCO table from 0.998 to 1.002, because a change of the
table by parts in 10^4 moves the loop's state at the hop. A hop pays out its known start error, the
part of its first count run at the old period, on the fine level, and the phase error then stays
within +-10 ps at every corner, which meets the stretch row too (the datasheet's Results give the
runs). Cold lock holds at every corner for delays from 25 to 100
ps, and at the slow and cold crossing from 0 to 75 ps (`bench/cold_sweep.sh` on the committed fits,
logic of f7011e8).

The loop is one whole-transistor run at every corner. It starts from preset codes with the
divided edge 12 ps late, outside the +-10 ps window. The bench sets W = 16, the wide gear at the
pull-in registers' reset values (KP 48/16 LSB, KI 768/4096 LSB a cycle), the tracking gear at its
reset values (KP 3/16, KI 48/4096), both scaled by 42/64 at N = 16, and `shift_delay` 1. Lock
asserts at reference cycle 19, the end of the first block, and the tracking gear follows one
cycle later. The filter then takes the fall from the pull-in gains in halving stages of 8 cycles
(24/384, 12/192, 6/96), the hand-over, and the run goes on for 24 cycles at the tracking gains
themselves, 68 cycles in all. The deterministic jitter is taken over those 24 cycles. It comes
from noiseless transients and says nothing of random jitter. Over the hand-over the phase reaches
9.27 / 13.01 / 9.62 ps pk-pk, a figure that single decisions near the detector's threshold decide
(`hand_over_jitter` in `signoff/pending`). The model comparison covers the step response up to
the first decision within 0.5 ps of zero. The power figure leaves out the logic. With the three
corners at once (load 3 on 8 cores) the bench took 19.7 / 18.3 / 21.6 CPU-minutes at tt / ss_hot /
ff_cold, of which the closed run took 96,786 / 93,040 / 105,861 time points and 363,716 / 339,694 /
407,213 Newton iterations (`signoff sim` at commit 6183ce6 on 2026-12-22). Machines here have run
the same points 1.7 to 1.9 times slower.

The DCO misses its fine step at ss_hot (2.09 MHz against 2.0), because the LVT coarse switches'
on-resistance makes the fine LSB 11 % larger in the bands that hold 4.0 GHz there than in band 0
(`dco` bench at ss_hot, schematic, `signoff sim` at commit c3e2359 on 2026-12-22). Seven sizings
were tried (`doc/failures.md`, rebuilt DCO), and the row stands in `signoff/pending`. Also open
there, each with its figures: the flow and its hold fault, the sequencer's standby state, the wide
gear's run limit in lock and its bandwidth at N = 8 at ff_cold, the rows for the hops between
other levels, the falls of lock with 3 dB more white ring noise,
the jitter over the gear's hand-over, one cold start at doubled wire loads, the loop's step at
ss_hot, the overlap and fine step at three corner crossings, cold lock at the slow and cold
crossing with a 100 ps logic delay, and the parts of the last design
review that are not built yet. `doc/datasheet.md` gives the blocks, the noise, mismatch, crossing
and wire-load studies, and `doc/failures.md` what failed on the way.

The DCO tuning curves (`doc/plots/dco_tuning.png`), the lock transient at tt
(`doc/plots/lock_transient_tt.png`) and the phase noise by source at tt
(`doc/plots/phase_noise_tt.png`, model estimate) are made by `tools/plots.sh` from the `dco`,
`loop` and `model` runs that the datasheet names.

## Tools

The project needs these tools, all present on the ASAP7 machine image:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and OSDI | every bench, with the kit's BSIM-CMG model |
| Icarus Verilog 13 | logic unit bench, reset test and the co-simulation view |
| Verilator 5 | the logic inside the C++ loop model |
| Yosys with `read_slang` | synthesis check of the logic |
| g++ (C++17), make | the measurement tool, the loop model and their tests |
| gnuplot | the plots in `doc/plots/` (`tools/plots.sh`), not needed by CI; the image lacks it, and `apt-get install gnuplot-nox` brings it |

The ASAP7 kit is read from `$PDK_ROOT/asap7`.

## Commands

The main job, the loop model at the typical corner: the block benches, the DCO noise bench, the
fit, the restart runs of the DCO and divider, the relock and cold-lock runs and the noise runs
(3.8 minutes of CPU at tt with the three corners at once, `signoff sim` of 2026-12-23 on the sources
of commit f7011e8):

```
make model
```

The tests, which build everything, run the unit tests and then the whole sign-off run with its
three planted faults. The CI run of 2026-12-22 at commit bd730e7 (clean clone) took 38.3 minutes
on 8 cores and 147.3 CPU-minutes with builds. Its loop bench ran the same closed runs, with the
same time points and iterations, 1.29 times slower than the CI run at 1a80c72, which took 121.7
CPU-minutes before the cuts of 2026-12-22 in the dco, model, divider and loop benches
(`doc/failures.md`). At that run's speed the sources of bd730e7 would take about 115 (see
`ci_budget` in `signoff/pending`):

```
make check
```

The unit tests alone (logic, model, measurement tool, mismatch writer, behavioural views, a few
minutes) are `make test`. `make phase-noise` redraws the phase-noise plot from a model fit. The
loop bench at tt is `make loop` (19.7 minutes of CPU at a load of 3, `signoff sim` at commit
6183ce6), `make loop-whole` runs it at all three corners, `make loop-step-check`
compares the loop's steps at tt, and the DCO at all three corners is `make dco` (10.2 minutes of
CPU over the three corners at a load of 4 to 8, `signoff sim` at commit c3e2359). `make dco-bounce` runs the DCO
bench with the code lines' bounce check, which sign-off leaves out. Two studies run outside CI,
each one `signoff sim` call a core: `make -j3 crossings` runs each block's bench at four corner
crossings (61.8 minutes of CPU at commit 1b2521d), and `make -j3 wire-loads` runs every
transistor bench at doubled wire loads (wlscale = 2, about 156 minutes of CPU) and writes the
margin table with `tools/gen_wire_load_table.sh`. The datasheet records both. `make
crossing-model-slow_cold` runs the model bench at the slow and cold crossing (3.9 minutes of CPU)
and writes its fit to `tests/cases/fit_slow_cold.txt`, which the `cold_crossing` bench runs. `.ci/run` installs
what the build needs from Debian, runs `make check`, and prints `signoff/pending`, the list of
rows, cells and faults that are not met or not built yet.

## Layout

| folder | contents |
|---|---|
| `spice/` | blocks, the top netlist, and behavioural views under `spice/behavioural/` |
| `rtl/` | logic |
| `bench/` | bench scripts and decks, co-simulation wrapper under `bench/cosim/` |
| `meas/` | C++17 measurement tool (`nosmeas`) |
| `model/` | C++17 loop model around the Verilated logic (`nosgear_model`) |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `tests/` | unit tests, with the inputs we write in `tests/cases/` and the planted faults in `tests/faults/` |
| `tools/` | generators of the DCO and top netlists, the behavioural DCO table, the typical fit and the plots |
| `doc/` | datasheet, design review, design failures, plots |
