// Controller bench around the loop model

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vrecoda_controller.h"
#include "loop.hpp"
#include "plant.hpp"

using namespace recoda;

namespace {

// Controller registers
namespace address {
constexpr unsigned control = 0, band = 1, kv = 2, preset_low = 3, preset_high = 4, gear = 5, kv_target = 6;
constexpr unsigned dac_gain = 7, status = 8, dac = 9, codes = 10, chord = 11, fine_counts = 12;
}  // namespace address

enum State : unsigned {
    reset_state, settle_state, search_state, gain_state, acquire_state, track_state, failure_state, fine_state
};
const char* const state_names[] = {"reset", "settle", "search", "gain", "acquire", "track", "failure", "fine"};

constexpr unsigned start_acquire = 1, start_track = 2;
constexpr unsigned band_override_bit = 1u << 8;
constexpr unsigned kv_override_bit = 1u << 9;
constexpr unsigned finest_gear = 8;
constexpr unsigned quarter_gear = 4;

// Controller constants that the checks use
constexpr unsigned settle_cycles = 64;
constexpr unsigned search_cycles = 3 * 40 + 3 * 72;
constexpr unsigned gain_cycles = 2 * 136 + 4;
constexpr unsigned fine_cycles = 1 + 72 + 15;
constexpr unsigned correction_cycles = 15;
constexpr unsigned acquire_timeout_cycles = 4096;
constexpr unsigned quiet_cycles = 64;
constexpr unsigned flag_run_cycles = 128;
constexpr double kv_ratio = 1.113;
constexpr unsigned k_measure = 7;
constexpr unsigned kv_target = 52;
constexpr unsigned dac_gain_default = 150;   // ppm a code

// Bench settings
constexpr std::uint64_t seed = 20261222;
constexpr double jitter_s = 2e-12;
constexpr double room_c = 27;
constexpr unsigned lock_limit_cycles = 1250;   // 20 us from enable
constexpr unsigned hold_cycles = 1000;
constexpr double frequency_tolerance = 50e-6;
constexpr double phase_limit_s = 100e-12;
constexpr double two_pi = 6.283185307179586;

void progress(const std::string& text) {
    std::printf("logic: %s\n", text.c_str());
    std::fflush(stdout);
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char text[400];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

struct Results {
    unsigned checks = 0, failures = 0;
    std::vector<std::string> misses;

    void check(bool condition, const std::string& text) {
        ++checks;
        std::printf("    %s  %s\n", condition ? "ok  " : "FAIL", text.c_str());
        std::fflush(stdout);
        if (condition) return;

        // List a miss by its text before the measured figures, which move with the tables
        ++failures;
        misses.push_back(text.substr(0, text.find(" (")));
    }
};

Results results;

// One cycle as the bench sees it
struct Sample {
    CycleRecord record;
    unsigned state, gear;
    bool pump_enable, force_up, force_dn;
    unsigned long fb_rises;
    double fb_rise_s;
    double sampled_s;   // when the ring frequency was read, at the falling reference edge
};

// A loop with every cycle kept
class Run {
public:
    Run(const Tables& tables, double temperature_c, std::uint64_t offset)
        : tables(tables), temperature(temperature_c), loop(tables, temperature_c, seed + offset) {
        loop.plant().set_jitter(jitter_s);
        loop.on_cycle = [this](const CycleRecord& record) {
            // Put the address back after the status read, because a write may be under way
            Vrecoda_controller& top = loop.controller();
            unsigned held_address = top.reg_addr;
            unsigned status = loop.read_register(address::status);
            top.reg_addr = held_address;
            top.eval();
            Controls controls = loop.controls();
            samples.push_back({record, (status >> 4) & 7, (status >> 8) & 15, controls.pump_enable, controls.force_up,
                               controls.force_dn, loop.fb_rises(), loop.last_fb_rise_s(), loop.time_s()});
        };
        loop.run_cycles(4);
    }

    void start(unsigned n, unsigned extra_control = 0) {
        loop.write_register(address::control, (n - modulus_base) | extra_control);
        enable();
    }

    void enable() {
        enable_index = samples.size();
        loop.enable(true);
    }

    const Sample& last() const { return samples.back(); }

    // Run one cycle at a time until the condition holds; false if the limit comes first
    bool run_until(const std::function<bool(const Sample&)>& condition, unsigned limit) {
        for (unsigned cycle = 0; cycle < limit; ++cycle) {
            loop.run_cycles(1);
            if (condition(last())) return true;
        }
        return false;
    }

    bool run_to_state(unsigned state, unsigned limit) {
        return run_until([state](const Sample& sample) { return sample.state == state; }, limit);
    }

    // Cycles from enable until lock, or -1
    long lock_cycles() const {
        for (std::size_t i = enable_index; i < samples.size(); ++i)
            if (samples[i].record.lock) return long(i - enable_index);
        return -1;
    }

    unsigned cycles_in(unsigned state, std::size_t from = 0) const {
        unsigned count = 0;
        for (std::size_t i = from; i < samples.size(); ++i) count += samples[i].state == state;
        return count;
    }

    bool lock_dropped(std::size_t from) const {
        for (std::size_t i = from; i < samples.size(); ++i)
            if (!samples[i].record.lock) return true;
        return false;
    }

    double mean_code(std::size_t count) const {
        double sum = 0;
        for (std::size_t i = samples.size() - count; i < samples.size(); ++i) sum += samples[i].record.dac;
        return sum / double(count);
    }

    // Count fb edges over the last cycles at one divide ratio, or return 0
    // The ring's frequency between pump pulses is no measure of the output, because each cycle's net pump charge
    // moves the ring as well, so the mean output frequency is taken from the fb edges.
    double mean_frequency(std::size_t count) const {
        const Sample& first = samples[samples.size() - 1 - count];
        const Sample& last = samples.back();
        double span = last.fb_rise_s - first.fb_rise_s;
        if (last.fb_rises <= first.fb_rises || span <= 0) return 0;
        for (std::size_t i = samples.size() - count; i < samples.size(); ++i)
            if (samples[i].record.s != last.record.s) return 0;
        return double(last.fb_rises - first.fb_rises) * (modulus_base + last.record.s) / span;
    }

    // Ring frequency between pump pulses, which the integral path alone sets
    double mean_ring_frequency(std::size_t count) const {
        double sum = 0;
        for (std::size_t i = samples.size() - count; i < samples.size(); ++i) sum += samples[i].record.frequency_hz;
        return sum / double(count);
    }

    // Ring frequency averaged over a time span, from the cycle readings joined by straight lines, or 0 when the
    // readings do not bracket the span
    double ring_frequency_between(double from_s, double to_s) const {
        if (samples.size() < 2 || to_s <= from_s || samples.front().sampled_s > from_s ||
            samples.back().sampled_s < to_s)
            return 0;
        double area = 0;
        for (std::size_t i = 1; i < samples.size(); ++i) {
            double left = samples[i - 1].sampled_s, right = samples[i].sampled_s;
            double start = std::max(left, from_s), end = std::min(right, to_s);
            if (end <= start || right <= left) continue;
            auto at = [&](double time) {
                double share = (time - left) / (right - left);
                return samples[i - 1].record.frequency_hz +
                       share * (samples[i].record.frequency_hz - samples[i - 1].record.frequency_hz);
            };
            area += 0.5 * (at(start) + at(end)) * (end - start);
        }
        return area / (to_s - from_s);
    }

    double largest_phase_error(std::size_t from) const {
        double largest = 0;
        for (std::size_t i = from; i < samples.size(); ++i)
            largest = std::max(largest, std::abs(samples[i].record.phase_error_s));
        return largest;
    }

    const Tables& tables;
    double temperature;
    Loop loop;
    std::vector<Sample> samples;
    std::size_t enable_index = 0;
};

double target_hz(const Tables& tables, unsigned n) { return n * tables.f_ref_hz; }

double ring_hz(const Run& run, unsigned band, double code, double vfast, unsigned kv) {
    return ring_frequency(run.tables, band, code, vfast, kv, run.temperature);
}

// Band nearest the target at mid code
unsigned nearest_band(const Run& run, double target) {
    unsigned best = 0;
    double best_distance = 1e9;
    for (unsigned band = 0; band < band_count; ++band) {
        double distance = std::abs(std::log(ring_hz(run, band, dac_mid, run.tables.vmid_v, k_measure) / target));
        if (distance < best_distance) {
            best_distance = distance;
            best = band;
        }
    }
    return best;
}

// Chord that the gain state should count on a band at mid code
double expected_chord(const Run& run, unsigned band, unsigned n) {
    double swing = pump_current(run.tables) * run.tables.r_ohm;
    double vmid = run.tables.vmid_v;
    double up = ring_hz(run, band, dac_mid, vmid + swing, k_measure);
    double down = ring_hz(run, band, dac_mid, vmid - swing, k_measure);
    return 128 * (up - down) / (n * run.tables.f_ref_hz);
}

// Kv code of the law kv = 7 + round(ln(target / chord) / ln 1.113), from thresholds in 1/1024
unsigned expected_kv(unsigned chord) {
    unsigned code = 0;
    for (unsigned level = 1; level < 16; ++level) {
        long threshold = std::lround(std::pow(kv_ratio, double(level) - k_measure - 0.5) * 1024);
        if (long(kv_target) * 1024 >= long(chord) * threshold) code = level;
    }
    return code;
}

// Cycles at the 1/64 gear without a flag just before acquire hands over to track, or -1
long quiet_before_track(const Run& run, std::size_t from) {
    for (std::size_t i = std::max<std::size_t>(from, 1); i < run.samples.size(); ++i) {
        if (run.samples[i].state != track_state || run.samples[i - 1].state != acquire_state) continue;
        long quiet = 0;
        for (std::size_t j = i; j-- > from;) {
            const Sample& sample = run.samples[j];
            if (sample.state != acquire_state || sample.record.flag || sample.gear != finest_gear) break;
            ++quiet;
        }
        return quiet;
    }
    return -1;
}

// Cycles spent in each visit of a state
std::vector<unsigned> visits(const Run& run, unsigned state, std::size_t from = 0) {
    std::vector<unsigned> lengths;
    for (std::size_t i = from; i < run.samples.size(); ++i) {
        if (run.samples[i].state != state) continue;
        if (i == from || run.samples[i - 1].state != state) lengths.push_back(0);
        ++lengths.back();
    }
    return lengths;
}

// Ring frequency change for one DAC code at the lock point
double code_step_hz(const Run& run, unsigned band, double code, unsigned kv) {
    double vmid = run.tables.vmid_v;
    return ring_hz(run, band, code + 0.5, vmid, kv) - ring_hz(run, band, code - 0.5, vmid, kv);
}

// DAC code that puts a warm ring on the target, fast node at the mid-rail
unsigned warm_code(const Run& run, unsigned band, unsigned kv, unsigned n) {
    double low = 0, high = dac_top, target = target_hz(run.tables, n);
    for (int step = 0; step < 40; ++step) {
        double middle = 0.5 * (low + high);
        (ring_hz(run, band, middle, run.tables.vmid_v, kv) < target ? low : high) = middle;
    }
    return unsigned(std::lround(0.5 * (low + high)));
}

// Start from cold at one N and check the sequence, the codes and the lock
void normal_start(const Tables& tables, unsigned n, double temperature_c) {
    progress(format("case normal start at N = %u, %.0f C", n, temperature_c));
    Run run(tables, temperature_c, n);
    std::string label = format("N = %u, %.0f C:", n, temperature_c);
    run.start(n);
    bool locked = run.run_until([](const Sample& sample) { return sample.record.lock; }, 3 * lock_limit_cycles);
    long cycles = run.lock_cycles();
    double lock_us = locked ? (run.last().record.time_s - run.samples[run.enable_index].record.time_s) * 1e6 : -1;
    results.check(locked && cycles <= long(lock_limit_cycles),
                  format("%s lock within 20 us of enable (%.2f us, %ld cycles)", label.c_str(), lock_us, cycles));

    // Check the sequence lengths and the quiet count that ends acquire
    unsigned settle = run.cycles_in(settle_state);
    unsigned search = run.cycles_in(search_state);
    unsigned gain = run.cycles_in(gain_state);
    unsigned fine = run.cycles_in(fine_state);
    results.check(settle == settle_cycles && search == search_cycles && gain == gain_cycles && fine == fine_cycles,
                  format("%s settle, search, gain and fine take %u, %u, %u and %u cycles (%u, %u, %u, %u)",
                         label.c_str(), settle_cycles, search_cycles, gain_cycles, fine_cycles, settle, search, gain,
                         fine));
    long quiet = quiet_before_track(run, run.enable_index);
    results.check(quiet == long(quiet_cycles),
                  format("%s track follows exactly %u quiet cycles at the 1/64 gear (%ld)", label.c_str(),
                         quiet_cycles, quiet));

    // Check the band and the Kv code against the tables
    const CycleRecord& at_lock = run.last().record;
    double target = target_hz(tables, n);
    unsigned nearest = nearest_band(run, target);
    results.check(at_lock.band + 1 >= nearest && at_lock.band <= nearest + 1,
                  format("%s the band is the nearest at mid code or its neighbour (band %u, nearest %u)",
                         label.c_str(), at_lock.band,
                         nearest));
    double chord = expected_chord(run, at_lock.band, n);
    unsigned counted = run.loop.read_register(address::chord);
    unsigned wanted = expected_kv(counted);
    results.check(std::abs(double(counted) - chord) <= 3,
                  format("%s the chord agrees with the tables (%u against %.1f)", label.c_str(), counted, chord));
    results.check(at_lock.kv == wanted,
                  format("%s kv is exactly the law's code for the counted chord (kv %u against %u for chord %u)",
                         label.c_str(), at_lock.kv, wanted, counted));
    unsigned fine_counts = run.loop.read_register(address::fine_counts);
    unsigned second = fine_counts >> 8;
    results.check(second >= 62 && second <= 66,
                  format("%s fine's second count is within 64 +- 2 (first %u, second %u)", label.c_str(),
                         fine_counts & 0xff, second));

    // Hold lock and check the frequency and phase
    std::size_t from = run.samples.size();
    run.loop.run_cycles(hold_cycles);
    results.check(!run.lock_dropped(from) && !run.last().record.cal_fail,
                  format("%s lock holds for %u cycles", label.c_str(), hold_cycles));
    double error = run.mean_frequency(256) / target - 1;
    double between_pulses = run.mean_ring_frequency(256) / target - 1;
    unsigned dac = run.last().record.dac;
    results.check(std::abs(error) < frequency_tolerance && dac > 0 && dac < dac_top,
                  format("%s frequency within 50 ppm with the DAC off its rails (%.1f ppm, %.1f ppm between pump "
                         "pulses, code %u)",
                         label.c_str(), error * 1e6, between_pulses * 1e6, dac));
    double largest = run.largest_phase_error(from);
    results.check(largest < phase_limit_s,
                  format("%s phase error within 100 ps in track (largest %.1f ps)", label.c_str(), largest * 1e12));
}

// Reset the register block under Verilator and read every default back
void verilator_reset(const Tables& tables) {
    progress("case reset under Verilator");
    Run run(tables, room_c, 50);
    run.loop.write_register(address::control, 0x0330);
    run.loop.write_register(address::preset_high, 0);
    run.loop.write_register(address::dac_gain, 99);
    bool written = run.loop.read_register(address::control) == 0x0330 && run.loop.read_register(address::dac_gain) == 99;
    run.loop.reset(true);
    run.loop.run_cycles(4);
    run.loop.reset(false);
    run.loop.run_cycles(4);
    const unsigned defaults[][2] = {{address::control, 0x0002}, {address::band, 16},       {address::kv, 7},
                                    {address::preset_low, 0},    {address::preset_high, 8}, {address::gear, 0},
                                    {address::kv_target, 52},    {address::status, 0},      {address::dac, 2048},
                                    {address::codes, 0x0710},    {address::chord, 0},
                                    {address::dac_gain, dac_gain_default}, {address::fine_counts, 0}};
    unsigned wrong = 0;
    for (const auto& entry : defaults) wrong += run.loop.read_register(entry[0]) != entry[1];
    results.check(written && wrong == 0,
                  format("Verilator reset: every register reads its default after a reset (%u wrong)", wrong));
    run.enable();
    bool locked = run.run_until([](const Sample& sample) { return sample.record.lock; }, 3 * lock_limit_cycles);
    run.loop.run_cycles(300);
    double error = run.mean_frequency(64) / target_hz(tables, 16) - 1;
    results.check(locked && std::abs(error) < frequency_tolerance,
                  format("Verilator reset: a start after the reset locks at N = 16 (%.4f MHz)",
                         run.mean_frequency(64) * 1e-6));
}

// Compare the fb edge count with the ring's own frequency while the pump is off
// The first search window holds band 16 at mid code for 40 cycles. The bias is still settling then, so the ring
// is averaged over exactly the span between the first and last counted fb edges, less the divider delay, and the
// two measures must agree to within the fb jitter.
void frequency_count(const Tables& tables) {
    progress("case frequency count against the ring with the pump off");
    Run run(tables, room_c, 40);
    run.start(16);
    bool searching = run.run_to_state(search_state, 200);
    run.loop.run_cycles(36);
    const Sample& first = run.samples[run.samples.size() - 33];
    const Sample& last = run.last();
    double counted = run.mean_frequency(32);
    double delay = tables.divider_delay_s;
    double ring = run.ring_frequency_between(first.fb_rise_s - delay, last.fb_rise_s - delay);
    double error = ring > 0 ? counted / ring - 1 : 1;
    progress(format("the ring moves %.0f ppm across the count while the bias settles",
                    (last.record.frequency_hz / first.record.frequency_hz - 1) * 1e6));
    results.check(searching && last.state == search_state && !last.pump_enable && last.record.band == 16 &&
                      std::abs(error) < 20e-6,
                  format("frequency count: N times the fb rate over 32 cycles agrees with the ring (%.4f against "
                         "%.4f MHz, %.1f ppm)",
                         counted * 1e-6, ring * 1e-6, error * 1e6));
}

// Acquire from a 4.3 % residual on a band forced by the override
void residual_start(const Tables& tables, double residual) {
    progress(format("case acquire from a %+.1f %% residual", residual * 100));
    Run probe(tables, room_c, 60);
    unsigned n = 16;
    double target = target_hz(tables, n);
    unsigned band = nearest_band(probe, target);
    double factor = target * (1 + residual) / ring_hz(probe, band, dac_mid, tables.vmid_v, k_measure);
    std::string label = format("%+.1f %% residual:", residual * 100);

    Run run(tables, room_c, residual > 0 ? 61 : 62);
    run.loop.plant().scale_bands(factor);
    run.loop.write_register(address::band, band);
    run.start(n, band_override_bit);
    bool locked = run.run_until([](const Sample& sample) { return sample.record.lock || sample.record.cal_fail; },
                                3 * lock_limit_cycles);
    long cycles = run.lock_cycles();
    unsigned rail_cycles = 0;
    for (std::size_t i = run.enable_index; i < run.samples.size(); ++i)
        rail_cycles += run.samples[i].record.dac == 0 || run.samples[i].record.dac == dac_top;
    results.check(locked && run.last().record.lock && cycles <= long(lock_limit_cycles) && rail_cycles == 0,
                  format("%s lock within 20 us without touching a rail (%ld cycles, %u at a rail)",
                         label.c_str(), cycles,
                         rail_cycles));
    std::size_t from = run.samples.size();
    run.loop.run_cycles(hold_cycles);
    double error = run.mean_frequency(256) / target - 1;
    double between_pulses = run.mean_ring_frequency(256) / target - 1;
    results.check(!run.lock_dropped(from) && std::abs(error) < frequency_tolerance,
                  format("%s lock holds on the target (%.1f ppm, %.1f ppm between pump pulses, code %u)",
                         label.c_str(), error * 1e6, between_pulses * 1e6, run.last().record.dac));
}

// Acquire from every starting phase with a 4.3 % fast ring, fb high for 5 ns and the bandwidth 20 % low
// This is the worst case of RA-1 in the design review, section "Rail exit in acquire".
void starting_phases(const Tables& tables) {
    progress("case acquire from 64 starting phases, 4.3 % fast, fb high 5 ns, bandwidth 20 % low");
    Run probe(tables, room_c, 600);
    unsigned n = 16;
    double target = target_hz(tables, n);
    unsigned band = nearest_band(probe, target);
    double bandwidth = ring_gain(tables, band, dac_mid, k_measure, room_c) * pump_current(tables) * tables.r_ohm /
                       (two_pi * n);
    double pump_scale = 0.8 * 2e6 / bandwidth;
    Tables narrow = tables;
    narrow.fb_high_s[n - modulus_base] = 5e-9;
    for (auto* column : {&narrow.pump.up_a, &narrow.pump.down_a, &narrow.pump.net_charge_c})
        for (double& value : *column) value *= pump_scale;
    double factor = target * 1.043 / ring_hz(probe, band, dac_mid, tables.vmid_v, k_measure);

    unsigned locked = 0, failed = 0;
    long slowest = 0;
    for (unsigned phase = 0; phase < 64; ++phase) {
        Run run(narrow, room_c, 600 + phase);
        run.loop.plant().scale_bands(factor);
        run.loop.write_register(address::band, band);
        run.loop.write_register(address::kv, k_measure);
        run.start(n, band_override_bit | kv_override_bit);
        run.run_to_state(acquire_state, 200);
        run.loop.plant().set_phase((phase / 64.0 - 0.5) / tables.f_ref_hz);
        run.run_until([](const Sample& sample) { return sample.record.lock || sample.record.cal_fail; },
                      acquire_timeout_cycles + 100);
        if (run.last().record.lock) {
            ++locked;
            slowest = std::max(slowest, run.lock_cycles());
        }
        failed += run.last().record.cal_fail;
    }
    results.check(locked == 64 && failed == 0 && slowest <= long(lock_limit_cycles),
                  format("starting phases: every phase locks within 20 us of enable (%u of 64 locked, %u failed, "
                         "slowest %ld cycles, bandwidth %.2f MHz)",
                         locked, failed, slowest, bandwidth * pump_scale * 1e-6));
}

// Put the target out of every band's reach
void unreachable_target(const Tables& tables, bool above) {
    progress(format("case target %s every band", above ? "above" : "below"));
    Run probe(tables, room_c, 100);
    unsigned n = 16;
    double target = target_hz(tables, n);
    unsigned edge = above ? band_count - 1 : 0;
    double edge_hz = ring_hz(probe, edge, above ? dac_top : 0, tables.vmid_v, k_measure);
    double factor = above ? target / (1.1 * edge_hz) : 1.1 * target / edge_hz;

    Run run(tables, room_c, above ? 101 : 102);
    run.loop.plant().scale_bands(factor);
    run.start(n);
    bool failed = run.run_to_state(failure_state, 3 * acquire_timeout_cycles);
    const Sample& last = run.last();
    std::string label = above ? "target above band 31:" : "target below band 0:";
    results.check(failed && last.record.cal_fail,
                  format("%s calibration failure (%s after %zu cycles)", label.c_str(), state_names[last.state],
                         run.samples.size() - run.enable_index));
    results.check(run.lock_cycles() < 0, format("%s lock is never asserted", label.c_str()));
    results.check(last.record.band == edge, format("%s the loop ends on band %u (%u)",
                                                   label.c_str(), edge, last.record.band));
    unsigned status = run.loop.read_register(address::status);
    results.check((status & 3) == 2 && ((status >> 4) & 7) == failure_state,
                  format("%s status reads the failure (0x%04x)", label.c_str(), status));
    run.loop.run_cycles(200);
    results.check(run.loop.controls().pump_enable && run.last().state == failure_state,
                  format("%s the loop keeps running in failure", label.c_str()));
}

// Start with a ring that never oscillates
void dead_ring(const Tables& tables) {
    progress("case dead ring");
    Run run(tables, room_c, 103);
    run.loop.plant().kill_ring(true);
    run.start(16);
    bool failed = run.run_to_state(failure_state, 3 * acquire_timeout_cycles);
    const Sample& last = run.last();
    unsigned chord = run.loop.read_register(address::chord);
    results.check(failed && last.record.cal_fail,
                  format("dead ring: calibration failure (after %zu cycles)", run.samples.size() - run.enable_index));
    results.check(run.lock_cycles() < 0, "dead ring: lock is never asserted");
    results.check(last.record.band == band_count - 1 && chord == 0 && last.record.kv == 15,
                  format("dead ring: band 31, chord 0 and kv 15 (%u, %u, %u)",
                         last.record.band, chord, last.record.kv));
}

// Hold the window flag high from the start
void flag_held(const Tables& tables) {
    progress("case window flag held high");
    Run run(tables, room_c, 104);
    run.loop.plant().hold_flag(true);
    run.start(16);
    bool failed = run.run_to_state(failure_state, 3 * acquire_timeout_cycles);
    std::vector<unsigned> acquire = visits(run, acquire_state);
    std::vector<unsigned> fine = visits(run, fine_state);
    results.check(failed && run.last().record.cal_fail, "flag held: calibration failure");
    results.check(acquire.size() == 2 && fine.size() == 2 && acquire[0] == flag_run_cycles &&
                      acquire[1] == flag_run_cycles,
                  format("flag held: acquire goes back to fine once after %u flagged cycles and fails after the second "
                         "run (%zu visits of acquire, first %u and last %u cycles)",
                         flag_run_cycles, acquire.size(), acquire.empty() ? 0 : acquire.front(),
                         acquire.empty() ? 0 : acquire.back()));
    results.check(run.lock_cycles() < 0, "flag held: lock is never asserted");

    // Write S in failure: the search restarts with the new S
    run.loop.plant().hold_flag(false);
    run.loop.write_register(address::control, 18 - modulus_base);
    run.loop.run_cycles(1);
    const Sample after = run.last();
    results.check(after.state == search_state && !after.record.cal_fail && after.record.s == 18 - modulus_base,
                  format("failure: a write of S restarts the search with S = 4 (%s, S = %u)", state_names[after.state],
                         after.record.s));
    std::size_t from = run.samples.size();
    bool locked = run.run_until([](const Sample& sample) { return sample.record.lock; }, 2 * lock_limit_cycles);
    double error = locked ? run.mean_frequency(1) / target_hz(tables, 18) - 1 : 1;
    results.check(locked && std::abs(error) < 0.01,
                  format("failure: relock at N = 18 (after %zu cycles)", run.samples.size() - from));
}

// Flag every other cycle, so that acquire sees neither a quiet count nor a run of flags
void flag_alternating(const Tables& tables) {
    progress("case window flag every other cycle");
    Run run(tables, room_c, 105);
    run.start(16);
    run.run_to_state(acquire_state, 2000);
    bool failed = run.run_until(
        [&run](const Sample& sample) {
            run.loop.plant().hold_flag(run.samples.size() % 2 == 0);
            return sample.state == failure_state;
        },
        3 * acquire_timeout_cycles);
    run.loop.plant().hold_flag(false);
    std::vector<unsigned> acquire = visits(run, acquire_state);
    std::vector<unsigned> fine = visits(run, fine_state);
    unsigned untracked = 0;
    for (unsigned cycles : acquire) untracked += cycles;
    for (unsigned cycles : fine) untracked += cycles;
    results.check(failed && acquire.size() == 1 && untracked == acquire_timeout_cycles,
                  format("flag every other cycle: failure after %u cycles of fine and acquire (%zu visits of acquire, "
                         "%u cycles with fine)",
                         acquire_timeout_cycles, acquire.size(), untracked));
}

// Lock at N = 16 for the track cases
std::unique_ptr<Run> locked_run(const Tables& tables, std::uint64_t offset) {
    auto run = std::make_unique<Run>(tables, room_c, offset);
    run->start(16);
    if (!run->run_until([](const Sample& sample) { return sample.record.lock; }, 3 * lock_limit_cycles))
        throw std::runtime_error("logic bench: no lock at N = 16 to start a track case from");
    run->loop.run_cycles(500);
    return run;
}

// Stretch each DAC curve about mid code until code 4095 runs the ring faster than code 0 by the given span
Tables with_dac_span(const Tables& tables, double span) {
    Tables stretched = tables;
    for (RingTable& ring : stretched.ring) {
        double bottom = ring.dac_ratios.front() - 1, top = ring.dac_ratios.back() - 1;
        auto ratio = [&](double scale) { return (1 + top * scale) / (1 + bottom * scale); };
        double low = 0, high = 0.9 / -bottom;
        for (int step = 0; step < 60; ++step) {
            double middle = 0.5 * (low + high);
            (ratio(middle) < 1 + span ? low : high) = middle;
        }
        for (double& value : ring.dac_ratios) value = 1 + (value - 1) * low;
    }
    return stretched;
}

// Step the ring frequency in track
void frequency_step(const Tables& tables, double step_hz, const std::string& setting = "") {
    progress(format("case %+.2f MHz ring frequency step in track%s", step_hz * 1e-6, setting.c_str()));
    auto run = locked_run(tables, 200 + std::uint64_t(std::abs(step_hz) * 1e-3) + (step_hz > 0));
    std::string label = format("%+.2f MHz step%s:", step_hz * 1e-6, setting.c_str());
    const CycleRecord before = run->last().record;
    double code_before = run->mean_code(256);
    std::size_t from = run->samples.size();
    run->loop.plant().step_frequency(step_hz);
    run->loop.run_cycles(1500);

    unsigned flagged = 0, boosted = 0;
    for (std::size_t i = from; i < run->samples.size(); ++i) {
        flagged += run->samples[i].record.flag;
        boosted += run->samples[i].gear == quarter_gear;
    }
    progress(format("%u flagged cycles, %u cycles at the quarter-step gear", flagged, boosted));
    results.check(!run->lock_dropped(from), format("%s lock holds for 1500 cycles", label.c_str()));
    double moved = run->mean_code(256) - code_before;
    double expected = -step_hz / code_step_hz(*run, before.band, code_before, before.kv);
    results.check(std::abs(moved - expected) < 0.25 * std::abs(expected) + 2,
                  format("%s the DAC takes up the step (mean code moved %.1f, expected %.1f)",
                         label.c_str(), moved, expected));
    double error = run->mean_frequency(256) / target_hz(tables, 16) - 1;
    double between_pulses = run->mean_ring_frequency(256) / target_hz(tables, 16) - 1;
    results.check(std::abs(error) < frequency_tolerance,
                  format("%s frequency within 50 ppm after the step (%.1f ppm, %.1f ppm between pump pulses)",
                         label.c_str(), error * 1e6, between_pulses * 1e6));
}

// Step the reference phase by 500 ps in track
void phase_step(const Tables& tables) {
    progress("case 500 ps phase step in track");
    auto run = locked_run(tables, 210);
    std::size_t from = run->samples.size();
    run->loop.plant().set_reference_offset(-500e-12);
    run->loop.run_cycles(1000);
    unsigned flagged = 0;
    long back = -1;
    for (std::size_t i = from; i < run->samples.size(); ++i) {
        flagged += run->samples[i].record.flag;
        if (back < 0 && i > from + 2 && std::abs(run->samples[i].record.phase_error_s) < 75e-12) back = long(i - from);
    }
    double largest = run->largest_phase_error(from);
    results.check(largest > 400e-12, format("phase step: the loop saw the step (%.0f ps)", largest * 1e12));
    results.check(!run->lock_dropped(from),
                  format("phase step: lock holds (%u flagged cycles, inside 75 ps after %ld cycles)", flagged, back));
}

// Evaluate the controller at the plant's time and apply its outputs to the plant
void evaluate_and_apply(Run& run, Vrecoda_controller& top) {
    Plant& plant = run.loop.plant();
    top.contextp()->time(std::uint64_t(std::llround(plant.time_s() * 1e12)));
    top.eval();
    Controls controls = run.loop.controls();
    controls.pump_enable = top.pump_enable;
    controls.force_up = top.force_up;
    controls.force_dn = top.force_dn;
    controls.dac = top.dac;
    controls.band = top.band;
    controls.kv = top.kv;
    plant.apply(controls);
}

// Stop the reference in track and watch lock fall on fb edges alone
void reference_stopped(const Tables& tables) {
    progress("case reference stopped in track");
    auto run = locked_run(tables, 220);
    Plant& plant = run->loop.plant();
    Vrecoda_controller& top = run->loop.controller();
    results.check(top.lock, "reference stopped: locked before the stop");

    // Step the plant directly, because the loop counts reference cycles
    plant.stop_reference(true);
    unsigned rising = 0, lock_fell_at = 0;
    bool ref_edge = false, last_fb = top.fb;
    while (rising < 12) {
        Inputs inputs;
        plant.advance(inputs);
        ref_edge |= bool(inputs.ref) != bool(top.ref_clk);
        top.ref_clk = inputs.ref;
        top.fb = inputs.fb;
        top.early = inputs.early;
        top.flag = inputs.flag;
        evaluate_and_apply(*run, top);
        if (inputs.fb && !last_fb) {
            ++rising;
            if (!top.lock && lock_fell_at == 0) lock_fell_at = rising;
        }
        last_fb = inputs.fb;
    }
    results.check(!ref_edge && lock_fell_at >= 5 && lock_fell_at <= 7,
                  format("reference stopped: lock falls 4 fb edges after the synchroniser sees the last reference edge "
                         "(fb edge %u)",
                         lock_fell_at));
    results.check(!top.lock, "reference stopped: lock stays low");

    // Start the reference again
    // The sequencer sees the dropout through a two-flop synchroniser, so it leaves track on the third edge.
    plant.stop_reference(false);
    run->loop.run_cycles(3);
    results.check(run->last().state == search_state && !run->last().record.lock,
                  format("reference back: the controller searches again (%s)", state_names[run->last().state]));
    std::size_t from = run->samples.size();
    bool locked = run->run_until([](const Sample& sample) { return sample.record.lock; }, 2 * lock_limit_cycles);
    results.check(locked, format("reference back: relock (after %zu cycles)", run->samples.size() - from));
}

// Write S in each state and check that it takes effect as planned
void swallow_writes(const Tables& tables) {
    progress("case a write of S in every state");
    auto frequency_near = [&](const Run& run, unsigned n) {
        return std::abs(run.mean_frequency(64) / target_hz(tables, n) - 1) < frequency_tolerance;
    };
    auto wait_lock = [](Run& run) {
        return run.run_until([](const Sample& sample) { return sample.record.lock; }, 2 * lock_limit_cycles);
    };

    // Reset: stored, applied when the search starts
    {
        Run run(tables, room_c, 300);
        run.loop.write_register(address::control, 14 - modulus_base);
        results.check(run.last().record.s == 2 && run.last().state == reset_state,
                      format("reset: S is stored and the applied S stays 2 (%u)", run.last().record.s));
        run.enable();
        bool locked = wait_lock(run);
        run.loop.run_cycles(300);
        results.check(locked && run.last().record.s == 0 && frequency_near(run, 14),
                      format("reset: lock at N = 14 (%.4f MHz)", run.mean_frequency(64) * 1e-6));
    }

    // Settle: applied when settle ends
    {
        Run run(tables, room_c, 301);
        run.start(16);
        run.run_to_state(settle_state, 10);
        run.loop.run_cycles(20);
        run.loop.write_register(address::control, 17 - modulus_base);
        run.run_to_state(search_state, 100);
        unsigned settle = run.cycles_in(settle_state);
        results.check(settle >= settle_cycles - 1 && settle <= settle_cycles + 1 && run.last().record.s == 3,
                      format("settle: the write leaves settle alone and the search runs at S = 3 (%u settle cycles)",
                             settle));
        bool locked = wait_lock(run);
        run.loop.run_cycles(300);
        results.check(locked && frequency_near(run, 17), format("settle: lock at N = 17 (%.4f MHz)",
                                                                run.mean_frequency(64) * 1e-6));
    }

    // Search, gain and acquire: the search starts again from its first comparison
    for (unsigned state : {search_state, gain_state, fine_state, acquire_state}) {
        Run run(tables, room_c, 302 + state);
        run.start(16);
        run.run_to_state(state, 2000);
        run.loop.run_cycles(state == acquire_state || state == fine_state ? 20 : 100);
        bool still = run.last().state == state;
        run.loop.write_register(address::control, 15 - modulus_base);
        run.loop.run_cycles(1);
        std::size_t from = run.samples.size() - 1;
        const Sample after = run.last();
        bool restarted = after.state == search_state && after.record.s == 1 && !after.force_up && !after.force_dn &&
                         after.record.band == 16;
        run.run_to_state(gain_state, 1000);
        unsigned search = run.cycles_in(search_state, from);
        results.check(still && restarted && search == search_cycles,
                      format("%s: the write restarts the whole search with S = 1 (%u search cycles)",
                             state_names[state],
                             search));
        bool locked = wait_lock(run);
        run.loop.run_cycles(300);
        results.check(locked && frequency_near(run, 15),
                      format("%s: lock at N = 15 (%.4f MHz)", state_names[state], run.mean_frequency(64) * 1e-6));
    }

    // Track: lock falls and the loop relocks at the new N
    {
        auto run = locked_run(tables, 306);
        run->loop.write_register(address::control, 18 - modulus_base);
        run->loop.run_cycles(1);
        results.check(run->last().state == search_state && !run->last().record.lock && run->last().record.s == 4,
                      "track: the write drops lock and searches at S = 4");
        bool locked = wait_lock(*run);
        run->loop.run_cycles(300);
        results.check(locked && frequency_near(*run, 18), format("track: lock at N = 18 (%.4f MHz)",
                                                                 run->mean_frequency(64) * 1e-6));

        // The same S with other fields leaves the loop alone
        std::size_t from = run->samples.size();
        run->loop.write_register(address::control, (18 - modulus_base) | (1u << 4));
        run->loop.run_cycles(300);
        results.check(!run->lock_dropped(from), "track: a write that keeps S leaves lock alone");
    }
}

// Start from presets in acquire and in track, both through settle
void presets(const Tables& tables) {
    progress("case preset starts");
    auto reference = locked_run(tables, 400);
    reference->loop.run_cycles(1000);
    const CycleRecord locked = reference->last().record;
    progress(format("normal start locked on band %u, kv %u, DAC code %u", locked.band, locked.kv, locked.dac));

    for (unsigned start : {start_acquire, start_track}) {
        std::string label = start == start_acquire ? "preset acquire:" : "preset track:";
        unsigned code = start == start_acquire ? locked.dac + 60 : warm_code(*reference, locked.band, locked.kv, 16);
        Run run(tables, room_c, 400 + start);
        unsigned long accumulator = static_cast<unsigned long>(code) << 8;
        run.loop.write_register(address::band, locked.band);
        run.loop.write_register(address::kv, locked.kv);
        run.loop.write_register(address::preset_low, accumulator & 0xffff);
        run.loop.write_register(address::preset_high, accumulator >> 16);
        run.loop.write_register(address::gear, 2);

        // Start in track from a warm ring, as after a short disable, because the bias
        // is still 1 % slow at the end of a cold settle
        if (start == start_track) {
            Controls warm = run.loop.controls();
            warm.band = locked.band;
            warm.kv = locked.kv;
            warm.dac = code;
            run.loop.plant().preset(warm, tables.vmid_v);
        }
        run.start(16, start << 4);
        run.run_to_state(settle_state, 10);
        const Sample first = run.last();
        bool held = first.record.band == locked.band && first.record.kv == locked.kv && first.record.dac == code;
        std::size_t settle_from = run.samples.size() - 1;
        run.run_until([](const Sample& sample) { return sample.state != settle_state; }, 200);
        unsigned settle = run.cycles_in(settle_state, settle_from);
        unsigned next = run.last().state;
        results.check(held && settle == settle_cycles,
                      format("%s 64 cycles of settle with the preset band, kv and code (%u cycles, code %u)",
                             label.c_str(), settle,
                             code));
        results.check(next == (start == start_acquire ? acquire_state : track_state),
                      format("%s settle leads to the preset state (%s)", label.c_str(), state_names[next]));
        std::size_t from = run.samples.size();
        if (start == start_acquire) {
            bool reached = run.run_until([](const Sample& sample) { return sample.record.lock; }, lock_limit_cycles);
            results.check(reached && run.cycles_in(search_state) == 0 && run.cycles_in(gain_state) == 0,
                          format("%s lock without search or gain (after %zu cycles)",
                                 label.c_str(), run.samples.size() - from));
        } else {
            // Line the reference up with fb, as a start in lock assumes
            run.loop.plant().set_phase(20e-12);
            results.check(run.last().record.lock && run.last().gear == finest_gear,
                          format("%s lock from the first cycle at the 1/64 gear", label.c_str()));
        }
        from = run.samples.size();
        run.loop.run_cycles(hold_cycles);
        unsigned settled = start == start_acquire ? locked.dac : code;
        results.check(!run.lock_dropped(from) && std::abs(double(run.last().record.dac) - settled) < 30,
                      format("%s lock holds for %u cycles near the expected code (code %u against %u)",
                             label.c_str(), hold_cycles,
                             run.last().record.dac, settled));
    }
}

// Tables, temperature, N and band of a rail case
struct RailSetting {
    Tables tables;
    std::string span;
    double temperature_c = room_c;
    unsigned n = 16, band = 0;
    bool found = false;
};

// Find the band whose rail sits just short of the target, with the next band's rail past it
// N = 16 at 27 C comes first, then the other N and the other temperatures of the tables, and the plan's smallest
// DAC span last. A DAC as wide as the measured one can put every band's bottom rail below every target.
RailSetting rail_setting(const Tables& tables, bool top_rail, unsigned kv) {
    std::vector<double> temperatures{room_c};
    for (const RingTable& ring : tables.ring)
        if (ring.temperature_c != room_c) temperatures.push_back(ring.temperature_c);
    double code = top_rail ? dac_top : 0;
    for (double span : {0.0, 0.4}) {
        RailSetting setting;
        setting.tables = span > 0 ? with_dac_span(tables, span) : tables;
        setting.span = span > 0 ? format("a %.0f %% DAC span", span * 100) : "the measured DAC span";
        for (double temperature : temperatures)
            for (unsigned n : {16u, 14u, 15u, 17u, 18u}) {
                double target = target_hz(setting.tables, n);
                for (unsigned band = 0; band < band_count; ++band) {
                    if (top_rail ? band + 1 >= band_count : band == 0) continue;
                    unsigned next = top_rail ? band + 1 : band - 1;
                    double vmid = setting.tables.vmid_v;
                    double at_rail = ring_frequency(setting.tables, band, code, vmid, kv, temperature);
                    double next_at_rail = ring_frequency(setting.tables, next, code, vmid, kv, temperature);
                    bool short_of = top_rail ? at_rail < target : at_rail > target;
                    bool past = top_rail ? next_at_rail > target : next_at_rail < target;
                    if (!short_of || !past) continue;
                    setting.temperature_c = temperature;
                    setting.n = n;
                    setting.band = band;
                    setting.found = true;
                    return setting;
                }
            }
    }
    return RailSetting{};
}

// Drive the accumulator into a rail from a preset on a band that cannot reach the target
void rail(const Tables& measured, bool top_rail) {
    progress(format("case %s rail", top_rail ? "top" : "bottom"));
    unsigned kv = 8;
    std::string label = top_rail ? "top rail:" : "bottom rail:";
    const RailSetting setting = rail_setting(measured, top_rail, kv);
    if (!setting.found) {
        results.check(false, format("%s some band's rail misses the target at N = 14 to 18, a temperature of the "
                                    "tables or a 40 %% DAC span (none does)",
                                    label.c_str()));
        return;
    }
    const Tables& tables = setting.tables;
    unsigned band = setting.band, n = setting.n;
    unsigned code = top_rail ? dac_top - 200 : 200;
    progress(format("preset acquire on band %u at N = %u, %.0f C with %s, where its rail misses the target by "
                    "%.2f %%",
                    band, n, setting.temperature_c, setting.span.c_str(),
                    100 * std::abs(ring_frequency(tables, band, top_rail ? dac_top : 0, tables.vmid_v, kv,
                                                  setting.temperature_c) / target_hz(tables, n) - 1)));

    Run run(tables, setting.temperature_c, top_rail ? 501 : 502);
    unsigned long accumulator = static_cast<unsigned long>(code) << 8;
    run.loop.write_register(address::band, band);
    run.loop.write_register(address::kv, kv);
    run.loop.write_register(address::preset_low, accumulator & 0xffff);
    run.loop.write_register(address::preset_high, accumulator >> 16);
    run.loop.write_register(address::gear, 2);
    run.start(n, start_acquire << 4);
    run.run_to_state(acquire_state, 100);
    std::size_t acquire_from = run.samples.size() - 1;
    unsigned rail_code = top_rail ? dac_top : 0;
    bool reached = run.run_until([&](const Sample& sample) { return sample.record.dac == rail_code; }, 2000);
    std::size_t rail_from = run.samples.size() - 1;
    bool moved = run.run_until([&](const Sample& sample) { return sample.record.band != band; }, 1000);
    std::size_t exit_at = run.samples.size() - 1;

    // Check that the code never wraps on its way from the preset and stays at the rail for 256 cycles before the exit
    // A return to fine on a run of flags may come first, so only steps between two cycles of acquire count, and
    // the rail cycles are counted from the end of the 32-cycle hold that opens each visit of acquire.
    unsigned largest_jump = 0;
    for (std::size_t i = std::max(acquire_from + 1, rail_from > 300 ? rail_from - 300 : 1); i < exit_at; ++i) {
        if (run.samples[i].state != acquire_state || run.samples[i - 1].state != acquire_state) continue;
        int step = int(run.samples[i].record.dac) - int(run.samples[i - 1].record.dac);
        largest_jump = std::max(largest_jump, unsigned(std::abs(step)));
    }
    results.check(reached && largest_jump <= 8,
                  format("%s the rail code is reached without a wrap (code %u, largest step %u codes)",
                         label.c_str(), rail_code,
                         largest_jump));
    std::size_t visit_from = exit_at;
    while (visit_from > 0 && run.samples[visit_from - 1].state == acquire_state) --visit_from;
    unsigned at_rail = 0;
    for (std::size_t i = exit_at; i-- > visit_from + 32 && run.samples[i].record.dac == rail_code;) ++at_rail;
    results.check(moved && at_rail >= 256 && at_rail <= 258,
                  format("%s the exit comes after 256 cycles at the rail (%u)", label.c_str(), at_rail));
    const Sample& exit = run.samples[exit_at];
    unsigned expected_band = top_rail ? band + 1 : band - 1;
    results.check(exit.record.band == expected_band && exit.record.dac == rail_code && exit.state == fine_state &&
                      !exit.pump_enable,
                  format("%s one band toward the rail (%u) and fine with the pump off and the DAC kept at the rail "
                         "(%u, %s)",
                         label.c_str(), exit.record.band, exit.record.dac, state_names[exit.state]));

    // Check that fine counts at the rail before it moves the code
    run.loop.run_cycles(120);
    unsigned held = 0;
    for (std::size_t i = exit_at; i < run.samples.size() && run.samples[i].record.dac == rail_code; ++i) ++held;
    results.check(held == 72 + correction_cycles,
                  format("%s fine holds the rail code for its first count and the correction (%u cycles, %u expected)",
                         label.c_str(), held, 72 + correction_cycles));
    bool locked = run.run_until([](const Sample& sample) { return sample.record.lock || sample.record.cal_fail; },
                                acquire_timeout_cycles + 100);
    results.check(locked && run.last().record.lock,
                  format("%s lock on the next band after the retry (band %u, %s after %zu cycles)", label.c_str(),
                         run.last().record.band, state_names[run.last().state], run.samples.size() - exit_at));
}


// DAC gain in ppm a code at mid code, from 256 codes either way
double dac_gain_ppm(const RingTable& ring) {
    return 1e6 * (ring.dac_ratio(dac_mid + 256.0) - ring.dac_ratio(dac_mid - 256.0)) / 512;
}

// Scale each half of every DAC curve so that its slope next to mid code is the given ppm a code
Tables with_dac_gain(const Tables& tables, double ppm) {
    Tables scaled = tables;
    for (RingTable& ring : scaled.ring) {
        double below = 1e6 * (1 - ring.dac_ratio(dac_mid - 256.0)) / 256;
        double above = 1e6 * (ring.dac_ratio(dac_mid + 256.0) - 1) / 256;
        for (std::size_t i = 0; i < ring.dac_codes.size(); ++i) {
            double& value = ring.dac_ratios[i];
            value = 1 + (value - 1) * ppm / (ring.dac_codes[i] < dac_mid ? below : above);
        }
    }
    return scaled;
}

// Scale the pump so that the loop bandwidth is a share of 2 MHz on the band nearest the target
Tables with_bandwidth(const Tables& tables, double share) {
    Run probe(tables, room_c, 690);
    unsigned n = 16;
    unsigned band = nearest_band(probe, target_hz(tables, n));
    double bandwidth = ring_gain(tables, band, dac_mid, k_measure, room_c) * pump_current(tables) * tables.r_ohm /
                       (two_pi * n);
    Tables scaled = tables;
    for (auto* column : {&scaled.pump.up_a, &scaled.pump.down_a, &scaled.pump.net_charge_c})
        for (double& value : *column) value *= share * 2e6 / bandwidth;
    return scaled;
}

// Leave a residual after the search by putting the target beyond the last band, and lock through fine
void search_residual(const Tables& measured, double residual, double ppm) {
    std::string label = format("%+.0f %% residual at %.0f ppm a code:", residual * 100, ppm);
    progress(format("case %+.0f %% residual after the search, DAC at %.0f ppm a code, register at %u", residual * 100,
                    ppm, dac_gain_default));
    Tables tables = with_dac_gain(measured, ppm);
    Run probe(tables, room_c, 700);
    unsigned n = 16;
    double target = target_hz(tables, n);
    unsigned edge = residual > 0 ? 0 : band_count - 1;
    double factor = target * (1 + residual) / ring_hz(probe, edge, dac_mid, tables.vmid_v, k_measure);

    Run run(tables, room_c, 700 + std::uint64_t(std::lround(std::abs(residual) * 100)) * 2 + (residual > 0) +
                                std::uint64_t(ppm));
    run.loop.plant().scale_bands(factor);
    run.start(n);
    bool ended = run.run_until([](const Sample& sample) { return sample.record.lock || sample.record.cal_fail; },
                               3 * lock_limit_cycles);

    // Find the code that fine hands to acquire
    std::size_t handed = 0;
    for (std::size_t i = run.enable_index + 1; i < run.samples.size() && handed == 0; ++i)
        if (run.samples[i].state == acquire_state && run.samples[i - 1].state == fine_state) handed = i;
    // Take the residual at the band that the search kept, because a tie of counts can keep the neighbour
    const CycleRecord& start = run.samples[handed].record;
    double before = factor * ring_hz(run, start.band, dac_mid, tables.vmid_v, start.kv) / target - 1;
    double after = handed ? factor * ring_hz(run, start.band, start.dac, tables.vmid_v, start.kv) / target - 1 : 1;
    double bound = 0.0156 + 0.23 * std::abs(before);
    unsigned counts = run.loop.read_register(address::fine_counts);
    results.check(handed > 0 && start.band + 1 >= edge && start.band <= edge + 1 && std::abs(after) <= bound,
                  format("%s fine leaves at most 1.56 %% plus 23 %% of the residual after the search (band %u, "
                         "%+.2f %% before, %+.2f %% after at code %u, bound %.2f %%, counts %u and %u)",
                         label.c_str(), start.band, before * 100, after * 100, start.dac, bound * 100, counts & 0xff,
                         counts >> 8));
    long cycles = run.lock_cycles();
    results.check(ended && run.last().record.lock && cycles <= long(lock_limit_cycles) &&
                      visits(run, fine_state).size() == 1,
                  format("%s lock within 20 us through one visit of fine (%ld cycles, %zu visits of fine, %s)",
                         label.c_str(), cycles, visits(run, fine_state).size(), state_names[run.last().state]));
    std::size_t from = run.samples.size();
    run.loop.run_cycles(hold_cycles);
    double error = run.mean_frequency(256) / target - 1;
    results.check(!run.lock_dropped(from) && std::abs(error) < frequency_tolerance,
                  format("%s lock holds on the target (%.1f ppm, code %u)", label.c_str(), error * 1e6,
                         run.last().record.dac));
}

// Step the ring in track with the largest DAC step and the bandwidth 20 % low, and count the boosts
void boost_step(const Tables& measured, double step_hz) {
    std::string label = format("%+.2f MHz step at 174 ppm a code, bandwidth 20 %% low:", step_hz * 1e-6);
    progress(format("case %+.2f MHz step in track, DAC at 174 ppm a code, bandwidth 20 %% low", step_hz * 1e-6));
    Tables tables = with_bandwidth(with_dac_gain(measured, 174), 0.8);
    auto run = locked_run(tables, 250 + (step_hz > 0));
    std::size_t from = run->samples.size();
    run->loop.plant().step_frequency(step_hz);
    run->loop.run_cycles(3000);

    unsigned boosts = 0, flagged = 0;
    for (std::size_t i = from + 1; i < run->samples.size(); ++i) {
        flagged += run->samples[i].record.flag;
        boosts += run->samples[i].gear == quarter_gear && run->samples[i - 1].gear > quarter_gear &&
                  run->samples[i].state == track_state;
    }
    progress(format("%u boosts to a quarter step and %u flagged cycles in 3000 cycles", boosts, flagged));
    results.check(!run->lock_dropped(from), format("%s lock holds for 3000 cycles", label.c_str()));
    results.check(boosts >= 1 && boosts <= 4,
                  format("%s the boost fires at least once and at most 4 times (%u boosts)", label.c_str(), boosts));
    double error = run->mean_frequency(256) / target_hz(tables, 16) - 1;
    results.check(std::abs(error) < frequency_tolerance,
                  format("%s frequency within 50 ppm after the step (%.1f ppm)", label.c_str(), error * 1e6));
}

// Stop the ring in track with fb at one level, the sampler reading that level and the window quiet
// A window whose flop never sees fb again keeps its last state, so the flag is held low and only the
// reference-domain count can see the stop.
void stuck_ring(const Tables& tables, bool high) {
    std::string label = high ? "fb stuck high:" : "fb stuck low:";
    progress(format("case dead ring in track, %s", high ? "fb stuck high" : "fb stuck low"));
    auto run = locked_run(tables, high ? 230 : 231);
    Plant& plant = run->loop.plant();
    Vrecoda_controller& top = run->loop.controller();
    bool locked = top.lock;

    // Step the plant directly with fb held
    plant.kill_ring(true);
    unsigned cycles = 0, lock_fell_at = 0;
    bool last_ref = top.ref_clk;
    while (cycles < 300 && lock_fell_at == 0) {
        Inputs inputs;
        plant.advance(inputs);
        top.ref_clk = inputs.ref;
        top.fb = high;
        top.early = high;
        top.flag = false;
        evaluate_and_apply(*run, top);
        if (inputs.ref && !last_ref) {
            ++cycles;
            if (!top.lock) lock_fell_at = cycles;
        }
        last_ref = inputs.ref;
    }
    results.check(locked && lock_fell_at > 0 && lock_fell_at <= 128,
                  format("%s lock falls within 128 cycles (at cycle %u)", label.c_str(), lock_fell_at));

    // Start the ring again
    plant.kill_ring(false);
    std::size_t from = run->samples.size();
    bool relocked = run->run_until([](const Sample& sample) { return sample.record.lock; }, 2 * lock_limit_cycles);
    results.check(relocked, format("%s relock once the ring runs again (after %zu cycles)", label.c_str(),
                                   run->samples.size() - from));
}

// Flag the window in track, first below the loss threshold and then in every cycle
void flag_loss(const Tables& tables) {
    progress("case window flags in track");
    auto run = locked_run(tables, 240);
    Plant& plant = run->loop.plant();
    std::size_t from = run->samples.size();
    for (unsigned cycle = 0; cycle < 320; ++cycle) {
        plant.hold_flag(cycle % 32 < 23);
        run->loop.run_cycles(1);
    }
    plant.hold_flag(false);
    run->loop.run_cycles(40);
    results.check(!run->lock_dropped(from), "flag loss: flags in 23 of every 32 cycles keep lock");

    std::size_t held_from = run->samples.size();
    plant.hold_flag(true);
    run->run_until([](const Sample& sample) { return !sample.record.lock; }, 100);
    plant.hold_flag(false);
    long first_flag = -1, fell = -1;
    for (std::size_t i = held_from; i < run->samples.size(); ++i) {
        if (first_flag < 0 && run->samples[i].record.flag) first_flag = long(i);
        if (fell < 0 && !run->samples[i].record.lock) fell = long(i);
    }
    long after = first_flag >= 0 && fell >= 0 ? fell - first_flag : -1;
    results.check(after == 25 && run->last().state == search_state,
                  format("flag loss: lock falls two cycles after the 24th flag in 32 and the search restarts (%ld "
                         "cycles after the first flag, %s)",
                         after, state_names[run->last().state]));
    std::size_t relock_from = run->samples.size();
    bool relocked = run->run_until([](const Sample& sample) { return sample.record.lock; }, 2 * lock_limit_cycles);
    results.check(relocked, format("flag loss: relock (after %zu cycles)", run->samples.size() - relock_from));
}

}  // namespace

int main() {
    try {
        Tables tables = nominal_tables();
        progress("tables " + tables.corner + " from " + tables.source + ", fb jitter 2 ps rms, seed " +
                 std::to_string(seed));

        verilator_reset(tables);
        frequency_count(tables);
        for (unsigned n : {14u, 15u, 16u, 17u, 18u}) normal_start(tables, n, room_c);
        normal_start(tables, 16, -40);
        normal_start(tables, 16, 125);
        residual_start(tables, 0.043);
        residual_start(tables, -0.043);
        starting_phases(tables);
        unreachable_target(tables, true);
        unreachable_target(tables, false);
        dead_ring(tables);
        flag_held(tables);
        flag_alternating(tables);
        for (double ppm : {110.0, 174.0})
            for (double residual : {0.08, -0.08, 0.12, -0.12, 0.18, -0.18}) search_residual(tables, residual, ppm);
        for (double step : {1.26e6, -1.26e6, 1.5e6, -1.5e6}) frequency_step(tables, step);

        // Repeat the largest steps with the DAC at the smallest span that the plan allows
        Tables planned_dac = with_dac_span(tables, 0.4);
        for (double step : {1.5e6, -1.5e6}) frequency_step(planned_dac, step, " with a 40 % DAC span");
        for (double step : {1.5e6, -1.5e6}) boost_step(tables, step);
        phase_step(tables);
        reference_stopped(tables);
        stuck_ring(tables, true);
        stuck_ring(tables, false);
        flag_loss(tables);
        swallow_writes(tables);
        presets(tables);
        rail(tables, true);
        rail(tables, false);
    } catch (const std::exception& error) {
        std::printf("logic: bench stopped: %s\n", error.what());
        return 2;
    }

    for (const auto& miss : results.misses) std::printf("miss: %s\n", miss.c_str());
    std::printf("loop bench checks = %u, failures = %u\n", results.checks, results.failures);
    return 0;
}
