# Recoda

Recoda is a 1 GHz transmit-clock PLL on SKY130 for the half-rate serializer of
a 2 Gb/s link. A 62.5 MHz reference and an integer divide of N = 14 + S
(S = 0 to 4) give 875 to 1125 MHz in 62.5 MHz steps, and N = 16 gives the
1 GHz serializer clock. It runs from 1.8 V ±5 % over -40 to 125 °C.

The loop is hybrid. A tristate PFD drives a proportional charge pump, whose
current flows through a 1.5 kΩ resistor into the fast control node of a
three-stage ring oscillator. The resistor's other end is the mid-rail `vmid`,
0.9 V from a PNP bandgap, and the ring's fast pair compares `vfast` with `vmid`
itself. The pump integrates nothing, so its Up/Down mismatch shows up as
reference spur and never as phase offset. The pump current is 150 mV from the
same bandgap across a resistor of the filter resistor's own kind, and its
output devices are regulated cascodes with compensated amplifiers, so the
match holds over the 0.75 to 1.05 V that the fast node may take.

A sense-amplifier flop decides early or late at every reference edge, and a
geared digital integrator in the controller steers a 12-bit current-steering
DAC into the ring's slow control, through a delta-sigma modulator on the low
8 bits of a 20-bit accumulator. A 5-bit band bank sets the range, and a 4-bit
Kv code, set after the band search from two counts with the PFD forced up and
down, holds the loop bandwidth near 2 MHz over process, supply and temperature.

## Block diagram

```
 ref ──┬─► pfd ──up/dn──► pump ──► vfast ──┬──► ring ──clk──┬──► buffer ──► serializer
       │                     filter R ─► vmid (midrail) ◄─ vref (bias)
       ├─► sampler ─early─► controller ─dac[11:0]─► dac ─islow┘
       ├─► window ──flag──►     │  band[4:0], kv[3:0] ──────► ring
       │                        ├─ force_up/force_dn ──────► pfd
       │                        └─ s[2:0] ─► counter ◄─mc─► prescaler ◄── clk
       └──────────────── fb ◄── counter
```

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `circuits/bias.sp` | vdd vss enable settle i_pump i_mid i_ring i_dac i_window vref | beta multiplier with start-up, PNP bandgap giving `vref` = 0.9 V and the 150 mV pump reference, filtered mirror outputs |
| midrail | `circuits/midrail.sp` | vdd vss i_mid vref vmid | buffers `vref`, sinks and sources the pump current |
| pfd | `circuits/pfd.sp` | vdd vss ref fb force_up force_dn up upb dn dnb | tristate PFD with forced outputs for the Kv count |
| pump | `circuits/pump.sp` | vdd vss i_pump enable up upb dn dnb vfast | current-steering pump with regulated cascodes |
| filter | `circuits/filter.sp` | vfast vmid vss | 1.5 kΩ and 1 pF from kit resistors and MIM |
| sampler | `circuits/sampler.sp` | vdd vss ref fb early | early/late sense-amplifier flop |
| window | `circuits/window.sp` | vdd vss i_window ref fb flag | flags a phase error over about 75 ps (poly RC delay, `i_window` unused) |
| ring | `circuits/ring.sp` | vdd vss i_ring islow vfast vmid band0..band4 kv0..kv3 enable clk | three-stage ring, band bank, Kv slices, slow RC, level restorer |
| dac | `circuits/dac.sp` | vdd vss i_dac d0..d11 islow | 12-bit current-steering DAC, unary top bits |
| prescaler | `circuits/prescaler.sp` | vdd vss clk mc pclk | TSPC divide by 2 or 3 |
| counter | `circuits/counter.sp` | vdd vss pclk s0 s1 s2 reset mc fb | program and swallow counters from kit cells |
| buffer | `circuits/buffer.sp` | vdd vss clk out | inverter chain into the serializer load |
| controller | `logic/recoda_controller.sv` | see the datasheet | sequencer, band search, Kv count, geared integrator, lock detection, registers |

