#pragma once

namespace nosgear {

// Register addresses of nosgear_core
enum Register {
    level_register = 0,            // N in bits 4:0, level slot in bits 10:8
    lock_window_register = 1,
    shift_delay_register = 4,
    gear_control_register = 5,     // bit 0: shift_disable
    kp_wide_register = 6,
    ki_wide_register = 7,
    kp_track_register = 8,
    ki_track_register = 9,
    band_scale_register = 16,      // 16 to 23, one for each band[5:3]
};

inline int level_word(int n, int slot)
{
    return (n & 0x1f) | ((slot & 7) << 8);
}

}
