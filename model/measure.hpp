// Recoda model measurements
#pragma once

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

// Largest model-minus-transistor phase error over the size of the step, in %
double model_error_pct(const std::vector<double>& model_ps, const std::vector<double>& transistor_ps,
                       double step_ps);

// Transistor trajectory for the comparison: key = value lines and one offsets line
struct StepStart {
    unsigned band = 0, code = 0, kv = 0, n = 16, gear = 0;
    double step_ps = 0;
    std::vector<double> offsets_ps;
};
StepStart read_step_start(const std::string& path);

}  // namespace recoda