`circuits/pll.sp` joins the blocks with estimated wire loads. The datasheet
(`doc/datasheet.rst`) holds the register map, the start-up sequence and the
block figures that no row holds.

## Results

Every figure below comes from the schematic (transistors with junction areas
and estimated wire loads), not from an extracted layout and not from the loop
model. The lock bench's settling-run figures are the one exception in part: in
that run the ring, prescaler and counter are an oscillator and divider fitted to
the transistor ring at the corner, and every other block is transistors.
The run that made each is named beside it. The rows and their limits are the
specification's. What is not met or not built yet is listed in
`signoff/pending`, which CI prints.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| Range low, lowest band at DAC 0 (≤ 875 MHz) | 644.7 | 549.9 | 708.3 | band bench |
| Range high, highest band at DAC 1023 (≥ 1125 MHz) | 1841.8 | 1486.4 | 2164.5 | band bench |
| Band overlap (≥ 2 %) | 12.5 | 5.4 | 22.4 | band bench |
| Up/Down mismatch over 0.75 to 1.05 V, worst of 10 samples (≤ 2 %) | 1.07 | 0.95 | 1.17 | pump bench |
| Reference spur, fb 25 ps off, worst of 10 samples (≤ -35 dBc) | -42.4 | -48.5 | -37.5 | pump bench |
| Reference spur, fb 40 ps off, worst of 10 samples (≤ -35 dBc, own row) | -39.0 | -46.5 | **-33.7** (2 of 10 over) | pump bench |
| Sampler offset under mismatch, worst of 20 samples (≤ 40 ps) | 2.3 | 3.1 | 1.4 | sampler bench |
| Window threshold, either sign, 10 samples (50 to 100 ps) | 63.8 to 89.2 | 55.0 to 82.3 | 60.5 to 85.8 | window bench |
| Output duty cycle, 20 samples (47 to 53 %) | 48.0 to 51.2 | 47.5 to 50.0 | 48.8 to 52.4 | buffer bench |
| Divider highest input frequency (≥ 1400 MHz) | 3800 | 2800 | 4400 | divider bench |
| Divider margin over the fastest ring setting (≥ 10 %) | 118.5 | 99.1 | 108.3 | divider bench |
| Lock error, last 20 cycles (≤ 100 ps) | 16.1 | 23.8 | 40.6 | lock bench, settling run |
| Static phase error, magnitude of the mean (≤ 40 ps, stretch ≤ 15 ps) | 12.9 | 21.1 (stretch missed) | 4.2 | lock bench, settling run |
| Static phase error plus sampler offset (goal ≤ 40 ps) | 15.2 | 24.2 | 5.6 | lock and sampler benches |
| Fast node over the last 20 cycles (0.75 to 1.05 V) | 0.902 to 0.904 | 0.858 to 0.860 | 0.943 to 0.951 | lock bench, settling run |
| Ring cycles per feedback period, ten cycles on transistors (16) | 16 in all 9 | 16 in all 9 | 16 in all 9 | lock bench, check run |
| Power of the locked loop (≤ 16 mW at tt) | 4.81 | 4.23 | 5.67 | lock bench, check run |
| Start-up, ring within 1 % after a 1 µs ramp from zero (≤ 2 µs, own row) | 1.6 | 1.2 | 1.55 | start-up deck |
| Ring drift over -40 to 125 °C and supply at a fixed band (≤ 0.7 %, own row) | **12.5** | | | drift deck |

