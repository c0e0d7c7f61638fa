# Design failures

Each failure met on the way, with its cause and the fix. The newest are at the end of each section.

## Blocks

- **DCO band overlap under 25 % at tt (13.6 %) and ff_cold (10.4 %), and 24.7 % at ss_hot.** Not fixed yet. The coarse bits are not binary in effect: a least-squares fit of the band ends puts bits 0 to 5 at 1, 1.04 to 1.10, 1.08 to 1.16, 1.09 to 1.18, 1.10 to 1.22 and 1.12 to 1.28 times 2^k of bit 0 over the corners, because the fixed 0.15 fF plate load and the switch junctions take a larger share of the small bits. Ordinary one-LSB band steps overlap by about 33 %, and the widest step falls at the carry into the MSB (band 31 to 32). Trimming the upper bits down would lift the bottom of the range at ff_cold above 2.0 GHz (estimated 2.17 GHz), and trimming the lower bits up would pull the ordinary steps under 25 %. Still to try: the small bits on one node, so that the plate load matters less, and each bit sized from its fitted worth.
- **The bottom of the range at ff_cold moved 2.5 times from ss_hot with ideal bank capacitors** (ring drive spread 1.87 times the capacitor spread 1.35). The fixed part of each ring node is gate capacitance of dummy inverters, which tracks the drive, and the ring uses SLVT devices. f_low at ff_cold is still only 2.7 % below 2.0 GHz.
- **MOS capacitors with drain, source and bulk on one rail broke the operating point at tt and ff_cold.** They were replaced by dummy inverters.
- **"Timestep too small" in the DCO bench when an open bank plate swung to 0.3 V below ground** and its switch clamped it. The switches are high-threshold (sram) devices, the step is at most 3 ps, every code line carries its 1 fF, and a failed run is retried with reltol = 1e-4 and xmu = 0.4 and then with a 20 % shorter step.
- **The kit's inverter cell would not simulate as the DCO's clock load.** The kit netlist names devices M* and gives W=, which the OSDI model rejects. The bench renames them N* and drops W= when it extracts INVx1_ASAP7_75t_L.
- **The divider's fourth cell counted 24 instead of 16 at N = 16 (tt).** In the TSPC flops the first-stage node floats low while the clock is high and rose about 0.2 V, so the low-threshold device it drives let the next node leak away. That device is high-threshold (nmos_sram) in every flop.
- **div glitched at restart release, so the restart count read 1 (tt).** A TSPC output that stays high across a clock edge dips briefly. The output flop is a static master-slave, and the mod flops store their level high-true so that it is never high two cycles running.
- **The divider's operating point failed at ff_cold,** because the latches have no unique DC state. The transient starts from zero volts (uic) under restart, which sets every state node.
- **"Timestep too small" on the divider bench's clock driver at 1.5 GHz with 13 ps steps (tt, ff_cold).** The maximum step is capped at 5 ps.
- **Detector signs all reversed in its first bench.** The bench's div driver had three inverters, so div reached the detector inverted. The driver now has an even number of stages.
- **Detector offset of -4.5 ps at tt.** div and ref went straight into the StrongARM input pair, whose two sides then saw unequal slopes and drivers. Each input now passes through a matched inverter pair first.
- **Detector offset moved from -0.14 ps to -1.19 ps (tt) and -1.94 ps (ss_hot) when the receiver's edge was sharpened to 5.6 ps.** The delay of the detector's first buffer depends on its input edge rate, so ref and div no longer matched. That buffer became an SLVT n3 over RVT p1 stage and the receiver's last stage was cut to 24 fins (8 ps edge), which gives about -0.5 ps at every corner.
- **"Timestep too small" at ref_in.** 50 ohm driving about 0.2 fF of gate with a 20 ps maximum step. The receiver bench now uses a 2 ps maximum step, and ref_in carries its 1 fF of wire.

## Logic and co-simulation

- **A 40-bit output port hung ngspice under ivlng.** The ivlng shim carries one 32-bit word a port. The wrapper's outputs are split into ports of at most 32 bits.
- **One 228-bit dac_bridge crashed ngspice 45** (a realloc of -2147483648 bytes). The cause was not found. The outputs are bridged in groups of at most 32 bits.
- **Logic outputs unknown at 1 ps in the unit bench.** A reset set by a declaration initializer gives no falling edge. The bench drives the reset in an initial block, and so must the later reset test.

## Loop bench

- **A node named vdd lost its connection past the 100th node of an instance line.** ngspice read it as the .param vdd. The top netlist's supply ports are named vdda and vssa, and the loop deck's supply net vdd_macro.
- **The first phase error came out 77 ps instead of 30 ps.** The placement run wrote more registers than the closed run, and the wrapper's set-up takes a fixed time per register, so the ring started 46 ps later in one run than in the other. Every run now writes the same registers.
- **The measurement tool refused the loop's waveform ("time does not increase").** ngspice printed ten digits, and two time points 1 fs apart at an event looked equal. The loop deck prints fifteen digits.
- **ngspice's wrdata with an unknown vector name wrote no file and still exited 0.** The benches check the log and the record's end time, and the measurement tool fails on a missing file.

- **Lock was lost 16 cycles after the gear shift** in the first closed loop (transistor receiver, detector and buffer, behavioural DCO and divider, tt). After the shift the tracking gear's 0.25 LSB step let the phase drift one way for about 15 cycles, well inside 3 ps, and the run limit of 8 failed the block, so the loop fell back to the wide gear. The tracking gear now has its own run limit (`run_max_track`, 32 by default), and the count of exactly W edges still catches a slipping loop.
- **The closed loop at ff_cold stopped with "Timestep too small" at 158.8 ns** (reference cycle 38, just after the phase error crossed zero in the wide gear, before lock). Not fixed yet. The cause is not recorded by ngspice. The DCO bench met the same failure when an open bank plate swung below ground and its switch clamped it, and got past it with reltol = 1e-4 and xmu = 0.4 on a retry. The same closed-loop deck with xmu = 0.4 passed the point (run to 175 ns only). The bench does not use it yet, because the runs at tt and ss_hot were made without it, so the loop at ff_cold stands in `signoff/pending`.

## Measurement

- **Reference edges at the ends of a run were paired with the wrong divided edge,** giving an error of about one reference period. The divided edge had fallen outside the record. Reference edges whose nearest divided edge may lie outside the record are now dropped, and a test covers it.

## Behavioural views

- **One B-source summing all 198 code lines made the behavioural DCO run 1.7 times slower,** because every line's derivative carried the whole denominator. The band and fine lines are summed in separate sources.
- **d_osc refused a table starting at 0 Hz** ("frequency 0 is not positive"). The table starts at 1e-3 Hz and a stopped ring's control is 1e-12.
- **The behavioural blocks' edges came 1.5 to 4 ps late at a 1 ps step, and div jittered by about a step at 5 ps,** because XSPICE bridges act only at time points. The views are run at a step of 1 ps or less, and `spice/behavioural/defaults.sp` says so.
