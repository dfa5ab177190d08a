// Recoda model against a transistor run

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "measure.hpp"
#include "registers.hpp"

namespace recoda {

unsigned model_lock_code(const Tables& tables, unsigned band, unsigned kv, unsigned n) {
    double target = n * tables.f_ref_hz;
    auto miss = [&](unsigned code) {
        return std::abs(ring_frequency(tables, band, code, tables.vmid_v, kv, tables.temperature_c) - target);
    };
    unsigned best = 0;
    for (unsigned code = 1; code <= dac_top; ++code)
        if (miss(code) < miss(best)) best = code;
    return best;
}

unsigned model_start_code(const Tables& tables, const StepStart& start) {
    if (start.anchored()) return start.code;
    int code = int(model_lock_code(tables, start.band, start.kv, start.n)) + start.code_offset;
    return unsigned(std::clamp(code, 0, int(dac_top)));
}

Tables anchored_tables(const Tables& tables, const StepStart& start) {
    if (!start.anchored()) return tables;
    double at_lock =
        ring_frequency(tables, start.band, start.lock_code, tables.vmid_v, start.kv, tables.temperature_c);
    Tables scaled = tables;
    for (auto& ring : scaled.ring)
        for (double& band : ring.band_hz) band *= start.n * tables.f_ref_hz / at_lock;
    return scaled;
}

Trajectory compare_trajectory(const Tables& tables, const StepStart& start, unsigned code, std::uint64_t seed,
                              bool trace) {
    Loop loop(tables, tables.temperature_c, seed);

    // Preset the plant on the start's codes and let the controller load the same
    Controls preset;
    preset.bias_enable = preset.ring_enable = true;
    preset.settle = false;
    preset.counter_reset = false;
    preset.s = start.n - modulus_base;
    preset.band = start.band;
    preset.kv = start.kv;
    preset.dac = code;
    loop.plant().preset(preset, tables.vmid_v);
    loop.run_cycles(4);
    unsigned state = start.start == StartState::track ? registers::start_track : registers::start_acquire;
    registers::preset_start(loop, start.n, start.band, start.kv, code, start.gear, state);

    // Record from the first reference edge, releasing the pump and stepping the reference on their cycles
    Trajectory result;
    bool stepped = false;
    loop.on_cycle = [&](const CycleRecord& record) {
        if (trace)
            std::printf("trace: cycle %u band %u kv %u dac %u f %.6g vfast %.4f error %.1f ps pump %d\n",
                        record.cycle, record.band, record.kv, record.dac, record.frequency_hz, record.vfast_v,
                        record.phase_error_s * 1e12, int(loop.controls().pump_enable));
        if (!stepped) return;
        result.offsets_ps.push_back(record.phase_error_s * 1e12);
        result.records.push_back(record);
        int next = int(result.offsets_ps.size());
        if (next == int(start.pump_held_cycles)) loop.plant().hold_pump(false);
        if (next == start.ref_step_cycle) loop.plant().set_reference_offset(start.ref_step_ps * 1e-12);
    };

    // Wait for the pump to come on, then place the step on the next reference edge
    loop.enable(true);
    for (unsigned waited = 0; !loop.controls().pump_enable && waited < 1024; ++waited) loop.run_cycles(1);
    if (!loop.controls().pump_enable) throw std::runtime_error("compare: the preset start never enabled the pump");
    loop.plant().preset(loop.controls(), tables.vmid_v);
    loop.plant().hold_pump(start.pump_held_cycles > 0);
    loop.plant().set_phase(start.step_ps * 1e-12);
    stepped = true;
    loop.run_cycles(unsigned(start.offsets_ps.size()) + 1);
    loop.on_cycle = nullptr;
    result.offsets_ps.resize(start.offsets_ps.size());
    result.records.resize(start.offsets_ps.size());
    return result;
}

}  // namespace recoda
