// Recoda loop around the controller

#include "loop.hpp"

#include <cmath>
#include <stdexcept>

#include "Vrecoda_controller.h"
#include "verilated.h"

namespace recoda {

struct Loop::State {
    explicit State(const Tables& tables, double temperature_c, std::uint64_t seed)
        : plant(tables, temperature_c, seed) {}

    Plant plant;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vrecoda_controller> top;
    Inputs inputs;
    Controls outputs;
    unsigned cycle = 0;
    double rise_time = 0;
    unsigned long fb_rises = 0;
    double fb_rise_time = 0;

    Controls read() const {
        Controls c;
        c.bias_enable = top->bias_enable;
        c.settle = top->settle;
        c.pump_enable = top->pump_enable;
        c.ring_enable = top->ring_enable;
        c.counter_reset = top->counter_reset;
        c.force_up = top->force_up;
        c.force_dn = top->force_dn;
        c.s = top->s;
        c.band = top->band;
        c.kv = top->kv;
        c.dac = top->dac;
        return c;
    }

    void evaluate() {
        context->time(static_cast<std::uint64_t>(std::llround(plant.time_s() * 1e12)));
        top->eval();
        outputs = read();
        plant.apply(outputs);
    }

    // Run one event; true when it was a falling reference edge, which closes a cycle
    bool step(const std::function<void(const CycleRecord&)>& on_cycle, bool* rose) {
        bool was_high = inputs.ref;
        bool fb_was_high = inputs.fb;
        double now = plant.advance(inputs);
        top->ref_clk = inputs.ref;
        top->fb = inputs.fb;
        top->early = inputs.early;
        top->flag = inputs.flag;
        evaluate();
        if (rose) *rose = inputs.ref && !was_high;
        if (inputs.ref && !was_high) rise_time = now;
        if (inputs.fb && !fb_was_high) {
            ++fb_rises;
            fb_rise_time = now;
        }
        if (!(was_high && !inputs.ref)) return false;

        // Report the cycle once its edges are paired and its decisions are out
        CycleRecord record{cycle++,        rise_time,       plant.phase_error_s(), plant.ring_frequency_hz(),
                           plant.vfast_v(), inputs.early,    inputs.flag,           bool(top->lock),
                           bool(top->cal_fail), outputs.band, outputs.kv,           outputs.dac,
                           outputs.s};
        if (on_cycle) on_cycle(record);
        return true;
    }
};

Loop::Loop(const Tables& tables, double temperature_c, std::uint64_t seed)
    : state(std::make_unique<State>(tables, temperature_c, seed)) {
    State& s = *state;
    s.context = std::make_unique<VerilatedContext>();
    s.top = std::make_unique<Vrecoda_controller>(s.context.get(), "controller");

    // Pulse the reset, because Verilator resets only on an edge
    s.top->ref_clk = 0;
    s.top->enable = 0;
    s.top->fb = 0;
    s.top->early = 0;
    s.top->flag = 0;
    s.top->reg_write = 0;
    s.top->reg_addr = 0;
    s.top->reg_wdata = 0;
    s.top->rst_n = 1;
    s.evaluate();
    s.top->rst_n = 0;
    s.evaluate();
    s.top->rst_n = 1;
    s.evaluate();
}

Loop::~Loop() {
    if (state && state->top) state->top->final();
}

Plant& Loop::plant() { return state->plant; }
Vrecoda_controller& Loop::controller() { return *state->top; }

void Loop::reset(bool asserted) {
    state->top->rst_n = !asserted;
    state->evaluate();
}

void Loop::enable(bool on) {
    state->top->enable = on;
    state->evaluate();
}

void Loop::write_register(unsigned address, unsigned value) {
    State& s = *state;
    s.top->reg_write = 1;
    s.top->reg_addr = address & 0xf;
    s.top->reg_wdata = value & 0xffff;
    s.evaluate();

    // Hold the write across one rising reference edge
    bool rose = false;
    for (int event = 0; event < 64 && !rose; ++event) s.step(on_cycle, &rose);
    if (!rose) throw std::runtime_error("loop: no reference edge for a register write");
    s.top->reg_write = 0;
    s.evaluate();
}

unsigned Loop::read_register(unsigned address) {
    state->top->reg_addr = address & 0xf;
    state->evaluate();
    return state->top->reg_rdata;
}

void Loop::run_cycles(unsigned reference_cycles) {
    unsigned target = state->cycle + reference_cycles;
    while (state->cycle < target) state->step(on_cycle, nullptr);
}

unsigned Loop::cycle() const { return state->cycle; }
double Loop::time_s() const { return state->plant.time_s(); }
Controls Loop::controls() const { return state->outputs; }
unsigned long Loop::fb_rises() const { return state->fb_rises; }
double Loop::last_fb_rise_s() const { return state->fb_rise_time; }

}  // namespace recoda