Every figure in the table comes from one run of `signoff run signoff/recoda.toml`
on a clean clone, with the rows' own sample counts (SIGNOFF OPEN, 26 minutes on
8 cores). The lock figures come from the lock bench's settling run on the
oscillator and dividers fitted at the corner (settled after 293, 334 and 264
reference cycles at tt, ss and ff) and its ten cycles on transistors alone (see
the datasheet's lock bench section). Every sampler decision and fast-node push
in those ten cycles had the sign of the offset. Figures in bold miss their row
and stand in `signoff/pending`, and so do the rows of the loop model, the
controller's bench and flow, the pump layout and the four faults, which are not
built yet. A figure not given was not run at that corner.

## Tools

The project needs the sign-off command `signoff`, which judges every figure
against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. It also needs ngspice 45 with the XSPICE `d_cosim` model and
`libngspice`, Icarus Verilog, Verilator, Yosys with `read_slang`, the SKY130 PDK
(sky130A) under `$PDK_ROOT`, and Python 3 with NumPy and pytest from Debian.

## Use

Two commands do the whole set-up:

| Command | What it does |
|---|---|
| `make` | builds the controller and the loop model, and runs the lock bench at the typical corner (`signoff sim signoff/recoda.toml lock --corner tt`) |
| `make test` | runs the measurement tests (pytest), the controller's lint, synthesis check and Icarus testbench, the loop model's tests and the jitter estimate's self-tests |

Other targets:

| Command | What it does |
|---|---|
| `make logic-bench` | runs the controller in Verilator around the loop model (bench `logic`) |
| `make benches` | runs every block bench once at the typical corner |
| `make signoff` | runs `signoff run` on both configurations, every bench at every corner with the mismatch samples |
| `make crossings` | runs the shortest block benches at the passive-against-transistor crossings, outside CI |
| `make plots` | redraws the tuning and lock plots from a band bench run and a lock bench run |

`.ci/run` installs the packages, builds, runs `make test`, runs `signoff run`
on every configuration in `signoff/`, and prints `signoff/pending`.

## Loop benches

The loop model bench (`model`, `benches/loop.py model`) first measures the
blocks at the corner through the sign-off netlists: the ring's frequency
against band, DAC code, fast node and Kv code at -40, 27 and 125 °C, the
DAC's transfer and slow pole, the pump's charge and mismatch against the fast
node, the divider's delays and fb's high time, the sampler's offset, the
window's threshold and the start-up settling. It then runs the C++ loop model
(`model/`) around the Verilated controller from a cold start at N = 14 to 18,
over a -40 to 125 °C ramp and for the bandwidth, and estimates the jitter from
`.noise` of each block at its operating point and the ring's impulse
sensitivity from charge kicks in one transient (`benches/noise.py`,
`model/jitter.cpp`). The jitter is an estimate from simulated sensitivities and
device noise, never from a noiseless transient.

The lock bench (`lock`, `benches/loop.py lock`) runs the transistor loop at
tt, ss and ff in the specification's two-run form, because the whole loop on
transistors costs about 4.5 CPU seconds a nanosecond:

* The settling run keeps the bias, mid-rail, PFD, pump, filter, sampler,
  window and DAC on transistors and the controller in Icarus (`d_cosim`), and
  replaces the ring, prescaler and counter with an oscillator and divider
  fitted at the corner: Kv from small steps around the rest point after
  150 ns, the slow pole from a DAC-step run, and fb's edge from the counter's
  output stage. It starts in acquire at the one-step gear with a 500 ps phase
  step and ends once lock has been asserted and held for 100 cycles. The lock,
  phase-error and fast-node figures are taken over those 100 cycles, and none
  is printed if lock fell.
* The check run puts the whole loop on transistors for ten reference cycles,
  started from a ring settled for 150 ns with the pump held, once early and
  once late. It prints the count of ring cycles in every feedback period, the
  cycles whose decision or fast-node push has the wrong sign (a missing
  decision counts as wrong) and the drift of the offset per cycle.
* The loop model then runs from the settling run's start, and
  `model_error_pct` is the largest model-minus-transistor phase error after
  the step over the size of the step.

The bench needs about 80 CPU minutes a corner as it stands, more than its
45-minute limit in CI, so its rows stand in `signoff/pending`.
