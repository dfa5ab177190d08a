// Recoda loop plant

#include "plant.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <queue>
#include <random>
#include <stdexcept>

namespace recoda {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double two_pi = 6.283185307179586;
constexpr double pump_step_s = 50e-12;
constexpr double quiet_step_s = 2e-9;

enum class Happening { up_on, dn_on, pfd_reset, sampler_decide, early_out, window_fb, window_ref, fb_in_time,
                       ref_in_time, fb_edge };

struct Event {
    double time;
    Happening what;
    bool level;
    unsigned long serial;
    bool operator>(const Event& other) const {
        return time != other.time ? time > other.time : serial > other.serial;
    }
};

// Continuous state between events
struct Dynamics {
    double now = 0, vfast = 0.9, slow = dac_mid, phase = 0, frequency = 0;
};

// Ring law at the present band, kv and temperature, one term a ring table
struct RingTerm {
    const RingTable* table;
    double scale;
    const FastLaw* law;
};

}  // namespace

struct Plant::State {
    Tables tables;
    double temperature;
    std::mt19937_64 random;
    std::normal_distribution<double> normal{0.0, 1.0};
    double jitter_rms = 0;

    Controls controls;
    Dynamics state;
    std::vector<RingTerm> terms;
    double tau_fast, tau_slow;

    // Events in time order
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;
    unsigned long serial = 0;

    // Reference: rising edges at origin + k T, falling edges half a period later
    double ref_period, ref_origin = 0;
    long ref_index = 0;
    bool ref_next_rise = true, ref_level = false, ref_stopped = false;
    double last_ref_rise = -never;

    // Ring and bias
    bool dead = false, warm = false, biased = false, filters_open = false;
    double bias_time = 0, open_time = 0;
    double step_hz = 0, band_scale = 1, dac_scale = 1;

    // Divider: the counter's own state leads fb by the divider delay
    bool counting = false, divider_high = false, fb_level = false;
    double rise_phase = 0, fall_phase = 0;
    unsigned modulus = 16;
    std::array<double, 4> fb_history_time{};
    std::array<bool, 4> fb_history_level{};
    unsigned fb_history_count = 0;
    unsigned long fb_count = 0;
    double last_fb_rise = -never;

    // PFD, sampler and window
    bool up = false, dn = false, reset_pending = false;
    double pump_change = 0;
    bool early = false, fb_in_time = true, ref_in_time = true, hold = false;
    bool pump_held = false, held_early = false;

    // Phase error of the last reference edge
    double phase_error = 0;
    bool waiting_fb = false;

    void schedule(double time, Happening what, bool level = false) {
        events.push(Event{time, what, level, serial++});
    }

    // Rebuild the ring law after a change of band, kv or temperature
    void refresh_ring() {
        auto weights = temperature_weights(tables, temperature);
        terms.clear();
        for (std::size_t i = 0; i < weights.size(); ++i) {
            const RingTable& table = tables.ring[i];
            double scale = weights[i] * table.band_hz[controls.band] * band_scale;
            if (scale != 0) terms.push_back({&table, scale, &table.fast_law(controls.kv)});
        }
    }

    bool running() const { return !dead && controls.ring_enable && biased; }

    // f(band, code, vfast, kv, temperature) with the start-up and drift of the bias
    double frequency(double now, double vfast, double slow) const {
        if (!running()) return 0;
        double sum = 0;
        for (const auto& term : terms) {
            double ratio = 1 + dac_scale * (term.table->dac_ratio(slow) - 1);
            sum += term.scale * ratio * (1 + term.law->deviation(vfast));
        }
        if (!warm) {
            // Skip the start-up factor once it rounds to one, because exp() takes a slow path on underflow
            double settle_tau = tables.startup_settle_s / std::log(100.0);
            if (settle_tau > 0 && now - bias_time < 40 * settle_tau)
                sum *= 1 - std::exp(-(now - bias_time) / settle_tau);
            if (filters_open) sum *= 1 + tables.drift(now - open_time);
        }
        return std::max(sum + step_hz, 0.0);
    }

    // Pump current into the fast node
    double pump_current(double vfast) const {
        if (!controls.pump_enable || pump_held) return 0;
        bool pushing = controls.force_up || (up && !controls.force_dn);
        bool pulling = controls.force_dn || (dn && !controls.force_up);
        if (pushing && pulling) return tables.pump.net_charge(vfast) / tables.pfd_reset_s;
        if (pushing) return tables.pump.up(vfast);
        if (pulling) return -tables.pump.down(vfast);
        return 0;
    }

