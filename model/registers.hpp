// Recoda controller registers
#pragma once

#include "loop.hpp"

namespace recoda::registers {

// Control word: S in bits 2:0, start state in bits 5:4, band override in bit 8, kv override in bit 9
constexpr unsigned control = 0;
constexpr unsigned band_override = 1;
constexpr unsigned kv_override = 2;
constexpr unsigned preset_low = 3;
constexpr unsigned preset_high = 4;
constexpr unsigned start_gear = 5;
constexpr unsigned kv_target = 6;
constexpr unsigned dac_gain = 7;
constexpr unsigned status = 8;
constexpr unsigned dac_code = 9;
constexpr unsigned codes = 10;
constexpr unsigned chord = 11;

// Status word: lock in bit 0, calibration failure in bit 1, state in bits 6:4
constexpr unsigned state_gain = 3;

constexpr unsigned start_acquire = 1;
constexpr unsigned start_track = 2;
constexpr unsigned override_band_bit = 1u << 8;
constexpr unsigned override_kv_bit = 1u << 9;

inline void set_modulus(Loop& loop, unsigned n) { loop.write_register(control, n - modulus_base); }

// Start in acquire or track from a band, kv and DAC code at a gear; the accumulator holds the code above 8
// fraction bits, and a track start takes the finest gear whatever the gear register holds
inline void preset_start(Loop& loop, unsigned n, unsigned band, unsigned kv, unsigned code, unsigned gear,
                         unsigned state) {
    unsigned long accumulator = static_cast<unsigned long>(code) << 8;
    loop.write_register(band_override, band);
    loop.write_register(kv_override, kv);
    loop.write_register(preset_low, accumulator & 0xffff);
    loop.write_register(preset_high, accumulator >> 16);
    loop.write_register(start_gear, gear);
    loop.write_register(control, (n - modulus_base) | (state << 4) | override_band_bit | override_kv_bit);
}

inline void preset_acquire(Loop& loop, unsigned n, unsigned band, unsigned kv, unsigned code, unsigned gear) {
    preset_start(loop, n, band, kv, code, gear, start_acquire);
}

}  // namespace recoda::registers
