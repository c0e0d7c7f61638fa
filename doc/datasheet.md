# nosgear datasheet

nosgear is an integer-N bang-bang digital PLL that makes 2.0 to 4.0 GHz in 250 MHz steps from a
250 MHz reference, on ASAP7 at 0.7 V. A five-stage ring tuned by a 6-bit binary coarse bank and a
192-element thermometer fine bank is divided by N = 8 to 16 and compared with the reference by a
StrongARM bang-bang detector. Logic clocked by the reference turns one early/late bit a cycle into
bank codes through a proportional-integral filter with two gears. The wide gear acquires, and the
tracking gear (about a third of the wide gear's proportional gain and an eighth of its integral
gain) holds lock.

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

## Logic registers

See `rtl/README.md` for the register map. The defaults used by every run below are the reset
values there, with W = 16 in the closed-loop run.

## Results

SPEC_TABLE

## Blocks

BLOCK_TABLE

## Plots

- `plots/dco_tuning.png`: band ends at fine code 0 and 192 at each corner, from the `dco` bench
  (schematic), made by `tools/plots.sh tuning`.
- `plots/lock_transient_tt.png`: phase error at the detector per reference cycle through the wide
  gear, the shift and the tracking gear, from the `loop` bench at tt (whole loop on transistors,
  noiseless), made by `tools/plots.sh lock`.

## Not yet characterised

The relock figures (with shifting on and off), cold lock, random jitter, the loop bandwidths and
the doubled-wire-load margins need the loop model, which is not built yet. They stand in
`signoff/pending` with the rest of what is not met or not built.