    // Advance the fast node, slow node and ring phase by dt
    Dynamics integrate(const Dynamics& from, double dt) const {
        double current = pump_current(from.vfast);
        double settled = tables.vmid_v + current * tables.r_ohm;
        auto fast_at = [&](double t) { return settled + (from.vfast - settled) * std::exp(-t / tau_fast); };
        auto slow_at = [&](double t) { return controls.dac + (from.slow - controls.dac) * std::exp(-t / tau_slow); };
        Dynamics to = from;
        double middle = frequency(from.now + dt / 2, fast_at(dt / 2), slow_at(dt / 2));
        to.now = from.now + dt;
        to.vfast = fast_at(dt);
        to.slow = slow_at(dt);
        to.frequency = frequency(to.now, to.vfast, to.slow);
        to.phase = from.phase + dt / 6 * (from.frequency + 4 * middle + to.frequency);
        return to;
    }

    double step_length() const {
        if (pump_current(state.vfast) != 0) return pump_step_s;
        return std::clamp(0.5 * (state.now - pump_change), pump_step_s, quiet_step_s);
    }

    double high_cycles() const {
        return tables.fb_high_s[modulus - modulus_base] * tables.divider_clock_hz;
    }

    // Integrate towards a time, stopping early at a divider threshold
    void integrate_to(double until) {
        while (state.now < until) {
            double dt = std::min(step_length(), until - state.now);
            Dynamics trial = integrate(state, dt);
            double threshold = divider_high ? fall_phase : rise_phase;
            if (!counting || trial.phase < threshold) {
                state = trial;
                continue;
            }

            // Land on the threshold and let the counter act
            double share = (threshold - state.phase) / (trial.phase - state.phase);
            state = integrate(state, std::max(share * dt, 0.0));
            state.phase = threshold;
            count_edge();
            return;
        }
    }

    void count_edge() {
        double delay = tables.divider_delay_s;
        if (!divider_high) {
            divider_high = true;
            fall_phase = rise_phase + high_cycles();
            modulus = modulus_base + std::min(controls.s, 4u);
            rise_phase += modulus;
            double jitter = jitter_rms > 0 ? jitter_rms * normal(random) : 0;
            schedule(state.now + std::max(delay + jitter, 0.0), Happening::fb_edge, true);
        } else {
            divider_high = false;
            schedule(state.now + delay, Happening::fb_edge, false);
        }
    }

    double next_ref_time() const {
        if (ref_stopped) return never;
        double rise = ref_origin + ref_index * ref_period;
        return ref_next_rise ? rise : rise + ref_period / 2;
    }

    bool fb_level_at(double time) const {
        bool level = false;
        double latest = -never;
        for (unsigned i = 0; i < fb_history_count; ++i)
            if (fb_history_time[i] <= time && fb_history_time[i] > latest) {
                latest = fb_history_time[i];
                level = fb_history_level[i];
            }
        return latest == -never ? fb_level : level;
    }

    void record_fb(double time, bool level) {
        unsigned slot = fb_history_count < fb_history_time.size() ? fb_history_count++
                                                                  : static_cast<unsigned>(fb_count % 4);
        if (fb_history_count == fb_history_time.size()) {
            auto oldest = std::min_element(fb_history_time.begin(), fb_history_time.end());
            slot = static_cast<unsigned>(oldest - fb_history_time.begin());
        }
        fb_history_time[slot] = time;
        fb_history_level[slot] = level;
    }

    // Drop the PFD's state and its pending transitions
    void clear_pfd() {
        std::vector<Event> kept;
        while (!events.empty()) {
            Event event = events.top();
            events.pop();
            if (event.what != Happening::up_on && event.what != Happening::dn_on && event.what != Happening::pfd_reset)
                kept.push_back(event);
        }
        for (const Event& event : kept) events.push(event);
        up = dn = reset_pending = false;
        pump_change = state.now;
    }

    void pfd_change() {
        pump_change = state.now;
        if (up && dn && !reset_pending) {
            reset_pending = true;
            schedule(state.now + tables.pfd_reset_s, Happening::pfd_reset);
        }
    }

