// Recoda loop plant
#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <string>
#include <vector>

namespace recoda {

constexpr unsigned band_count = 32;
constexpr unsigned kv_count = 16;
constexpr unsigned dac_top = 4095;
constexpr unsigned dac_mid = 2048;
constexpr unsigned modulus_base = 14;

// Fast-node law f / f(vmid) - 1 as a cubic Hermite through its points
struct FastLaw {
    std::vector<double> volts, deviations, slopes;
    std::vector<std::array<double, 4>> pieces;           // cubic coefficients, built from the points

    void build();
    std::size_t piece(double vfast, double& offset) const;
    double deviation(double vfast) const;
    double slope(double vfast) const;
};

// Ring frequency at one temperature, in ratios to the band's rest frequency
struct RingTable {
    double temperature_c = 0;
    std::array<double, band_count> band_hz{};            // mid DAC code, fast node at the mid-rail
    std::vector<double> dac_codes, dac_ratios;           // f(code) / f(mid code)
    std::vector<unsigned> kv_codes;                      // measured kv codes, ascending
    std::vector<std::vector<double>> fast_v;             // three or more rising fast-node points a kv code
    std::vector<std::vector<double>> fast_ratios;        // f(vfast) / f(vmid) at those points

    double dac_ratio(double code) const;
    FastLaw measured_law(std::size_t index) const;       // law of the index-th measured kv code
    FastLaw interpolated_law(unsigned kv) const;
    const FastLaw& fast_law(unsigned kv) const;          // interpolated law, kept once built

    // Build the laws on first use, because the plant asks for them at every temperature step. The fast-node
    // points must not change afterwards.
    mutable std::vector<FastLaw> laws;
    double frequency(unsigned band, double code, double vfast, unsigned kv) const;
    double gain(unsigned band, double code, double vfast, unsigned kv) const;
};

// Proportional pump against the fast node
struct PumpTable {
    std::vector<double> vfast_v, up_a, down_a, net_charge_c;

    double up(double vfast) const;
    double down(double vfast) const;
    double net_charge(double vfast) const;               // a cycle at zero phase offset
};

// Block tables at one corner
struct Tables {
    std::string corner, source;
    double vdd_v = 1.8, temperature_c = 27;
    double f_ref_hz = 62.5e6;
    double vmid_v = 0.9;
    double r_ohm = 1.5e3, c2_f = 1e-12;
    PumpTable pump;
    std::vector<RingTable> ring;                         // ascending temperature
    double slow_pole_hz = 3e6;
    double pfd_delay_s = 0, pfd_reset_s = 200e-12;
    double sampler_delay_s = 0, divider_delay_s = 0;
    std::array<double, 5> fb_high_s{};                   // N = 14 to 18
    double divider_clock_hz = 1e9;                       // ring frequency of the fb high-time runs
    double sampler_offset_s = 0;                         // fb minus ref at which early flips
    double window_threshold_s = 75e-12, window_delay_s = 0;
    double startup_settle_s = 1e-6;
    std::vector<double> drift_time_s{0.0}, drift_ratio{0.0};   // relative frequency change after the filters open

    double drift(double since_open_s) const;
};

Tables load_tables(const std::string& folder);   // the folder the model bench writes
Tables nominal_tables();                         // built-in typical-corner tables

// Ring frequency and gain from the tables
double ring_frequency(const Tables& tables, unsigned band, double code, double vfast, unsigned kv,
                      double temperature_c);
double ring_gain(const Tables& tables, unsigned band, double code, unsigned kv, double temperature_c);
std::vector<double> temperature_weights(const Tables& tables, double celsius);
double pump_current(const Tables& tables);               // mean of Up and Down at the mid-rail

// Controller outputs
struct Controls {
    bool bias_enable = false, settle = true, pump_enable = false, ring_enable = false, counter_reset = true,
         force_up = false, force_dn = false;
    unsigned s = 2, band = 16, kv = 8, dac = dac_mid;    // s 0..4, band 0..31, kv 0..15, dac 0..4095
};

// Controller inputs after an event
struct Inputs {
    bool ref = false, fb = false, early = false, flag = false;
};

class Plant {
public:
    Plant(const Tables& tables, double temperature_c, std::uint64_t seed);
    ~Plant();
    Plant(Plant&&) noexcept;
    Plant& operator=(Plant&&) noexcept;

    double advance(Inputs& inputs);              // to the next edge of ref or fb; returns its time in s
    void apply(const Controls& controls);        // controller outputs evaluated at that event
    double phase_error_s() const;                // fb minus ref at the last reference edge (positive: fb late)
    double ring_frequency_hz() const;
    double vfast_v() const;
    void set_temperature(double celsius);
    void kill_ring(bool dead);                   // ring stops: no clk, no fb edges
    void stop_reference(bool stopped);           // no ref edges
    void step_frequency(double hz);              // adds hz to the ring frequency from now on
    void hold_flag(bool high);                   // window output held high
    void scale_bands(double factor);             // multiplies every band frequency
    void scale_dac(double factor);               // multiplies the DAC's move from mid code
    void set_jitter(double rms_s);               // fixed-seed random jitter on fb edges
    void hold_pump(bool held);                   // no pump current, alternating decisions, no window flag

    // Extra state for the benches
    void preset(const Controls& controls, double vfast_v);   // settled slow node, idle PFD, no start-up or drift
    void set_reference_offset(double seconds);   // moves every later reference edge
    void set_phase(double error_s);              // places the next fb edge error_s after the next ref edge
    double time_s() const;
    unsigned long fb_edges() const;              // rising fb edges so far
    double slow_code() const;                    // DAC code after the slow pole
    double temperature_c() const;
    const Tables& tables() const;

private:
    struct State;
    std::unique_ptr<State> state;
};

}  // namespace recoda
