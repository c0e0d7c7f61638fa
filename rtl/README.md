# Lock-time logic

The logic in this folder is what acts while the loop is in lock. It is clocked by the 250 MHz reference and turns the detector's `early` bit into the band and fine codes of the DCO. The detector decides on the rising reference edge and its flop retimes on the falling edge, so the filter takes `early` on the next rising edge and the loop has one cycle of delay. The start-up sequencer, the band and fine searches and the stored level codes are not built yet. The core exposes a register write port and a preset port for them.

| module | function |
|---|---|
| `nosgear_core` | top, divider modulus, `en` and `restart` |
| `nosgear_reset_sync` | reset asserted at once and released on the second reference edge |
| `nosgear_registers` | control registers and their reset values |
| `nosgear_pi_filter` | two-gear PI filter, band-scaled gains, band hop at the fine rails |
| `nosgear_sigma_delta` | first-order sigma-delta from 1/16 LSB to the integer fine code |
| `nosgear_thermometer` | fine code 0 to 192 into `fine[191:0]`, with `fine[i] = (i < code)` |
| `nosgear_edge_counter` | Gray counter on `div`, two-flop synchroniser on the falling reference edge |
| `nosgear_lock_detect` | lock, loss of lock and the gear shift |

## Filter

A decision of early raises the fine code, because the DCO slows as the fine code rises. With `e` = +1 for early and -1 for late, and `s` the band scale of `band[5:3]` in sixteenths, every cycle does:

- integrator += e KI s/16
- level = integrator + e KP s/16, clamped to 0 to 192 LSB

The integrator and the proportional path are kept in 1/4096 LSB, and the level passes to the sigma-delta in 1/16 LSB (truncated). The integrator is not touched at a gear shift.

When the integrator would pass 192 LSB, the band rises by one and the integrator falls by the band step on the same edge. At 0 the band falls and the integrator rises by the band step. At band 63 or band 0 the integrator stays on the rail and `rail` is asserted for that cycle.

## Lock detect and gear shift

The divided-edge count is sampled on the falling reference edge, half a cycle away from its changes in lock. A block of W reference cycles passes when it holds exactly W divided edges, no run of more than RUN_MAX equal decisions in the wide gear (RUN_MAX_TRACK in the tracking gear, whose smaller proportional step holds one sign for longer in an ordinary excursion) and no cycle with `rail`. Lock is asserted after a passing block and cleared after LOSS_BLOCKS failing blocks in a row. The tracking gear is selected SHIFT_DELAY cycles after lock is asserted, and loss of lock selects the wide gear on the edge that clears lock. With `shift_disable` set the tracking gear is held at all times.

A preset (`preset_load` high for one edge) loads the band and the integrator, clears lock and the block counters, and starts in the wide gear.

## Registers

Writes are taken on a rising reference edge with `reg_write` high. Values outside the stated range are refused and the old value is kept.

| address | register | bits | reset value | unit or range |
|---|---|---|---|---|
| 0 | N (`divide_ratio`) | 5 | 16 | 8 to 16 |
| 1 | W (`lock_window`) | 8 | 64 | 16 to 128 reference cycles |
| 2 | RUN_MAX (`run_max`) | 8 | 8 | decisions |
| 3 | LOSS_BLOCKS (`loss_blocks`) | 8 | 1 | 1 to 255 blocks |
| 4 | SHIFT_DELAY (`shift_delay`) | 8 | 16 | reference cycles |
| 5 | `shift_disable` (bit 0) | 1 | 0 | |
| 6 | KP wide (`kp_wide`) | 8 | 12 (0.75 LSB) | 1/16 LSB |
| 7 | KI wide (`ki_wide`) | 12 | 128 (1/32 LSB) | 1/4096 LSB a cycle |
| 8 | KP tracking (`kp_track`) | 8 | 4 (0.25 LSB) | 1/16 LSB |
| 9 | KI tracking (`ki_track`) | 12 | 16 (1/256 LSB) | 1/4096 LSB a cycle |
| 10 | band step (`band_step`) | 8 | 140 | fine LSB |
| 11 | RUN_MAX_TRACK (`run_max_track`) | 8 | 32 | decisions |
| 16 to 23 | band scale for `band[5:3]` = 0 to 7 (`band_scale`) | 8 each | 16 (unity) | 1/16 |

The divider modulus is `N = 8 + p0 + 2 p1 + 4 p2` with `ext` = 0 for N = 8 to 15, and `ext` = 1 with `p` = 0 for N = 16. `p3` is held at 0.

## Reset

`rst_n` is asserted asynchronously and released through a two-flop synchroniser. In reset every output is defined: band 32, fine code 0, lock and gear low, `en` low and `restart` high (ring and divider held). The third rising edge after `rst_n` rises sets `en` high and `restart` low, and the integrator starts at 96 LSB.

## Verification

| check | command | result |
|---|---|---|
| unit testbench (Icarus) | `make test-rtl` | 81 passed, 0 failed |
| synthesis, no latch | `make test-rtl-synth` | 2926 Yosys generic cells, none a latch |

The testbench (`tests/rtl/nosgear_core_tb.sv`) checks the filter's step and ramp in both gears, the band scale, the band hop both ways with its compensation, both rails, the sigma-delta average over 16 cycles, the decoder at 0, 1, 191 and 192, the lock detector with W, W-1 and W+1 edges, runs of 8 and 9 and a rail, runs of 32 and 33 in the tracking gear and of 9 in the wide gear, the gear shift at SHIFT_DELAY, `shift_disable`, LOSS_BLOCKS = 2, the divide ratio with 7 and 17 refused, and reset. Its divided edges land 10 ps before or after the reference edge in a fixed order, so a count sampled on the rising edge fails it.