    void reference_rise() {
        double now = state.now;
        last_ref_rise = now;
        schedule(now + tables.pfd_delay_s, Happening::up_on);
        if (tables.sampler_offset_s >= 0)
            schedule(now + tables.sampler_offset_s, Happening::sampler_decide);
        else
            decide(fb_level_at(now + tables.sampler_offset_s));
        schedule(now + tables.window_threshold_s, Happening::window_fb);

        // Pair with the nearest fb edge
        if (now - last_fb_rise < ref_period / 2) {
            phase_error = last_fb_rise - now;
            waiting_fb = false;
        } else {
            waiting_fb = true;
        }
    }

    void feedback_rise() {
        double now = state.now;
        last_fb_rise = now;
        ++fb_count;
        schedule(now + tables.pfd_delay_s, Happening::dn_on);
        schedule(now + tables.window_threshold_s, Happening::window_ref);
        if (waiting_fb && now - last_ref_rise < ref_period / 2) {
            phase_error = now - last_ref_rise;
            waiting_fb = false;
        }
    }

    void decide(bool fb_high) {
        if (pump_held) fb_high = held_early = !held_early;
        double at = std::max(last_ref_rise + tables.sampler_delay_s, state.now);
        schedule(at, Happening::early_out, fb_high);
    }

    void handle(const Event& event) {
        double window_out = state.now + tables.window_delay_s;
        switch (event.what) {
            case Happening::up_on: up = true; pfd_change(); break;
            case Happening::dn_on: dn = true; pfd_change(); break;
            case Happening::pfd_reset:
                up = dn = false;
                reset_pending = false;
                pump_change = state.now;
                break;
            case Happening::sampler_decide: decide(fb_level); break;
            case Happening::early_out: early = event.level; break;
            case Happening::window_fb: schedule(window_out, Happening::fb_in_time, fb_level); break;
            case Happening::window_ref: schedule(window_out, Happening::ref_in_time, ref_level); break;
            case Happening::fb_in_time: fb_in_time = event.level; break;
            case Happening::ref_in_time: ref_in_time = event.level; break;
            case Happening::fb_edge: break;
        }
    }
};

Plant::Plant(const Tables& tables, double temperature_c, std::uint64_t seed) : state(std::make_unique<State>()) {
    State& s = *state;
    if (tables.ring.empty() || tables.pump.vfast_v.empty()) throw std::invalid_argument("plant: empty tables");
    s.tables = tables;
    s.temperature = temperature_c;
    s.random.seed(seed);
    s.ref_period = 1.0 / tables.f_ref_hz;
    s.tau_fast = tables.r_ohm * tables.c2_f;
    s.tau_slow = 1.0 / (two_pi * tables.slow_pole_hz);
    s.state.vfast = tables.vmid_v;
    s.state.slow = s.controls.dac;
    s.refresh_ring();
}

Plant::~Plant() = default;
Plant::Plant(Plant&&) noexcept = default;
Plant& Plant::operator=(Plant&&) noexcept = default;

double Plant::advance(Inputs& inputs) {
    State& s = *state;
    double give_up = s.state.now + 4 * s.ref_period;
    while (true) {
        double ref_time = s.next_ref_time();
        double event_time = s.events.empty() ? never : s.events.top().time;
        double target = std::min({ref_time, event_time, give_up});
        s.integrate_to(target);
        if (s.state.now < target) continue;

        // Internal and fb events first, so a tie with a reference edge sees them done
        if (!s.events.empty() && s.events.top().time <= s.state.now) {
            Event event = s.events.top();
            s.events.pop();
            if (event.what != Happening::fb_edge) {
                s.handle(event);
                continue;
            }
            s.fb_level = event.level;
            s.record_fb(s.state.now, event.level);
            if (event.level) s.feedback_rise();
            break;
        }
        if (ref_time <= s.state.now) {
            s.ref_level = s.ref_next_rise;
            if (s.ref_next_rise) {
                s.reference_rise();
            } else {
                ++s.ref_index;
            }
            s.ref_next_rise = !s.ref_next_rise;
            break;
        }
        if (s.state.now >= give_up) break;
    }
    inputs.ref = s.ref_level;
    inputs.fb = s.fb_level;
    inputs.early = s.early;
    inputs.flag = s.hold || (!s.pump_held && !(s.fb_in_time && s.ref_in_time));
    return s.state.now;
}

