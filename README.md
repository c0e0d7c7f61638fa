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
top level in `spice/nosgear.sp`. The logic is SystemVerilog under `rtl/`. In the closed-loop
bench the logic runs in Icarus Verilog inside ngspice through XSPICE `d_cosim`, while every analog
block is transistors.

## Results

Figures from the sign-off benches, run with `signoff sim signoff/nosgear.toml BENCH --corner CORNER`
on 2026-12-20 from the sources of commit e4ca6c8 (later commits changed only documents, plots and
the pending list). Every figure comes from transistor schematics
(no block is drawn), with junction areas and estimated wire loads. Nothing here is extracted, and
no figure comes from a model yet.

| row | specification | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 2.0 | 1.253 | 0.793 | 1.947 | `dco` |
| highest frequency (GHz) | at least 4.0 | 5.581 | 4.159 | 7.049 | `dco` |
| least band overlap (%) | at least 25 | **13.6, unmet** | **24.7, unmet** | **10.4, unmet** | `dco` |
| fine step at 4.0 GHz (MHz) | at most 2.0 | 1.28 | 1.81 | 1.09 | `dco` |
| reference cycles held within +-10 ps at the end of the run | at least 32 | 97 | 84 | **none, the run stops at 158.8 ns** | `loop` |
| divided-clock phase error in the tracking gear, noiseless (ps pk-pk) | at most 12 | 2.53 | 2.33 | not measured | `loop` |
| supply power at 4.0 GHz in lock, analog blocks (mW) | at most 12 at tt | 1.35 | 0.96 | not measured | `loop` |
| divided periods with a wrong count, hops included | 0 (project row) | 0 | 0 | 0 | `divider` |
| detector sign errors | 0 (project row) | 0 | 0 | 0 | `bbpd` |
| detector offset (ps) | within 2 (project row) | -0.50 | -0.54 | -0.50 | `bbpd` |
| output swing into 20 fF at 4.0 GHz (% of supply) | at least 90 (project row) | 103.1 | 102.1 | 103.9 | `outbuf` |

The `loop` bench runs the whole loop on transistors with the logic in co-simulation. It fits
the DCO near 4.0 GHz at its corner, presets the band and fine codes for N = 16, starts in the
wide gear with the divided edge 30 ps late and W = 16, and runs until 33 cycles after the gear
shift. At tt lock asserts at reference cycle 65 and the tracking gear follows at cycle 81, and at
ss_hot at cycles 49 and 65. The run at tt took 57 minutes of CPU (51 for the closed-loop
transient, 113 reference cycles); ten cycles timed first had taken 5.7 minutes. The phase error
in the tracking gear comes from a noiseless transient, so it is deterministic jitter and says
nothing of random jitter. The power figure leaves out the logic, which runs in Icarus.

The band overlap misses because the coarse bits are not binary in effect, and the loop at
ff_cold stops on a time-step failure before lock (see `doc/failures.md`). Relock, cold lock, random jitter, the loop bandwidths, the model's agreement
with the transistor loop, the logic's closed-loop bench and the OpenROAD flow are not built yet.
`signoff/pending` lists them with every other open row, and `doc/datasheet.md` gives the blocks'
own figures.

The lock transient at tt (`doc/plots/lock_transient_tt.png`) and the DCO tuning curves
(`doc/plots/dco_tuning.png`) are made by `tools/plots.sh` from the same runs.

## Tools

The project needs these tools, all present on the ASAP7 machine image:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and OSDI | every bench, with the kit's BSIM-CMG model |
| Icarus Verilog 13 | logic unit bench and the co-simulation view |
| Yosys with `read_slang` | synthesis check of the logic |
| g++ (C++17), make | the measurement tool and its tests |
| gnuplot | the plots in `doc/plots/` (`tools/plots.sh`), not needed by CI |

The ASAP7 kit is read from `$PDK_ROOT/asap7`.

## Commands

The main job, the closed loop at the typical corner (about 50 minutes of CPU):

```
make loop
```

The tests, which build everything, run the unit tests and then the whole sign-off run:

```
make check
```

`.ci/run` installs what the build needs from Debian, runs `make check`, and prints
`signoff/pending`, the list of rows, cells and faults that are not met or not built yet.

## Layout

| folder | contents |
|---|---|
| `spice/` | blocks, the top netlist, and behavioural views under `spice/behavioural/` |
| `rtl/` | logic |
| `bench/` | bench scripts and decks, co-simulation wrapper under `bench/cosim/` |
| `meas/` | C++17 measurement tool (`nosmeas`) |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `tests/` | unit tests, with the inputs we write in `tests/cases/` |
| `tools/` | generators of the top netlist and the plots |
| `doc/` | datasheet, design review, design failures, plots |
