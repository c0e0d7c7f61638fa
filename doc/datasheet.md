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

## Logic

The logic is clocked by the reference. After reset it runs the cold path at N = 16: a band search
of six aligned restarts counting divided edges over 32 reference cycles, a fine search of ten
overlapping steps on the detector's sign, a wide gear that runs at twice its KP and four times its
KI for its first 64 cycles, lock, and the tracking gear 16 cycles later. A level write (N and a
slot) while locked hops to the slot's stored codes on one reference edge with no restart. The
register map, the search schedule and the stale-code and loss rules are in `rtl/README.md`.

| port | direction | description |
|---|---|---|
| `reg_write`, `reg_address[5:0]`, `reg_data[15:0]` | in | register write on a reference edge; address 0 is the level change (N and slot) |
| `lock`, `gear` | out | lock, and 1 for the tracking gear |
| `cal_fail` | out | the target lies outside the DCO's range; lock never asserts with it |
| `reg_error` | out | a write was refused (N outside 8 to 16, a band step above 192, and others) |
| `state[2:0]` | out | sequencer state |

Every register default is one value for every corner. The searches take the restart offset as
270 ps (the model fit's ring start, divider and receiver delays at tt) and the band step as 129
fine LSB, and scale the gains by band from a fixed table that follows dt as 1/Ctotal.

## Results

Figures from `signoff sim` runs and the CI run of 2026-12-21 with the sources of this release,
each row naming its bench. "schematic" means transistor schematics with junction areas and
estimated wire loads; nothing is drawn or extracted. "model" means the loop model fitted at that
corner by the `model` bench from the block benches run there, with its noise off. "split" means
the loop's settling run with the behavioural DCO and divider fitted at that corner and the
receiver, detector and buffer on transistors. Bold figures miss their row.

| row | specification | tt | ss_hot | ff_cold | run, source |
|---|---|---|---|---|---|
| output range, lowest frequency | at most 2.0 GHz | 1.230 | 0.763 | 1.968 | `dco`, schematic |
| output range, highest frequency | at least 4.0 GHz | 6.153 | 4.320 | 8.365 | `dco`, schematic |
| band overlap over 2.0 to 4.0 GHz | at least 25 % | 30.3 | 32.6 | 27.7 | `dco`, schematic |
| fine step at 4.0 GHz | at most 2.0 MHz | 1.28 | 1.94 | 0.88 | `dco`, schematic |
| band overlap and fine step over mismatch seeds | as above, tt | not built | | | `dco_mismatch` |
| relock N = 12 to 16 from stored codes, shifting on | at most 500 ns (stretch 250) | 80 | 48 | 40 | `model`, model |
| relock, shifting disabled | at most 3000 ns | 432 | 664 | 116 | `model`, model |
| cold lock with the searches, worst of 18 runs | at most 2000 ns | 1593 | 1629 | 1885 | `model`, model |
| lock held at the end of the run | at least 32 cycles | 52 | 50 | 50 | `loop`, schematic at tt, split at ss_hot and ff_cold |
| deterministic jitter, tracking gear, N = 16 | at most 12 ps pk-pk | 3.82 | 4.76 | 2.47 | `loop`, noiseless, schematic at tt, split at ss_hot and ff_cold |
| power at 4.0 GHz | at most 12 mW at tt | 0.99 | (0.65) | (1.53) | `loop`, schematic, analog blocks only |
| model against transistors, phase step | within 20 % | 6.8 | 1.8 | 7.6 | `loop` and model |
| random jitter, 1 to 125 MHz | at most 5 ps rms | not built | | | model estimate |
| tracking and wide-gear bandwidths | 6.4 to 9.6 MHz at tt, below 25 MHz | not built | | | model |
| logic bench failures, cases, reset unknowns | 0, at least 6, 0 | 0, 45, 0 | | | `logic`, RTL around the model |
| routing violations, setup and hold slack | 0, at least 0, at least 0 | not built | | | `flow` |

Relock is the time from the level write to the first of 32 reference cycles with the phase error
within 10 ps. Cold lock is the same from the reset release. The relock times depend on the DCO
table to well below its numerical error: at tt, moving every table point by up to 0.01 % gave 44
to 84 ns with shifting and 64 to 528 ns without, while the worst cold lock stayed within 1593 to
1601 ns. The figures above come from the model bench before its DCO table started from a saved
ring state; with it, tt gave 64, 312 and 1597 ns. The cold-lock sweep places the target
at six points across its band (0, 0.2, ... 1) by scaling the DCO's table, at N = 8, 12 and 16.
The worst runs are N = 8 at place 0.6 (tt), N = 12 at place 0 (ss_hot) and N = 8 at place 1
(ff_cold), where the range check at band 63 takes the detector's sign after its count.

The transistor loop at tt starts in the wide gear from preset codes with the divided edge 10 ps
late, W = 16, the wide gear at the gains the logic gives it after its searches (KP 24/16 LSB, KI
512/4096 LSB a cycle), and the gear shift on the cycle after lock. Lock asserts at cycle 19, the
end of the first block after the preset, the tracking gear follows one cycle later, and the run
holds 32 tracking cycles. The run took 27.3 minutes of CPU in the last CI run and 36.0 in an earlier one the same day on a busier machine, with the same figures.

At ss_hot and ff_cold the CI run takes the split run. Ten reference cycles on transistors start
at the deck's lock code with the divided edge 8 ps late, in the wide gear. Every divided period
holds exactly 16 ck periods, every decision outside 0.5 ps has the sign of the phase error, and
every change of decision steps the filter level by at least half of KP the way it asks (the band scale sets the step between 13/16 and 45/16 of KP). The settling run
then starts 10 ps late as at tt and locks at cycle 19. Lock, the lock held and the deterministic
jitter at these corners come from the settling run, the power and the model comparison from the
ten transistor cycles. The whole-transistor runs at these corners (`make loop-whole`, run on
2026-12-21) gave lock at cycle 19 and 52 cycles held at both corners, 3.02 and 1.56 ps pk-pk in the tracking gear and 0.65 and 1.53 mW, in 27.0 and 33.0 minutes of CPU before their model comparison, which did not run because the comparison script changed during those runs. Those runs took the logic before its hop and range-check changes, which a preset start does not use. The ss_hot and ff_cold power is shown for reference. The power
figure leaves out the logic, which runs in Icarus in this run; the plan budgets it at 0.5 mW.

The model's phase record follows the transistor record within 6.8 % rms at tt over the
settling cycles (94.7 % with the fine step doubled) and within 1.8 and 7.6 % over the
ten transistor cycles at ss_hot and ff_cold (119.2 and 79.5 % doubled). The model takes the
DCO points that the loop bench measures on the DCO alone at its corner (the preset band's ends
and every code within 3 of the target), and it writes the loop deck's registers, so that its
sigma-delta enters cycle 0 in the same phase.

## Blocks

Figures at tt / ss_hot / ff_cold from each block's own bench, run with `signoff sim` on
2026-12-20, the DCO's on 2026-12-21 (transistor schematics). The receiver's bench is in `bench/blocks.toml`, the others in
the sign-off configuration.

| block | design | figures | bench |
|---|---|---|---|
| refrx | four-stage LVT inverter taper (3, 6, 12, 24 fins) | delay 28.2 / 36.0 / 22.6 ps, output edge 8.0 / 12.5 / 5.4 ps, 1.9 / 1.9 / 2.2 uW | `refrx` |
| bbpd | matched input inverters, StrongARM latch on the ref rising edge, NAND SR latch, static flop on the ref falling edge | offset -0.50 / -0.54 / -0.50 ps, early settled 1.97 ns before the next ref edge, 1.4 / 1.4 / 1.5 uW. No run of the offset search was unresolved at the retiming edge, so the metastability window is narrower than the search's last bracket, 0.0098 ps. The latch regenerates with a time constant of 3.9 / 5.4 / 2.9 ps and its slowest decision took 43 / 59 / 29 ps, about 1.95 ns before the retiming edge | `bbpd` |
| dco | five SLVT stages of two gates in series (64 fins), 15-fin dummy inverters as fixed load, coarse bit k as 2^k unit cells of 3.15 fF on four-fin sram switches with each cell's plate wire and junctions, 192 fine elements of 0.212 fF on single-fin sram switches, every plate biased to vdd (3 Mohm a fine element, 0.4 Mohm a coarse unit, a 1.4 ns time constant on both), LVT output buffer | 4.0 GHz in band 9 / 0 / 22, fine gain 1.22 / 1.85 / 0.72 MHz a code (a phase step of the same ps a reference cycle at N = 16), band step 126 / 111 / 133 fine LSB at that band (111 to 138 over 2 to 4 GHz), largest carry 1.004 / 1.004 / 1.016 ordinary steps, ring start 143 / 203 / 105 ps, 0.91 / 0.57 / 1.44 mW near 4.0 GHz. The plate bias costs 1.2 uW a closed coarse unit and 0.16 uW a closed fine element (0.42 mW with every switch closed) and under 0.2 % of a fine step at 4.0 GHz | `dco` |
| divider | four TSPC 2/3 cells, the fourth held in its start-of-count state while bypassed, static output flop; restart starts the cells one state past the wrap and a blank latch keeps the partial count off div | delay 87 / 123 / 63 ps, duty 62.5 % at N = 16 (42.9 % at least over N = 8 to 16), first divided edge on ck edge N + 1 after restart at every N, counts right up to 9.6 / 6.1 / 12.4 GHz, 15.0 / 14.0 / 17.0 uW at 4.0 GHz | `divider` |
| outbuf | LVT taper of 1, 4, 12 and 40 fins | driven by the DCO's own output stage with the divider on ck: settled swing 100.0 / 99.96 / 100.0 % of the supply into 20 fF at 4.0 GHz (103.0 / 102.2 / 103.7 % peak to peak with overshoot), delay 33 / 47 / 24 ps, 67 / 65 / 70 uW | `outbuf` |

The receiver's bench (`refrx`) is in the sign-off configuration but is not run there, because no row judges its figures yet. The block figures
come from the final design's own runs of each bench (the divider after its restart change, the
output buffer and detector after their bench changes).

## Plots

- `plots/dco_tuning.png`: band ends at fine code 0 and 192 at each corner over the bands that reach
  into 2.0 to 4.0 GHz, and the top of the range, from the `dco` bench
  (schematic), made by `tools/plots.sh tuning`.
- `plots/lock_transient_tt.png`: phase error at the detector per reference cycle through the wide
  gear, lock, the shift and the tracking gear, from the `loop` bench at tt in the CI run of
  2026-12-21 (whole loop on transistors, noiseless), made by `tools/plots.sh lock`.

## Not yet characterised

Random jitter, the loop bandwidths, the mismatch bench, the doubled-wire-load margins, the
corner crossings and the OpenROAD flow are not built. They stand in `signoff/pending` with every
row that is not met.
