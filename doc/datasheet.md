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

Every row of the specification, from the sign-off benches run with `signoff sim` on 2026-12-20
from the sources of commit e4ca6c8. "schematic" means transistor schematics with junction areas
and estimated wire loads; nothing is extracted and no figure comes from a model yet.

| row | specification | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|---|
| output range, lowest frequency | at most 2.0 GHz | 1.253 | 0.793 | 1.947 | `dco`, schematic |
| output range, highest frequency | at least 4.0 GHz | 5.581 | 4.159 | 7.049 | `dco`, schematic |
| band overlap over 2.0 to 4.0 GHz | at least 25 % | 13.6, unmet | 24.7, unmet | 10.4, unmet | `dco`, schematic |
| fine step at 4.0 GHz | at most 2.0 MHz | 1.28 | 1.81 | 1.09 | `dco`, schematic |
| band overlap and fine step over mismatch seeds | as above, tt | not built | | | `dco_mismatch` |
| lock held at the end of the run | at least 32 cycles | 97 | 84 | unmet, the run stops at 158.8 ns | `loop`, schematic |
| deterministic jitter, tracking gear, N = 16 | at most 12 ps pk-pk | 2.53 | 2.33 | not measured | `loop`, schematic, noiseless |
| power at 4.0 GHz | at most 12 mW at tt | 1.35 | (0.96) | | `loop`, schematic, analog blocks only |
| relock with shifting, N = 12 to 16 | at most 0.5 us | not built | | | model |
| relock with shifting disabled | at most 3 us | not built | | | model |
| cold lock with band search | at most 2 us | not built | | | model |
| random jitter, 1 to 125 MHz | at most 5 ps rms | not built | | | model estimate |
| tracking bandwidth | 6.4 to 9.6 MHz at tt | not built | | | model |
| wide-gear bandwidth | below 25 MHz | not built | | | model |
| model against transistors, phase step | within 20 % | not built | | | `loop` and model |
| logic bench failures, cases, reset unknowns | 0, at least 6, 0 | not built | | | `logic` |
| routing violations, setup and hold slack | 0, at least 0, at least 0 | not built | | | `flow` |

The power figure leaves out the logic, which runs in Icarus in this run; the plan budgets it at
0.5 mW. The ss_hot power is shown for reference, because the row holds at tt only. The loop's
sequence was the same at both corners that ran: the wide gear brought the 30 ps start error
inside 3 ps in about 22 cycles at tt, lock asserted at cycle 65 (49 at ss_hot) and the tracking
gear followed 16 cycles later. Relock with shifting on and off, and every margin with doubled
wire loads, need the model and are not given yet.

## Blocks

Figures at tt / ss_hot / ff_cold from each block's own bench, run with `signoff sim` on
2026-12-20 (transistor schematics). The receiver's bench is in `bench/blocks.toml`, the others in
the sign-off configuration.

| block | design | figures | bench |
|---|---|---|---|
| refrx | four-stage LVT inverter taper (3, 6, 12, 24 fins) | delay 28.2 / 36.0 / 22.6 ps, output edge 8.0 / 12.5 / 5.4 ps, 1.9 / 1.9 / 2.2 uW | `refrx` |
| bbpd | matched input inverters, StrongARM latch on the ref rising edge, NAND SR latch, static flop on the ref falling edge | offset -0.50 / -0.54 / -0.50 ps, early settled 1.97 ns before the next ref edge, 1.4 / 1.4 / 1.5 uW. Every decision in the offset search resolved, so the metastability window is below the search's last step (about 0.005 ps) | `bbpd` |
| dco | five SLVT stages of two gates in series (64 fins), 140-fin dummy inverters as fixed load, coarse bank of 2.9 fF x 2^k a node on sram switches, 192 fine elements of 0.21 fF on single-fin sram switches, LVT output buffer | 4.0 GHz in band 8 / 0 / 19, fine gain 1.16 / 1.66 / 0.74 MHz a code (a phase step of 1.16 / 1.66 / 0.74 ps a reference cycle at N = 16), band step 105 / 76 / 138 fine LSB, 1.27 / 0.89 / 1.84 mW near 4.0 GHz | `dco` |
| divider | four TSPC 2/3 cells, the fourth held in its start-of-count state while bypassed, static output flop | delay 87 / 123 / 63 ps, duty 62.5 % at N = 16 (42.9 % at least over N = 8 to 16), restart to first edge 3 cycles, counts right up to 9.6 / 6.1 / 12.5 GHz, 15.0 / 13.9 / 17.0 uW at 4.0 GHz | `divider` |
| outbuf | LVT taper of 1, 4, 12 and 40 fins | rail to rail into 20 fF at 4.0 GHz, delay 35 / 51 / 26 ps, 67 / 66 / 70 uW | `outbuf` |

The DCO's fine gain and band step set the logic's gains and its band-hop compensation. The
logic's defaults (band step 140 LSB, unity band scale) were set before these figures existed, and
the band scale table is not yet fitted to them.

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
