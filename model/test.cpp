// Recoda model measurement tests

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "measure.hpp"

using namespace recoda;

namespace {

int passed = 0, failed = 0;

void check(bool condition, const std::string& what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL: %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    bool good = std::abs(value - expected) <= tolerance;
    if (!good) std::printf("  %s: got %.9g, expected %.9g\n", what.c_str(), value, expected);
    check(good, what);
}

void refused(const std::function<void()>& action, const std::string& what) {
    try {
        action();
    } catch (const std::exception&) {
        check(true, what);
        return;
    }
    check(false, what + " (accepted)");
}

CycleRecord record(unsigned cycle, bool lock, bool early = false, unsigned dac = dac_mid, bool fail = false) {
    CycleRecord r{};
    r.cycle = cycle;
    r.time_s = cycle * 16e-9;
    r.lock = lock;
    r.early = early;
    r.dac = dac;
    r.cal_fail = fail;
    return r;
}

// Write a small, valid set of tables
std::string write_tables(const std::string& folder, const std::function<void(std::string&, std::string&,
                                                                              std::string&)>& edit = nullptr) {
    mkdir(folder.c_str(), 0755);
    std::string blocks =
        "vdd_v = 1.8\ntemperature_c = 27\nf_ref_hz = 62.5e6\nvmid_v = 0.9\nr_ohm = 1500\nc2_f = 1e-12\n"
        "slow_pole_hz = 3e6\npfd_delay_s = 100e-12\npfd_reset_s = 200e-12\nsampler_delay_s = 200e-12\n"
        "divider_delay_s = 500e-12\ndivider_clock_hz = 1e9\nfb_high_14_s = 8e-9\nfb_high_15_s = 8e-9\n"
        "fb_high_16_s = 8e-9\nfb_high_17_s = 9e-9\nfb_high_18_s = 10e-9\nsampler_offset_s = 0\n"
        "window_threshold_s = 75e-12\nwindow_delay_s = 300e-12\nstartup_settle_s = 0.5e-6\n";
    std::string pump = "# vfast up down net\n0.75 100e-6 100e-6 0\n1.05 100e-6 100e-6 0\n";
    std::string ring;
    for (double temperature : {-40.0, 125.0}) {
        ring += "temperature " + std::to_string(temperature) + "\n";
        double scale = temperature < 0 ? 1.1 : 0.9;
        for (unsigned band = 0; band < band_count; ++band)
            ring += "band " + std::to_string(band) + " " + std::to_string(scale * (600e6 + 20e6 * band)) + "\n";
        ring += "dac 0 0.8\ndac 2048 1\ndac 4095 1.2\n";
        ring += "kv 0 0.75 0.85 0.9 1 1.05 1.15\nkv 15 0.75 0.7 0.9 1 1.05 1.3\n";
    }
    std::string drift = "0 0\n1e-6 -0.002\n10e-6 0.001\n";
    if (edit) edit(blocks, pump, ring);
    std::ofstream(folder + "/blocks.txt") << blocks;
    std::ofstream(folder + "/pump.txt") << pump;
    std::ofstream(folder + "/ring.txt") << ring;
    std::ofstream(folder + "/drift.txt") << drift;
    std::ofstream(folder + "/corner.txt") << "corner = tt\n";
    return folder;
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("test edit not found: " + from);
    return text.replace(at, from.size(), to);
}

void test_bandwidth() {
    std::printf("test: bandwidth\n");
    near(bandwidth_hz(1.34e9, 100e-6, 1.5e3, 16), 1.34e9 * 0.15 / 16 / (2 * M_PI), 1.0, "bandwidth known answer");
    near(bandwidth_hz(1.34e9, 100e-6, 1.5e3, 16), 1.9993e6, 1e3, "bandwidth near 2 MHz");
    near(bandwidth_hz(1.34e9, 100e-6, 1.5e3, 8) / bandwidth_hz(1.34e9, 100e-6, 1.5e3, 16), 2.0, 1e-12,
         "bandwidth falls with N");
    refused([] { bandwidth_hz(-1.34e9, 100e-6, 1.5e3, 16); }, "negative Kv refused");
    refused([] { bandwidth_hz(1.34e9, 100e-6, 1.5e3, 0); }, "N of zero refused");
}

void test_lock_time() {
    std::printf("test: lock time and unlock counts\n");
    std::vector<CycleRecord> records;
    for (unsigned k = 0; k < 100; ++k) records.push_back(record(k, k >= 60));
    near(lock_time_s(records, 0), 60 * 16e-9, 1e-15, "lock time known answer");
    near(lock_time_s(records, 10 * 16e-9), 50 * 16e-9, 1e-15, "lock time from a later start");
    for (auto& r : records) r.lock = false;
    check(lock_time_s(records, 0) < 0, "no lock gives a negative time");

    // Count losses, searches and failures, each only on its own edge
    UnlockCounter counter;
    std::vector<bool> lock = {true, true, false, true, true, false, false, true};
    std::vector<bool> pump = {true, true, true, true, false, true, true, true};
    for (std::size_t k = 0; k < lock.size(); ++k) counter.add(record(unsigned(k), lock[k], false, 0, k >= 6), pump[k]);
    check(counter.count().lock_losses == 2, "two losses of lock counted");
    check(counter.count().searches == 1, "one new search counted");
    check(counter.count().failures == 1, "one calibration failure counted");
    check(counter.count().total() == 4, "unlock total");
    UnlockCounter quiet;
    for (unsigned k = 0; k < 10; ++k) quiet.add(record(k, true), true);
    check(quiet.count().total() == 0, "a steady lock counts nothing");
}

void test_decision_delay() {
    std::printf("test: decision delay\n");
    for (unsigned delay : {1u, 2u, 3u}) {
        std::vector<CycleRecord> records;
        unsigned dac = 2000;
        for (unsigned k = 0; k < 40; ++k) {
            bool early = k >= 20;
            bool moving_down = k >= 20 + delay;
            dac += moving_down ? -4 : 4;
            records.push_back(record(k, false, early, dac));
        }
        near(decision_delay_cycles(records), delay, 0, "decision delay of " + std::to_string(delay));
    }
    std::vector<CycleRecord> still;
    for (unsigned k = 0; k < 40; ++k) still.push_back(record(k, false, k % 2, 2000));
    refused([&] { decision_delay_cycles(still); }, "no visible DAC movement refused");
}

void test_model_error() {
    std::printf("test: model error\n");
    std::vector<double> transistor = {500, 300, 150, 60, 10};
    near(phase_error_pct({510, 240, 170, 60, 10}, transistor, 500), 12.0, 1e-9, "largest error known answer");
    near(phase_error_pct({500, 300, 150, 60, -50}, transistor, 500), 12.0, 1e-9, "largest error in the last cycle");
    near(phase_error_pct({440, 300, 150, 60, 10}, transistor, 500), 12.0, 1e-9, "largest error in the first cycle");
    near(phase_error_pct({-500, -300, -150, -60, -10}, transistor, 500), 200.0, 1e-9, "swapped sign caught");
    near(phase_error_pct({510, 240, 170, 60, 10}, transistor, -500), 12.0, 1e-9, "negative step");
    refused([&] { phase_error_pct({500, 300}, transistor, 500); }, "short model trajectory refused");
    refused([&] { phase_error_pct({}, {}, 500); }, "empty trajectory refused");
    refused([&] { phase_error_pct(transistor, transistor, 0); }, "zero step refused");
    refused([&] { phase_error_pct({500, NAN, 150, 60, 10}, transistor, 500); }, "offset not finite refused");

    // Correction per cycle: changes of -200, -150, -90 and -50 ps
    near(correction_error_pct(transistor, transistor), 0.0, 1e-12, "same trajectory reads zero");
    near(correction_error_pct({500, 320, 150, 60, 10}, transistor), 10.0, 1e-9, "correction known answer");
    near(correction_error_pct({500, 100, -200, -380, -480}, transistor), 100.0, 1e-9, "doubled correction caught");

    // A reference moved 50 ps later at cycle 3 takes 50 ps off both trajectories there
    std::vector<double> stepped = {20, 16, 12.8, -39.76, -31.808};
    near(correction_error_pct(stepped, stepped, 3, 50), 0.0, 1e-12, "reference step alone reads zero");
    near(correction_error_pct({20, 16, 12.8, -37.76, -30.208}, stepped, 3, 50), 2 / 7.952 * 100, 1e-9,
         "reference step taken out of the normaliser");
    refused([&] { correction_error_pct({1, 1, 1}, {1, 1, 1}); }, "flat transistor trajectory refused");
    refused([&] { correction_error_pct({1}, {1}); }, "one offset refused");
}

void test_step_start(const std::string& folder) {
    std::printf("test: transistor start file\n");
    std::string path = folder + "/start.txt";
    std::ofstream(path) << "band = 12\ncode = 2100\nkv = 7\nn = 16\ngear = 2\nstep_ps = 500\n"
                           "offsets_ps = 500 320.5 -12 4\n";
    StepStart start = read_step_start(path);
    check(start.band == 12 && start.code == 2100 && start.kv == 7 && start.n == 16 && start.gear == 2,
          "start codes read");
    check(start.offsets_ps.size() == 4 && start.offsets_ps[2] == -12, "start offsets read");
    check(start.start == StartState::acquire && start.ref_step_cycle < 0 && start.pump_held_cycles == 0 &&
              start.label.empty(),
          "old form reads as an acquire start without a reference step");
    near(start.larger_step_ps(), 500, 0, "larger step of the old form");
    check(start.code_offset == 0, "no code_offset reads as none");

    std::ofstream(path) << "band = 12\ncode = 2060\ncode_offset = -40\nkv = 7\nn = 16\ngear = 2\nstep_ps = 500\n"
                           "offsets_ps = 500 320.5 -12 4\n";
    check(read_step_start(path).code_offset == -40, "negative code_offset read");
    check(!read_step_start(path).anchored(), "no lock_code reads as unanchored");
    std::ofstream(path) << "band = 12\ncode = 2060\nlock_code = 2058.44\nkv = 7\nn = 16\ngear = 2\nstep_ps = 500\n"
                           "offsets_ps = 500 320.5 -12 4\n";
    check(read_step_start(path).anchored() && read_step_start(path).lock_code == 2058.44, "lock_code read");

    std::ofstream(path) << "label = check\nband = 12\ncode = 2100\nkv = 7\nn = 16\ngear = 8\nstart = track\n"
                           "step_ps = -18.5\nref_step_cycle = 7\nref_step_ps = -50\npump_held_cycles = 3\n"
                           "offsets_ps = -18 -18.5 -18.2 -18 -18.1 -18 -18.3 31.7 24 19\n";
    start = read_step_start(path);
    check(start.start == StartState::track && start.ref_step_cycle == 7 && start.ref_step_ps == -50 &&
              start.pump_held_cycles == 3 && start.label == "check",
          "track start with a reference step read");
    near(start.larger_step_ps(), 50, 0, "larger step is the reference step");

    auto garbled = [&](const std::string& text, const std::string& what) {
        std::ofstream(path) << text;
        refused([&] { read_step_start(path); }, what);
    };
    std::string base = "band = 12\ncode = 2100\nkv = 7\nn = 16\ngear = 2\nstep_ps = 500\n";
    garbled(base, "missing offsets refused");
    garbled(base + "offsets_ps = 500 3x0\n", "garbled offset refused");
    garbled(replace(base, "band = 12", "band = 40") + "offsets_ps = 500 300\n", "band out of range refused");
    garbled(replace(base, "step_ps = 500", "step_ps = 500 ps") + "offsets_ps = 500 300\n", "extra text refused");
    garbled(base + "start = hold\noffsets_ps = 500 300\n", "unknown start state refused");
    garbled(base + "ref_step_cycle = 1\noffsets_ps = 500 300\n", "reference step without its size refused");
    garbled(base + "ref_step_cycle = 2\nref_step_ps = 50\noffsets_ps = 500 300\n",
            "reference step after the offsets refused");
    garbled(base + "pump_held_cycles = 2\noffsets_ps = 500 300\n", "pump held over every offset refused");
    garbled(base + "step_ps = 400\noffsets_ps = 500 300\n", "key given twice refused");
    garbled(base + "code_offset = 2.5\noffsets_ps = 500 300\n", "fractional code_offset refused");
    garbled(base + "code_offset = 5000\noffsets_ps = 500 300\n", "code_offset beyond the DAC refused");
    garbled(base + "lock_code = -1\noffsets_ps = 500 300\n", "lock_code outside the DAC refused");
    refused([&] { read_step_start(folder + "/none.txt"); }, "missing file refused");
}

// Band nearest N f_ref at mid code, fast node at the mid-rail
unsigned nearest_band(const Tables& tables, unsigned kv, unsigned n) {
    unsigned best = 0;
    auto miss = [&](unsigned band) {
        return std::abs(ring_frequency(tables, band, dac_mid, tables.vmid_v, kv, tables.temperature_c) -
                        n * tables.f_ref_hz);
    };
    for (unsigned band = 1; band < band_count; ++band)
        if (miss(band) < miss(best)) best = band;
    return best;
}

Tables scaled_pump(Tables tables, double factor) {
    for (auto* column : {&tables.pump.up_a, &tables.pump.down_a, &tables.pump.net_charge_c})
        for (double& value : *column) value *= factor;
    return tables;
}

double compare_error(const Tables& tables, const StepStart& reference, unsigned code) {
    Trajectory model = compare_trajectory(tables, reference, code, 7);
    double phase = phase_error_pct(model.offsets_ps, reference.offsets_ps, reference.larger_step_ps());
    double correction =
        correction_error_pct(model.offsets_ps, reference.offsets_ps, reference.ref_step_cycle, reference.ref_step_ps);
    return std::max(phase, correction);
}

// The comparison reads a loop gain off by a factor of 2 against a trajectory of the model itself
void test_comparison() {
    std::printf("test: comparison against a model trajectory\n");
    Tables tables = nominal_tables();
    StepStart settling;
    settling.label = "settling";
    settling.kv = 7;
    settling.band = nearest_band(tables, settling.kv, 16);
    settling.gear = 2;
    settling.step_ps = 500;
    settling.offsets_ps.assign(120, 0.0);
    unsigned code = model_lock_code(tables, settling.band, settling.kv, settling.n);
    settling.code = code;
    settling.offsets_ps = compare_trajectory(tables, settling, code, 7).offsets_ps;
    near(settling.offsets_ps[0], 500, 2, "settling reference starts at the step");
    check(std::abs(settling.offsets_ps.back()) < 100, "settling reference comes back from the step");

    StepStart check_start = settling;
    check_start.label = "check";
    check_start.start = StartState::track;
    check_start.gear = 8;
    check_start.step_ps = 0;
    check_start.pump_held_cycles = 3;
    check_start.ref_step_cycle = 7;
    check_start.ref_step_ps = 50;
    check_start.offsets_ps.assign(17, 0.0);
    check_start.offsets_ps = compare_trajectory(tables, check_start, code, 7).offsets_ps;
    near(check_start.offsets_ps[7] - check_start.offsets_ps[6], -50, 5, "check reference steps 50 ps later");

    for (const StepStart* reference : {&settling, &check_start}) {
        double same = compare_error(tables, *reference, code);
        double doubled = compare_error(scaled_pump(tables, 2.0), *reference, code);
        double halved = compare_error(scaled_pump(tables, 0.5), *reference, code);
        std::printf("  %s: %.3g %% with the same tables, %.1f %% with the pump doubled, %.1f %% halved\n",
                    reference->label.c_str(), same, doubled, halved);
        check(same < 1, reference->label + ": the model against its own trajectory reads near zero");
        check(doubled > 20, reference->label + ": a doubled pump table reads over 20 %");
        check(halved > 20, reference->label + ": a halved pump table reads over 20 %");
    }

    // Preset the DAC away from the lock code and check that the offset reaches the model's start
    StepStart preset = settling;
    preset.code_offset = 40;
    preset.code = code + 40;
    unsigned moved = model_start_code(tables, preset);
    check(moved == code + 40, "code_offset moves the model's start code");
    preset.offsets_ps.assign(120, 0.0);
    preset.offsets_ps = compare_trajectory(tables, preset, moved, 7).offsets_ps;
    double own = compare_error(tables, preset, model_start_code(tables, preset));
    double unmoved = compare_error(tables, preset, code);
    std::printf("  preset 40 codes away: %.3g %% from the moved start, %.1f %% from the lock code\n", own, unmoved);
    check(own < 1, "preset start against its own trajectory reads near zero");
    check(unmoved > 20, "preset start run from the lock code reads over 20 %");
    // Anchor on a fractional lock code: a ring 0.3 % fast started one code above its own lock
    Tables fast = tables;
    for (auto& ring : fast.ring)
        for (double& band : ring.band_hz) band *= 1.003;
    double target = settling.n * fast.f_ref_hz;
    double below = 0, above = dac_top;
    for (int step = 0; step < 60; ++step) {
        double middle = 0.5 * (below + above);
        bool over = ring_frequency(fast, settling.band, middle, fast.vmid_v, settling.kv, fast.temperature_c) > target;
        (over ? above : below) = middle;
    }
    StepStart anchored = settling;
    anchored.code = model_lock_code(fast, settling.band, settling.kv, settling.n) + 1;
    anchored.offsets_ps.assign(120, 0.0);
    anchored.offsets_ps = compare_trajectory(fast, anchored, anchored.code, 7).offsets_ps;
    anchored.lock_code = 0.5 * (below + above);
    check(model_start_code(tables, anchored) == anchored.code, "anchored start at the run's own code");
    Tables scaled = anchored_tables(tables, anchored);
    near(ring_frequency(scaled, settling.band, anchored.lock_code, scaled.vmid_v, settling.kv, scaled.temperature_c),
         target, 1e-3, "anchored ring at N f_ref at the lock code");
    double matched = compare_error(scaled, anchored, anchored.code);
    std::printf("  ring 0.3 %% fast, started one code above its lock: %.3g %% anchored on its lock code\n", matched);
    check(matched < 1, "anchored start against a faster ring's trajectory reads near zero");

    StepStart low = preset, high = preset;
    low.code_offset = -int(dac_top);
    high.code_offset = int(dac_top);
    check(model_start_code(tables, low) == 0 && model_start_code(tables, high) == dac_top,
          "code_offset kept within the DAC");
}

void test_tables(const std::string& base) {
    std::printf("test: tables\n");
    Tables tables = load_tables(write_tables(base + "/good"));
    check(tables.ring.size() == 2 && tables.pump.vfast_v.size() == 2, "good tables load");
    std::string five = write_tables(base + "/five", [](auto&, auto&, auto& r) {
        r = replace(r, "kv 0 0.75 0.85 0.9 1 1.05 1.15", "kv 0 0.75 0.85 0.86 0.95 0.9 1 0.94 1.05 1.05 1.15");
    });
    check(load_tables(five).ring[0].fast_v[0].size() == 5, "five-point kv row loads");

    // Ring law: known answers at the table points and halfway between the temperatures
    near(tables.ring[0].frequency(3, dac_mid, 0.9, 0), 1.1 * 660e6, 1, "band at mid code and mid-rail");
    near(tables.ring[0].frequency(3, 0, 0.9, 0), 0.8 * 1.1 * 660e6, 1, "DAC ratio at code 0");
    near(tables.ring[0].gain(3, dac_mid, 0.9, 0), 1.1 * 660e6, 1e3, "Kv of the low kv code");
    near(tables.ring[0].gain(3, dac_mid, 0.9, 15), 2.0 * 1.1 * 660e6, 1e3, "Kv of the high kv code");
    near(ring_frequency(tables, 3, dac_mid, 0.9, 0, 42.5), 660e6, 1, "temperature halfway");
    near(ring_frequency(tables, 3, dac_mid, 1.05, 0, 125), 0.9 * 660e6 * 1.15, 1, "fast node at the top");
    near(ring_gain(tables, 3, dac_mid, 0, -40), 1.1 * 660e6, 1e3, "ring gain at the mid-rail");
    check(ring_gain(tables, 3, dac_mid, 15, 27) > ring_gain(tables, 3, dac_mid, 0, 27), "Kv rises with the code");
    near(pump_current(tables), 100e-6, 1e-12, "pump current");
    near(tables.drift(0.5e-6), -0.001, 1e-12, "drift between table points");
    near(tables.drift(1e-3), 0.001, 1e-12, "drift held after the table");

    // Garbled tables, each refused
    struct Edit {
        const char* what;
        std::function<void(std::string&, std::string&, std::string&)> edit;
    };
    std::vector<Edit> edits = {
        {"missing band refused", [](auto&, auto&, auto& r) { r = replace(r, "band 5 ", "# band 5 "); }},
        {"band given twice refused", [](auto&, auto&, auto& r) { r = replace(r, "band 5 ", "band 6 "); }},
        {"unknown row refused", [](auto&, auto&, auto& r) { r = replace(r, "dac 2048 1\n", "dak 2048 1\n"); }},
        {"DAC ratio falling refused", [](auto&, auto&, auto& r) { r = replace(r, "dac 4095 1.2", "dac 4095 0.9"); }},
        {"DAC codes short of the top refused",
         [](auto&, auto&, auto& r) { r = replace(r, "dac 4095 1.2", "dac 4000 1.2"); }},
        {"kv law falling refused", [](auto&, auto&, auto& r) { r = replace(r, "1.05 1.15", "1.05 0.95"); }},
        {"kv point without its ratio refused", [](auto&, auto&, auto& r) { r = replace(r, "1.05 1.15", "1.05"); }},
        {"word in a number refused", [](auto& b, auto&, auto&) { b = replace(b, "r_ohm = 1500", "r_ohm = 15OO"); }},
        {"missing key refused", [](auto& b, auto&, auto&) { b = replace(b, "c2_f = 1e-12\n", ""); }},
        {"value out of range refused", [](auto& b, auto&, auto&) { b = replace(b, "vmid_v = 0.9", "vmid_v = 9"); }},
        {"short pump row refused", [](auto&, auto& p, auto&) { p = replace(p, "1.05 100e-6 100e-6 0", "1.05 1e-4"); }},
        {"pump points not rising refused", [](auto&, auto& p, auto&) { p = replace(p, "1.05 100e-6", "0.7 100e-6"); }},
        {"empty ring table refused", [](auto&, auto&, auto& r) { r = "# nothing\n"; }},
    };
    int index = 0;
    for (const auto& edit : edits)
        refused([&] { load_tables(write_tables(base + "/bad" + std::to_string(index++), edit.edit)); }, edit.what);
    refused([&] { load_tables(base + "/absent"); }, "missing folder refused");
}

// Fast-node law through five points of a saturating curve, and between kv codes
void test_fast_law() {
    std::printf("test: fast-node law\n");
    auto curve = [](double vfast, double scale) { return 1 + scale * 0.4 * std::tanh((vfast - 0.9) / 0.2); };
    RingTable table;
    table.kv_codes = {0, 15};
    for (double scale : {1.0, 4.0}) {
        std::vector<double> volts = {0.75, 0.86, 0.9, 0.94, 1.05}, ratios;
        for (double v : volts) ratios.push_back(curve(v, scale));
        table.fast_v.push_back(volts);
        table.fast_ratios.push_back(ratios);
    }
    const FastLaw& low = table.fast_law(0);
    bool through = true;
    for (std::size_t i = 0; i < low.volts.size(); ++i)
        through = through && std::abs(low.deviation(low.volts[i]) + 1 - table.fast_ratios[0][i]) < 1e-12;
    check(through, "law goes through every measured point");
    bool rising = true;
    for (double v = 0.75; v < 1.05; v += 0.001) rising = rising && low.deviation(v + 0.001) > low.deviation(v);
    check(rising, "law rises between the points");
    near(low.slope(0.9), (curve(0.94, 1) - curve(0.86, 1)) / 0.08, 1e-9, "slope at rest from the inner points");
    near(low.slope(0.9), 2.0, 0.04, "slope at rest within 2 % of the curve's own");

    // Three points give the parabola through them
    RingTable three;
    three.kv_codes = {0};
    three.fast_v = {{0.75, 0.9, 1.05}};
    three.fast_ratios = {{curve(0.75, 1), 1.0, curve(1.05, 1)}};
    const FastLaw& parabola = three.fast_law(0);
    near(parabola.slope(0.9), (curve(1.05, 1) - curve(0.75, 1)) / 0.3, 1e-9, "three points: slope of the chord");
    near(parabola.deviation(0.8), parabola.slope(0.9) * -0.1, 1e-9, "three points: parabola between them");
    std::printf("  rest slope %.3f /V from five points, %.3f /V from three, 2.000 /V on the curve\n",
                low.slope(0.9), parabola.slope(0.9));

    // Deviations scaled by 4 from code 0 to 15 scale by 4^(7/15) at code 7
    double factor = std::pow(4.0, 7.0 / 15.0);
    const FastLaw& middle = table.fast_law(7);
    near(middle.deviation(0.8), factor * low.deviation(0.8), 1e-6, "code between: deviation scaled geometrically");
    near(middle.slope(0.9), factor * low.slope(0.9), 1e-6, "code between: slope at rest scaled geometrically");
}

// Plant known answers with the pump off: phase error per cycle and the sampler's sign
void test_plant(const std::string& base) {
    std::printf("test: plant phase and decisions\n");
    Tables tables = load_tables(base + "/good");
    for (double offset : {-1e-3, 1e-3}) {
        Plant plant(tables, 125, 1);
        Controls controls;
        controls.bias_enable = controls.ring_enable = true;
        controls.settle = controls.counter_reset = false;
        controls.s = 2;
        controls.band = 16;
        controls.dac = dac_mid;
        plant.preset(controls, tables.vmid_v);

        // Run the ring at N f_ref (1 + offset) from a zero start
        double rest = plant.ring_frequency_hz();
        plant.step_frequency(16 * tables.f_ref_hz * (1 + offset) - rest);
        plant.set_phase(0);
        Inputs inputs;
        std::vector<double> errors;
        std::vector<bool> decisions;
        bool was_high = false;
        while (errors.size() < 12) {
            plant.advance(inputs);
            if (was_high && !inputs.ref) {
                errors.push_back(plant.phase_error_s());
                decisions.push_back(inputs.early);
            }
            was_high = inputs.ref;
        }
        double slope = (errors[10] - errors[2]) / 8;
        near(slope, -offset / (1 + offset) / tables.f_ref_hz, 0.05e-12,
             offset > 0 ? "fast ring: fb earlier by 16 ps a cycle" : "slow ring: fb later by 16 ps a cycle");
        check(decisions[6] == (offset > 0), offset > 0 ? "fast ring decided early" : "slow ring decided late");
    }
}

}  // namespace

int main() {
    char pattern[] = "/tmp/recoda_model_test_XXXXXX";
    if (!mkdtemp(pattern)) {
        std::printf("FAIL: no scratch folder\n");
        return 1;
    }
    std::string base = pattern;
    try {
        test_bandwidth();
        test_lock_time();
        test_decision_delay();
        test_model_error();
        test_step_start(base);
        test_tables(base);
        test_plant(base);
        test_fast_law();
        test_comparison();
    } catch (const std::exception& error) {
        std::printf("FAIL: unexpected error: %s\n", error.what());
        ++failed;
    }
    if (std::system(("rm -rf " + base).c_str()) != 0) std::printf("note: %s left behind\n", base.c_str());
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
