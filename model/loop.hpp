// Recoda loop around the controller
#pragma once

#include <cstdint>
#include <functional>
#include <memory>

#include "plant.hpp"

class Vrecoda_controller;

namespace recoda {

// One reference cycle, reported at its falling edge, when the sampler's decision and the window's flag for the
// rising edge are out and the edge is paired with its fb edge
struct CycleRecord {
    unsigned cycle;
    double time_s, phase_error_s, frequency_hz, vfast_v;
    bool early, flag, lock, cal_fail;
    unsigned band, kv, dac, s;
};

// Plant plus the Verilated recoda_controller
// The constructor pulses rst_n, because Verilator sees an asynchronous reset only on an edge. The controller's
// reset synchronizer then needs a few reference cycles (run_cycles(4)) before a register write takes.
class Loop {
public:
    Loop(const Tables& tables, double temperature_c, std::uint64_t seed);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    Plant& plant();
    Vrecoda_controller& controller();            // direct access to ports
    void reset(bool asserted);                   // rst_n low while asserted
    void enable(bool on);
    void write_register(unsigned address, unsigned value);   // reg_write for one reference cycle
    unsigned read_register(unsigned address);
    void run_cycles(unsigned reference_cycles);  // event loop; calls on_cycle once per reference cycle
    std::function<void(const CycleRecord&)> on_cycle;

    // Loop state for the benches
    unsigned cycle() const;                      // reference cycles run so far
    double time_s() const;
    Controls controls() const;                   // controller outputs after the last event
    unsigned long fb_rises() const;              // rising fb edges seen by the controller
    double last_fb_rise_s() const;               // time of the latest of them

private:
    struct State;
    std::unique_ptr<State> state;
};

}  // namespace recoda
