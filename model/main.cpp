// Recoda loop model bench

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.hpp"
#include "measure.hpp"
#include "registers.hpp"

using namespace recoda;

namespace {

constexpr std::uint64_t seed = 20261222;
constexpr unsigned lock_cap_cycles = 8192;
constexpr unsigned reset_release_cycles = 4;
constexpr unsigned force_settle_cycles = 8;
constexpr unsigned force_count_cycles = 128;
constexpr double ramp_c_per_s = 10e3;
constexpr double cold_c = -40, hot_c = 125;
constexpr double finest_gear_steps = 1.0 / 64;

void progress(const std::string& text) {
    std::printf("model: %s\n", text.c_str());
    std::fflush(stdout);
}

void figure(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

// Count fb edges over the forced Up and Down counts of the gain state
struct ChordCounter {
    unsigned up_cycles = 0, down_cycles = 0;
    long up_count = 0, down_count = 0;
    unsigned long last_edges = 0;

    void add(const Controls& controls, unsigned long edges) {
        long delta = long(edges - last_edges);
        last_edges = edges;
        if (controls.force_up) {
            if (++up_cycles > force_settle_cycles && up_cycles <= force_settle_cycles + force_count_cycles)
                up_count += delta;
        } else {
            up_cycles = 0;
        }
        if (controls.force_dn) {
            if (++down_cycles > force_settle_cycles && down_cycles <= force_settle_cycles + force_count_cycles)
                down_count += delta;
        } else {
            down_cycles = 0;
        }
    }
    long chord() const { return up_count - down_count; }
};

struct Calibration {
    bool locked = false;
    double lock_time_s = 0;
    unsigned band = 0, kv = 0, dac = 0;
    long chord = 0;
    unsigned controller_chord = 0;
    double kv_hz_per_v = 0, bandwidth_hz = 0;
    std::vector<CycleRecord> records;
};

// Cold start to lock at one N, with every cycle kept
Calibration cold_start(Loop& loop, const Tables& tables, unsigned n) {
    Calibration result;
    ChordCounter chord;
    loop.on_cycle = [&](const CycleRecord& record) {
        result.records.push_back(record);
        chord.add(loop.controls(), loop.plant().fb_edges());
    };
    loop.run_cycles(reset_release_cycles);
    registers::set_modulus(loop, n);
    double start = loop.time_s();
    loop.enable(true);
    for (unsigned cycle = 0; cycle < lock_cap_cycles; ++cycle) {
        loop.run_cycles(1);
        if (result.records.back().lock) break;
    }
    loop.on_cycle = nullptr;

    double time = lock_time_s(result.records, start);
    result.locked = time >= 0;
    result.lock_time_s = result.locked ? time : loop.time_s() - start;
    const CycleRecord& last = result.records.back();
    result.band = last.band;
    result.kv = last.kv;
    result.dac = last.dac;
    result.chord = chord.chord();
    result.controller_chord = loop.read_register(registers::chord);
    double temperature = loop.plant().temperature_c();
    result.kv_hz_per_v = ring_gain(tables, result.band, loop.plant().slow_code(), result.kv, temperature);
    result.bandwidth_hz = bandwidth_hz(result.kv_hz_per_v, pump_current(tables), tables.r_ohm, n);
    return result;
}

// Ramp the locked loop from one end of the range to the other and back
struct Ramp {
    bool locked = false;
    double lock_time_s = 0;
    UnlockCount count;
};

Ramp temperature_ramp(const Tables& tables, unsigned n, double start_c) {
    Loop loop(tables, start_c, seed + n);
    Calibration calibration = cold_start(loop, tables, n);
    Ramp ramp;
    ramp.locked = calibration.locked;
    ramp.lock_time_s = calibration.lock_time_s;
    char text[240];
    if (!calibration.locked) {
        std::snprintf(text, sizeof text, "ramp N = %u: the cold start at %.0f C never locked, so no ramp runs", n,
                      start_c);
        progress(text);
        return ramp;
    }
    double other_c = start_c == cold_c ? hot_c : cold_c;
    double step_c = ramp_c_per_s / tables.f_ref_hz;
    auto legs = static_cast<unsigned long>(std::ceil(std::abs(other_c - start_c) / step_c));
    UnlockCounter counter;
    unsigned low = dac_top, high = 0;
    unsigned reported = 0;
    loop.on_cycle = [&](const CycleRecord& record) {
        counter.add(record, loop.controls().pump_enable);
        low = std::min(low, record.dac);
        high = std::max(high, record.dac);

        // Report each event with the loop's state when it happened
        if (counter.count().total() > reported && reported < 8) {
            reported = counter.count().total();
            std::snprintf(text, sizeof text,
                          "ramp N = %u event at %.1f C, cycle %u: lock %d, band %u, kv %u, DAC %u, vfast %.3f V, "
                          "phase error %.0f ps",
                          n, loop.plant().temperature_c(), record.cycle, int(record.lock), record.band, record.kv,
                          record.dac, record.vfast_v, record.phase_error_s * 1e12);
            progress(text);
        }
    };
    for (unsigned long k = 1; k <= 2 * legs; ++k) {
        double share = k <= legs ? double(k) / legs : double(2 * legs - k) / legs;
        loop.plant().set_temperature(start_c + share * (other_c - start_c));
        loop.run_cycles(1);
    }
    ramp.count = counter.count();
    std::snprintf(text, sizeof text,
                  "ramp N = %u from %.0f C, locked after %.2f us: %u lock losses, %u searches, %u failures, "
                  "DAC %u to %u",
                  n, start_c, ramp.lock_time_s * 1e6, ramp.count.lock_losses, ramp.count.searches,
                  ramp.count.failures, low, high);
    progress(text);
    return ramp;
}

void write_loop_file(const std::string& path, const Tables& tables, const Calibration& calibration, unsigned n,
                     double decision_delay) {
    double temperature = tables.temperature_c;
    double code = calibration.dac;
    double lsb = ring_frequency(tables, calibration.band, code + 0.5, tables.vmid_v, calibration.kv, temperature) -
                 ring_frequency(tables, calibration.band, code - 0.5, tables.vmid_v, calibration.kv, temperature);
    std::ofstream file(path);
    file.precision(9);
    file << "n = " << n << "\n"
         << "f_ref_hz = " << tables.f_ref_hz << "\n"
         << "kv_hz_per_v = " << calibration.kv_hz_per_v << "\n"
         << "icp_a = " << pump_current(tables) << "\n"
         << "r_ohm = " << tables.r_ohm << "\n"
         << "c2_f = " << tables.c2_f << "\n"
         << "bandwidth_hz = " << calibration.bandwidth_hz << "\n"
         << "dac_lsb_hz = " << lsb << "\n"
         << "slow_pole_hz = " << tables.slow_pole_hz << "\n"
         << "integral_gain = " << finest_gear_steps << "\n"
         << "decision_delay_cycles = " << decision_delay << "\n"
         << "band = " << calibration.band << "\n"
         << "dac_code = " << calibration.dac << "\n"
         << "kv_code = " << calibration.kv << "\n";
    if (!file) throw std::runtime_error(path + ": cannot write");
}

int model_bench(const std::string& folder, const std::string& out) {
    Tables tables = load_tables(folder);
    progress("tables of corner " + tables.corner + " from " + folder);

    // Cold start at every N
    double worst_lock = -1, least = 1e30, greatest = 0;
    unsigned failed = 0;
    for (unsigned n = 14; n <= 18; ++n) {
        Loop loop(tables, tables.temperature_c, seed + n);
        Calibration calibration = cold_start(loop, tables, n);
        char text[240];
        std::snprintf(text, sizeof text,
                      "N = %u: %s %.2f us, band %u, kv %u, DAC %u, chord %ld (controller %u), Kv %.0f MHz/V, "
                      "bandwidth %.3f MHz",
                      n, calibration.locked ? "lock after" : "no lock in", calibration.lock_time_s * 1e6,
                      calibration.band, calibration.kv, calibration.dac, calibration.chord,
                      calibration.controller_chord, calibration.kv_hz_per_v * 1e-6, calibration.bandwidth_hz * 1e-6);
        progress(text);
        std::string suffix = "_n" + std::to_string(n);
        figure("kv_mhz_per_v" + suffix, calibration.kv_hz_per_v * 1e-6);
        figure("chord" + suffix, double(calibration.chord));
        figure("kv_code" + suffix, calibration.kv);
        figure("locked" + suffix, calibration.locked);
        least = std::min(least, calibration.bandwidth_hz);
        greatest = std::max(greatest, calibration.bandwidth_hz);
        if (calibration.locked) {
            figure("lock_time_us" + suffix, calibration.lock_time_s * 1e6);
            worst_lock = std::max(worst_lock, calibration.lock_time_s);
        } else {
            ++failed;
        }
        if (n == 16) {
            if (!calibration.locked) throw std::runtime_error("N = 16 never locked, so no loop constants exist");
            double delay = decision_delay_cycles(calibration.records);
            write_loop_file(out + "/loop.txt", tables, calibration, n, delay);
            progress("loop constants for N = 16 written to " + out + "/loop.txt");
        }
    }
    if (worst_lock >= 0)
        figure("lock_time_us", worst_lock * 1e6);
    else
        progress("no cold start locked, so no lock time is given");
    figure("bandwidth_min_mhz", least * 1e-6);
    figure("bandwidth_max_mhz", greatest * 1e-6);

    // Ramp the temperature from each end at N = 14 and 18
    unsigned events = 0, ramps = 0;
    for (unsigned n : {14u, 18u})
        for (double start : {cold_c, hot_c}) {
            Ramp ramp = temperature_ramp(tables, n, start);
            if (!ramp.locked) {
                ++failed;
                continue;
            }
            ++ramps;
            events += ramp.count.total();
        }
    figure("ramps_run", ramps);
    figure("ramp_unlocks", events);
    figure("failed_starts", failed);
    return 0;
}

// Cold start with the ring moved off its table once the search has chosen the band, and the DAC's gain scaled
struct Trial {
    bool locked = false, failed = false;
    double lock_time_s = 0;
    unsigned band = 0, dac = 0, status = 0;
};

Trial trial_start(const Tables& tables, unsigned n, double residual, double dac_factor) {
    Loop loop(tables, tables.temperature_c, seed + n);
    loop.plant().scale_dac(dac_factor);
    std::vector<CycleRecord> records;
    bool moved = false;
    loop.on_cycle = [&](const CycleRecord& record) {
        records.push_back(record);
        if (!moved && ((loop.read_register(registers::status) >> 4) & 7) == registers::state_gain) {
            loop.plant().scale_bands(1 + residual);
            moved = true;
        }
    };
    loop.run_cycles(reset_release_cycles);
    registers::set_modulus(loop, n);
    double start = loop.time_s();
    loop.enable(true);
    for (unsigned cycle = 0; cycle < lock_cap_cycles; ++cycle) {
        loop.run_cycles(1);
        if (records.back().lock || records.back().cal_fail) break;
    }
    loop.on_cycle = nullptr;
    Trial trial;
    double time = lock_time_s(records, start);
    trial.locked = time >= 0;
    trial.failed = records.back().cal_fail;
    trial.lock_time_s = trial.locked ? time : loop.time_s() - start;
    trial.band = records.back().band;
    trial.dac = records.back().dac;
    trial.status = loop.read_register(registers::status);
    return trial;
}

// Try residuals after the search and DAC gains away from the register's default at every N
int trials(const std::string& folder) {
    Tables tables = load_tables(folder);
    progress("trial starts at corner " + tables.corner + " from " + folder);
    double temperature = tables.temperature_c;
    // Take the gain over the middle half of the codes, because the table holds the major carry as its own step
    auto at = [&](double code) { return ring_frequency(tables, 16, code, tables.vmid_v, 8, temperature); };
    double own_ppm = (at(3072) - at(1024)) / 2048 / at(dac_mid) * 1e6;
    unsigned register_ppm = 0;
    {
        Loop probe(tables, temperature, seed);
        probe.run_cycles(reset_release_cycles);
        register_ppm = probe.read_register(registers::dac_gain);
    }
    char text[240];
    std::snprintf(text, sizeof text, "DAC gain of the tables at mid code: %.1f ppm a code, register default %u",
                  own_ppm, register_ppm);
    progress(text);
    unsigned missed = 0;
    for (double ppm : {0.0, 110.0, 174.0})
        for (double residual : {-0.18, -0.12, -0.08, 0.0, 0.08, 0.12, 0.18}) {
            double factor = ppm > 0 ? ppm / own_ppm : 1.0;
            double worst = 0;
            unsigned locked = 0;
            for (unsigned n = 14; n <= 18; ++n) {
                Trial trial = trial_start(tables, n, residual, factor);
                std::snprintf(text, sizeof text,
                              "trial residual %+.0f %%, DAC %.0f ppm, N = %u: %s %.2f us, band %u, DAC %u, "
                              "status 0x%04x",
                              residual * 100, own_ppm * factor, n,
                              trial.locked ? "lock after" : (trial.failed ? "calibration failure after" : "no lock in"),
                              trial.lock_time_s * 1e6, trial.band, trial.dac, trial.status);
                progress(text);
                if (trial.locked) {
                    ++locked;
                    worst = std::max(worst, trial.lock_time_s);
                }
            }
            missed += 5 - locked;
            std::snprintf(text, sizeof text, "trial residual %+.0f %%, DAC %.0f ppm: %u of 5 locked, worst %.2f us",
                          residual * 100, own_ppm * factor, locked, worst * 1e6);
            progress(text);
        }
    figure("trial_failed_starts", missed);
    return 0;
}

// Run the model from the transistor run's start and compare the trajectories
int compare(const std::string& folder, const std::string& out, const std::string& start_path) {
    Tables tables = load_tables(folder);
    StepStart start = read_step_start(start_path);
    std::string label = start.label.empty() ? "compare" : start.label;
    progress("comparison " + label + " from " + start_path + ", " +
             (start.start == StartState::track ? "track" : "acquire") + " start, " +
             std::to_string(start.offsets_ps.size()) + " cycles");

    // Start each loop in its own lock: the transistor run starts at the code where its fitted ring runs at
    // the target with the fast node at the mid-rail, moved by its preset offset, so the model starts where its
    // own ring table does, moved by the same offset. The tables' departure from the fitted ring at the
    // transistor's lock code is printed beside the comparison.
    double target = start.n * tables.f_ref_hz;
    double transistor_lock = double(start.code) - start.code_offset;
    double at_code =
        ring_frequency(tables, start.band, transistor_lock, tables.vmid_v, start.kv, tables.temperature_c);
    figure("model_table_error_ppm", (at_code / target - 1) * 1e6);

    // Anchor the ring on the transistor run's own lock code instead where the start gives it, and start at the
    // run's preset. A preset extrapolated from a measured point in a straight line lands off the target by
    // whatever step the DAC takes on the way, such as its major carry, and the model then starts off the
    // target by the same step of its own table.
    Tables own = anchored_tables(tables, start);
    if (start.anchored()) {
        double at_lock = ring_frequency(tables, start.band, start.lock_code, tables.vmid_v, start.kv,
                                        tables.temperature_c);
        double at_start =
            ring_frequency(own, start.band, start.code, tables.vmid_v, start.kv, tables.temperature_c);
        figure("model_anchor_ppm", (target / at_lock - 1) * 1e6);
        figure("model_start_error_ppm", (at_start / target - 1) * 1e6);
    }
    unsigned code = model_start_code(tables, start);
    figure("model_start_code", code);
    figure("model_start_code_shift", double(code) - double(start.code));

    Trajectory model = compare_trajectory(own, start, code, seed, std::getenv("RECODA_TRACE") != nullptr);
    std::string path = out + "/model_" + label + ".txt";
    std::ofstream trajectory(path);
    trajectory << "# cycle model_ps transistor_ps\n";
    for (std::size_t k = 0; k < model.offsets_ps.size(); ++k)
        trajectory << k << " " << model.offsets_ps[k] << " " << start.offsets_ps[k] << "\n";
    if (!trajectory) throw std::runtime_error(path + ": cannot write");
    progress("trajectories written to " + path);

    double phase = phase_error_pct(model.offsets_ps, start.offsets_ps, start.larger_step_ps());
    double correction =
        correction_error_pct(model.offsets_ps, start.offsets_ps, start.ref_step_cycle, start.ref_step_ps);
    figure("compare_phase_error_pct", phase);
    figure("compare_correction_error_pct", correction);
    figure("compare_error_pct", std::max(phase, correction));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc == 3 && std::string(argv[2]) == "--trials") return trials(argv[1]);
        if (argc == 3) return model_bench(argv[1], argv[2]);
        if (argc == 5 && std::string(argv[3]) == "--compare") return compare(argv[1], argv[2], argv[4]);
        std::fprintf(stderr, "usage: recoda_model TABLES OUT [--compare START_FILE] | recoda_model TABLES --trials\n");
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "recoda_model: %s\n", error.what());
        return 1;
    }
}