void Plant::apply(const Controls& controls) {
    State& s = *state;
    Controls before = s.controls;
    Controls next = controls;
    next.s = std::min(next.s, 4u);
    next.band = std::min(next.band, band_count - 1);
    next.kv = std::min(next.kv, kv_count - 1);
    next.dac = std::min(next.dac, dac_top);
    s.controls = next;
    double now = s.state.now;

    // Bias start and filter opening
    if (next.bias_enable && !s.biased) {
        s.biased = true;
        s.bias_time = now;
    }
    if (!next.bias_enable) s.biased = false;
    if (!next.settle && before.settle) {
        s.filters_open = true;
        s.open_time = now;
    }
    if (next.settle) s.filters_open = false;

    // Divider reset and release
    if (next.counter_reset && s.counting) {
        s.counting = false;
        if (s.divider_high) {
            s.divider_high = false;
            s.schedule(now + s.tables.divider_delay_s, Happening::fb_edge, false);
        }
    }
    if (!next.counter_reset && !s.counting) {
        s.counting = true;
        s.modulus = modulus_base + next.s;
        s.rise_phase = s.state.phase + s.modulus;
    }

    // Pump and ring settings
    if (next.pump_enable != before.pump_enable || next.force_up != before.force_up ||
        next.force_dn != before.force_dn)
        s.pump_change = now;
    if (next.band != before.band || next.kv != before.kv) s.refresh_ring();
    s.state.frequency = s.frequency(now, s.state.vfast, s.state.slow);
}

double Plant::phase_error_s() const { return state->phase_error; }
double Plant::ring_frequency_hz() const { return state->state.frequency; }
double Plant::vfast_v() const { return state->state.vfast; }

void Plant::set_temperature(double celsius) {
    state->temperature = celsius;
    state->refresh_ring();
    state->state.frequency = state->frequency(state->state.now, state->state.vfast, state->state.slow);
}

void Plant::kill_ring(bool dead) {
    state->dead = dead;
    state->state.frequency = state->frequency(state->state.now, state->state.vfast, state->state.slow);
}

void Plant::stop_reference(bool stopped) {
    State& s = *state;
    if (s.ref_stopped && !stopped) {
        double now = s.state.now;
        if (s.ref_level) {
            s.ref_origin = now;
            s.ref_index = 0;
            s.ref_next_rise = false;
        } else {
            s.ref_origin = now + s.ref_period / 2;
            s.ref_index = 0;
            s.ref_next_rise = true;
        }
    }
    s.ref_stopped = stopped;
}

void Plant::step_frequency(double hz) {
    state->step_hz += hz;
    state->state.frequency = state->frequency(state->state.now, state->state.vfast, state->state.slow);
}

void Plant::hold_flag(bool high) { state->hold = high; }

void Plant::scale_bands(double factor) {
    state->band_scale = factor;
    state->refresh_ring();
    state->state.frequency = state->frequency(state->state.now, state->state.vfast, state->state.slow);
}

void Plant::scale_dac(double factor) {
    state->dac_scale = factor;
    state->state.frequency = state->frequency(state->state.now, state->state.vfast, state->state.slow);
}

void Plant::set_jitter(double rms_s) { state->jitter_rms = std::max(rms_s, 0.0); }

void Plant::hold_pump(bool held) {
    State& s = *state;
    if (s.pump_held != held) s.pump_change = s.state.now;
    s.pump_held = held;
}

void Plant::preset(const Controls& controls, double vfast_v) {
    State& s = *state;
    s.warm = true;
    apply(controls);
    s.clear_pfd();
    s.state.vfast = vfast_v;
    s.state.slow = s.controls.dac;
    s.state.frequency = s.frequency(s.state.now, s.state.vfast, s.state.slow);
}

void Plant::set_reference_offset(double seconds) { state->ref_origin += seconds; }

void Plant::set_phase(double error_s) {
    State& s = *state;
    if (!s.counting || s.state.frequency <= 0) return;

    // Predict the next fb edge at the present frequency and move the reference grid to it
    double now = s.state.now;
    double fb_time = now + (s.rise_phase - s.state.phase) / s.state.frequency + s.tables.divider_delay_s;
    double rise = fb_time - error_s;
    double earliest = now + (s.ref_level ? s.ref_period / 2 : 0.0) + 1e-12;
    while (rise <= earliest) rise += s.ref_period;
    // A high reference falls half a period before the moved rising edge
    s.ref_origin = s.ref_level ? rise - s.ref_period : rise;
    s.ref_index = 0;
    s.ref_next_rise = !s.ref_level;
}

double Plant::time_s() const { return state->state.now; }
unsigned long Plant::fb_edges() const { return state->fb_count; }
double Plant::slow_code() const { return state->state.slow; }
double Plant::temperature_c() const { return state->temperature; }
const Tables& Plant::tables() const { return state->tables; }

}  // namespace recoda
