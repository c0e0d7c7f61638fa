# nosmeas

nosmeas measures the waveforms that the benches write with ngspice `wrdata` (with `set wr_singlescale` and `set wr_vecnames`). It reads the header line of vector names, picks each signal by its name (`v(ck)`, matched without regard to case because ngspice lowercases every name) and prints figures as `name = number` lines. The code is a small library (`meas/waveform.cpp` reads the file, `meas/measure.cpp` holds the measurements) and a thin command line in `meas/main.cpp`. It uses the standard library only. `make` builds `build/bin/nosmeas` and `make test` runs its tests.

## Commands

| command | prints |
|---|---|
| `edges FILE SIGNAL --threshold V [--falling] [--from S] [--to S] [--cubic]` | one crossing time a line, in seconds |
| `freq FILE SIGNAL --threshold V [--from S] [--to S] [--skip K] [--cubic]` | `freq_hz`, `cycles` |
| `phase FILE REF DIV --threshold V [--from S] [--to S]` | `k t_ref_s error_ps` a line |
| `mean FILE SIGNAL [--from S] [--to S]` | `mean` |
| `delay FILE FROM TO --threshold V [--from S] [--to S]` | `delay_ps`, `delay_min_ps`, `delay_max_ps`, `count` |
| `pkpk [FILE\|-] [--column C]` | `pkpk` |
| `loop FILE --ref REF --div DIV --lock LOCK --gear GEAR --threshold V --window-ps W [--hand-over K] [--early EARLY] [--from S] [--to S] [--table OUT]` | lock summary, below |

Crossings are interpolated linearly between samples, or with `--cubic` on the cubic through the two samples either side of the crossing (the chord next to either end of the record). A ring's edge bends within a few samples, so at 100 samples a cycle the chord moved single crossings by about 20 fs and a 12-cycle frequency by up to 35 kHz at 4.0 GHz, and the cubic about a fifth of that. A sample that equals the threshold counts as high, so rising and falling edges always alternate. The frequency is (n - 1)/(t_last - t_first) over the n rising crossings left in the window after the first K are skipped, and `cycles` is n - 1. The mean is time weighted (trapezoids), with the window ends interpolated, and the window must lie inside the record. `pkpk` reads one number a line, or field C of each line, and skips lines that start with `#`.

`delay` takes every rising edge of TO inside the window and measures the time since the latest rising edge of FROM at or before it. A TO edge with no FROM edge before it is skipped. The delay must be shorter than one period of FROM, or the edge that caused TO is not the latest one (the loop bench uses it for ref_in to ref and for ck to div).

## Phase error

For every rising edge of REF the nearest rising edge of DIV is taken, and the error is t_div - t_ref in ps, so a positive error means that the divided edge is late. A reference edge is left out when the nearest divided edge is further from it than either end of the record, because a nearer edge could then lie outside the record. This drops the last cycle of a run that ends before its divided edge, which would otherwise show an error of a whole reference period. `k` counts every rising REF edge in the record, so a dropped first edge shows as a table starting at k = 1.

## Lock summary

`loop` measures the phase error per reference cycle as above and samples LOCK and GEAR at each rising REF edge. Both are logic outputs written as analog nodes and count as high above the threshold. GEAR high means the tracking gear.

| figure | meaning |
|---|---|
| `cycles` | reference cycles measured |
| `lock_cycle` | first cycle with LOCK high |
| `shift_cycle` | first cycle with GEAR high |
| `tracking_cycles` | cycles from the shift to the end of the run |
| `lock_cycles` | cycles at the end of the run whose \|error\| is within the window, counted back to the first one outside it |
| `dj_cycles` | tracking cycles after the first K (`--hand-over K`, 0 by default) |
| `dj_pp_ps` | peak to peak error over those cycles |
| `hand_over_pp_ps` | peak to peak error over the first K tracking cycles, with K of at least 2 |
| `error_final_ps` | error of the last cycle |

When lock is never asserted, `lock_cycle` is replaced by the line `# lock never asserted`. When the gear never shifts, `shift_cycle`, `tracking_cycles`, `dj_cycles`, `dj_pp_ps` and `hand_over_pp_ps` are replaced by `# gear never shifted to tracking`, and a figure with fewer than 2 cycles behind it is replaced by a line starting with `#`. The exit status stays 0 in both cases because the record itself was valid, so the missing figures are left for sign-off to fail. `--table OUT` writes the per-cycle table for plots and for the model comparison:

| column | meaning |
|---|---|
| `k` | reference edge in the record, from 0 |
| `t_ref_s` | time of the rising REF crossing |
| `error_ps` | divided edge minus reference edge |
| `lock` | LOCK at the reference edge, 0 or 1 |
| `gear` | GEAR at the reference edge, 1 in the tracking gear |
| `early` | only with `--early`: EARLY at the next falling REF crossing. The loop's detector updates its output just after that crossing, so in a loop record the column holds the decision of the cycle before |

A cycle whose decision cannot be read because the record ends before the next falling REF crossing is an error.

## Errors

Every error is printed on stderr and ends the run with a non-zero status (1 for bad input, 2 for a bad command line), and no figure is printed. These count as errors:

- a missing file or a missing column
- a header that does not start with `time`
- a row with the wrong number of fields, or a field that is not a finite number
- time that does not increase from one row to the next
- too few crossings for the figure asked for

## Tests

`tests/test_nosmeas.cpp` checks the library directly and the command line through `build/bin/nosmeas`. Inputs are written to `build/meas/cases` by the test program, and the fixed ones are in `tests/cases`:

- `rc_pulse.txt` is the output of `rc_pulse.cir` (ngspice 45), kept to check the real header layout.
- `ramp.txt` holds a triangle and a ramp with known crossings, and the garbled files are copies of it with one fault each.

The runner ends with the line `N passed, N failed` and exits non-zero when any test fails.
