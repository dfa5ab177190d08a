// Recoda model measurements
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "loop.hpp"

namespace recoda {

// Proportional-path bandwidth Kv Icp R / N / 2 pi, in Hz
double bandwidth_hz(double kv_hz_per_v, double icp_a, double r_ohm, unsigned n);

// Time of the first cycle with lock asserted after start_s, or a negative value if none
double lock_time_s(const std::vector<CycleRecord>& records, double start_s);

// Losses of lock and new searches, counted as lock falling and calibration failure rising
struct UnlockCount {
    unsigned lock_losses = 0, searches = 0, failures = 0;
    unsigned total() const { return lock_losses + searches + failures; }
};
class UnlockCounter {
public:
    void add(const CycleRecord& record, bool pump_enabled);
    const UnlockCount& count() const { return tally; }

private:
    UnlockCount tally;
    bool started = false, lock = false, pump = false, failed = false;
};

// Cycles from a reversal of the early decision to the reversal of the DAC's movement
double decision_delay_cycles(const std::vector<CycleRecord>& records);

// Largest model-minus-transistor offset over the larger step, in %
double phase_error_pct(const std::vector<double>& model_ps, const std::vector<double>& transistor_ps,
                       double scale_ps);

// Largest error of the loop's own correction per cycle over the largest transistor correction, in %
// The reference step, where there is one, is taken out of the change at its cycle in both trajectories.
double correction_error_pct(const std::vector<double>& model_ps, const std::vector<double>& transistor_ps,
                            int ref_step_cycle = -1, double ref_step_ps = 0);

// Transistor run for the comparison: key = value lines and one offsets line
enum class StartState { acquire, track };
struct StepStart {
    std::string label;
    unsigned band = 0, code = 0, kv = 0, n = 16, gear = 0;
    int code_offset = 0;
    double lock_code = -1;
    StartState start = StartState::acquire;
    double step_ps = 0;
    int ref_step_cycle = -1;
    double ref_step_ps = 0;
    unsigned pump_held_cycles = 0;
    std::vector<double> offsets_ps;

    double larger_step_ps() const;
    bool anchored() const { return lock_code >= 0; }
};
StepStart read_step_start(const std::string& path);

// DAC code at which the tables' ring runs nearest N f_ref, fast node at the mid-rail
unsigned model_lock_code(const Tables& tables, unsigned band, unsigned kv, unsigned n);

// Model's start code: the transistor's own code for an anchored start, otherwise the model's lock code moved
// by the start's DAC preset offset, kept within the DAC
unsigned model_start_code(const Tables& tables, const StepStart& start);

// Ring tables scaled so that the ring runs at N f_ref at the transistor run's lock code with the fast node at
// the mid-rail, or the tables themselves for a start without one
Tables anchored_tables(const Tables& tables, const StepStart& start);

// Model trajectory from the transistor run's start, one offset a cycle from the first reference edge
struct Trajectory {
    std::vector<double> offsets_ps;
    std::vector<CycleRecord> records;
};
Trajectory compare_trajectory(const Tables& tables, const StepStart& start, unsigned code, std::uint64_t seed,
                              bool trace = false);

}  // namespace recoda
