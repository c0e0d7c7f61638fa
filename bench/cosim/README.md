# Co-simulation view of the logic

The transistor loop runs the logic inside ngspice through the XSPICE `d_cosim` model. `nosgear_cosim.sv` wraps `nosgear_core` for Icarus (`simulation="ivlng"`), reads its registers and presets from plusargs, and is compiled by `make` into the vvp image `build/cosim/nosgear_cosim`. The deck names the image as the first entry of `sim_args` and passes the plusargs after it, and Icarus hands them to `$value$plusargs`. The image is found relative to the folder that ngspice runs in, so a bench links or copies it there.

The LOGIC section of `smoke.sp` holds the bridge and `d_cosim` lines that a loop bench should copy. Its analog node names are the port names of the top netlist.

## Ports

`d_cosim` sees one input vector and one output vector, most significant bit first. Inside the wrapper the outputs are split into ports of at most 32 bits, because the ivlng shim passes one 32-bit word a port. A single 40-bit output port hung ngspice 45 in a probe. Icarus keeps the declaration order, so the SPICE order below is fixed.

| vector | SPICE order |
|---|---|
| input | `ref div early reset` |
| output | `band5 .. band0 en p3 p2 p1 p0 ext restart`, then `lock gear rail code7 .. code0 level11 .. level0`, then `fine191 .. fine0` |

`code` is the binary fine code and `level` is the filter output in 1/16 LSB before the sigma-delta. They are there for the log and drive nothing.

## Plusargs

Every register plusarg is optional and is written through the register port, so a refused value (N = 7, say) leaves the reset value in place. The wrapper prints what it wrote and then the values in effect.

| plusarg | register |
|---|---|
| `+divide_ratio=` | N, 8 to 16 |
| `+lock_window=` | W, 16 to 128 |
| `+run_max=`, `+run_max_track=`, `+loss_blocks=`, `+shift_delay=` | lock detector and gear shift |
| `+shift_disable=` | 1 holds the tracking gear |
| `+kp_wide=`, `+ki_wide=`, `+kp_track=`, `+ki_track=` | gains, 1/16 LSB and 1/4096 LSB a cycle |
| `+band_step=` | fine LSB, 0 to 192 |
| `+acquire_blocks=`, `+loss_limit=` | failed blocks and losses of lock before the searches run |
| `+band_scale0=` to `+band_scale7=` | band scale in 1/16 |
| `+preset_band=` | preset band, 32 if absent |
| `+preset_fine=` | preset fine level in 1/16 LSB (16 times the fine code), 1536 if absent |

## Timing

The wrapper sets the core up at 1 ps and again whenever `reset` falls. It pulses the core clock twice to release the reset synchroniser and then once a register (2 ps a write, under 70 ps for all of them) while `ref` is low, so `ref` must stay low for the first 100 ps of a run and `reset` must fall at least 100 ps before a rising reference edge. The preset is held from before the reset release to the end of the set-up, so the sequencer never starts a search: the third pulse enters the wide gear with `en` high and `restart` low (7 ps into the run, as before the sequencer was added), and the register writes that follow start nothing. The preset is then held through the first rising reference edge, and the filter takes its first decision on the second. The ring runs for the few nanoseconds before that edge with no falling reference edge to sample its count, so the lock detector starts its first block on the third rising edge, from a count sampled on the falling edge after the first. The first lock can therefore come W + 2 cycles after the first rising edge.

Codes set by the preset are exempt from the stale-code rules, so a loop that stays unlocked, or loses lock again and again, stays in acquisition and never starts a search.

The bridges and `d_cosim` have their delays set, because XSPICE defaults to 1 ns:

- `adc_bridge` at `vdd/2` with 1 ps rise and fall delays
- `d_cosim` with `delay=50p`, which stands in for the clock-to-output delay of the synthesised flops
- `dac_bridge` with 20 ps edges between 0 and `vdd`

A single `dac_bridge` carrying all 228 outputs made ngspice 45 fail on a realloc of -2147483648 bytes. The outputs are therefore bridged in groups of at most 32 bits.

## Smoke test

`smoke.sp` drives the wrapper from ideal pulse sources and checks the result in its own control section. `make test-cosim-smoke` runs it in `build/cosim/smoke/` and fails unless the deck prints `smoke: passed`. The reference rises at 1 ns and every 4 ns after, `div` follows it by 10 ps, and the detector says early for 24 cycles and then alternates three late and three early. A reset pulse falls at 311.5 ns.

| check | result |
|---|---|
| preset fine code | 96 |
| fine code after 24 early decisions (99 ns) | 98, thermometer count equal |
| fine code after 3 late decisions (111 ns) | 96 |
| lock asserted | 201.07 ns, at the end of the first clean block of W = 16 (blocks start at 9 ns) |
| tracking gear | 265.07 ns, 16.0 cycles after lock |
| after the reset pulse | lock and gear low, fine code 96 |

The run takes about 6 s of CPU. Most of it goes to the 192 bridged fine outputs, because the run takes 1.3 s with only the control and status outputs bridged.
