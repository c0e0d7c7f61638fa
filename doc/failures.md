# Design failures

Each failure met on the way, with its cause and the fix. The newest are at the end of each section.

## Blocks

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

## Measurement

- **Reference edges at the ends of a run were paired with the wrong divided edge,** giving an error of about one reference period. The divided edge had fallen outside the record. Reference edges whose nearest divided edge may lie outside the record are now dropped, and a test covers it.
