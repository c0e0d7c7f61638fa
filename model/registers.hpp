#pragma once

namespace nosgear {

// Register addresses of nosgear_core
enum Register {
    level_register = 0,            // N in bits 4:0, level slot in bits 10:8
    lock_window_register = 1,
    run_max_register = 2,
    loss_blocks_register = 3,
    shift_delay_register = 4,
    gear_control_register = 5,     // bit 0: shift_disable
    kp_wide_register = 6,
    ki_wide_register = 7,
    kp_track_register = 8,
    ki_track_register = 9,
    band_step_register = 10,
    run_max_track_register = 11,
    kp_pull_register = 14,
    ki_pull_register = 15,
    band_scale_register = 16,      // 16 to 23, one for each band[5:3]
    scale_control_register = 32,   // scale at N = 16 in bits 7:0 (1/64), measure_disable in bit 14, table in bit 15
};

// Reset values in nosgear_registers.sv that the model needs: the wide gains, which a run in
// the wide gear copies into the tracking registers, the pull-in gains, and the lock checks'
// limits
constexpr int kp_wide_reset = 5;
constexpr int ki_wide_reset = 80;
constexpr int kp_pull_reset = 48;
constexpr int kp_track_reset = 3;
constexpr int scale_n16_reset = 42;
constexpr int ki_pull_reset = 768;
constexpr int lock_window_reset = 64;
constexpr int run_max_reset = 8;
constexpr int run_max_track_reset = 64;

inline int level_word(int n, int slot)
{
    return (n & 0x1f) | ((slot & 7) << 8);
}

}
