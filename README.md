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

RESULTS_TABLE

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
