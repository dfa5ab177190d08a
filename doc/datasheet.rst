Recoda datasheet
================

Recoda is a 1 GHz transmit-clock PLL on SKY130 for the half-rate serializer of
a 2 Gb/s link. It multiplies a 62.5 MHz reference by N = 14 + S (S = 0 to 4)
to 875 to 1125 MHz, from 1.8 V ±5 % over -40 to 125 °C. Every figure here is
from the schematic (transistors with junction areas and estimated wire loads),
not from an extracted layout and not from the loop model, unless it says
otherwise. Each names the run that made it.

Operation
---------

After ``enable`` the controller holds the bias filters shorted for 64
reference cycles (settle), then searches the 32 bands with the pump off, the
fast node on the mid-rail and the DAC at mid code. The search makes five binary
comparisons and one more on the neighbouring band across the target, and keeps
the nearer count. The first three count ``fb`` for 32 reference cycles and the
last three for 64, each after 8 cycles to settle.

In the gain state the controller then forces the PFD's Up output on for 128
cycles and its Down output for 128, each after 8 to settle, so the fast node
sits at ``vmid`` ± 150 mV. The difference of the two counts is the chord of
the tuning curve over 0.3 V, and the controller picks the ``kv`` code whose
chord lies nearest the target count (register 6). Each code step changes Kv by
about ×1.11.

It then turns the pump on and acquires with a geared integrator. The
integrator holds its code for 32 cycles while the proportional path pulls the
phase in, then starts at 4 DAC steps and halves its step at every early/late
reversal down to 1/64 step. Lock is asserted after 64 cycles at the finest gear
with no window flag. In lock the proportional path holds the phase and the
integral path carries the frequency error, so the fast node stays near 0.9 V.

If the DAC stays at a rail for 256 cycles in acquire, the controller moves one
band toward the rail, keeps the code at the rail, restarts at 4 DAC steps with
the 32-cycle hold, and tries once more. A second rail, or 4096 cycles in
acquire without lock, ends in calibration failure, where the loop keeps
running on the nearest band with ``lock`` low. A target that no band reaches
from the search's mid-code start ends there too. In track, window flags in 24
of the last 32 cycles or 256 cycles at a rail send the controller back to the
search. A run of 8 same-sign decisions during which the window has flagged
raises the step to one DAC step until the next reversal. A watchdog on ``fb``
clears ``lock`` when 4 ``fb`` edges pass without a reference edge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V ±5 %
   * - ``ref``
     - in
     - 62.5 MHz reference, CMOS levels
   * - ``out``
     - out
     - output clock into the serializer load (one ``clkbuf_16`` input and 200 fF)
   * - ``fb``, ``early``, ``flag``
     - out
     - divided clock, sampler decision and window flag, to the controller
   * - ``bias_enable``, ``settle``, ``pump_enable``, ``ring_enable``, ``counter_reset``
     - in
     - from the controller
   * - ``force_up``, ``force_dn``
     - in
     - hold the PFD's Up or Down output on for the Kv count
   * - ``s0`` to ``s2``, ``band0`` to ``band4``, ``kv0`` to ``kv3``, ``d0`` to ``d11``
     - in
     - swallow count, band, Kv code and DAC code from the controller

Controller registers
--------------------

Registers are written at the rising edge of the reference with ``reg_write``
and reset asynchronously.

.. list-table::
   :header-rows: 1

   * - Address
     - Access
     - Content
     - Reset
   * - 0
     - read/write
     - [2:0] S, [5:4] start state (0 normal, 1 acquire, 2 track), [8] band override, [9] Kv override
     - 0x0002
   * - 1
     - read/write
     - [4:0] band for the override and preset starts
     - 16
   * - 2
     - read/write
     - [3:0] Kv code for the override and preset starts
     - 7
   * - 3
     - read/write
     - accumulator preset [15:0]
     - 0x0000
   * - 4
     - read/write
     - [3:0] accumulator preset [19:16]
     - 0x8
   * - 5
     - read/write
     - [3:0] starting gear of acquire (0 is 4 DAC steps, 8 is 1/64 step)
     - 0
   * - 6
     - read/write
     - [7:0] target chord count of the gain state
     - 52
   * - 8
     - read
     - [0] lock, [1] calibration failure, [2] rail retry used, [6:4] state, [11:8] gear
     -
   * - 9
     - read
     - [11:0] DAC code
     -
   * - 10
     - read
     - [4:0] band, [11:8] Kv code
     -
   * - 11
     - read
     - [8:0] last chord count
     -

The states read in register 8 are reset (0), settle (1), search (2), gain (3),
acquire (4), track (5) and failure (6).

A change of S outside reset restarts the band search from its first
comparison, and the counter receives the new S only then. A write of S in the
failure state is stored, and only a reset leaves that state.

Figures
-------

The figures of every row by corner, with the run that made each, are in the
results table of the README. The block figures below are the ones that no row
holds.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
     - Run
   * - Ring gain on the fast node near 1 GHz (MHz/V)
     - 1406
     - 691
     - 2120
     - band bench
   * - DAC step at the band and code for 1 GHz (ppm of frequency)
     - 185
     - 119
     - 225
     - lock bench oscillator fit, with the DAC's DC step of 62 to 64 nA
   * - Pump current (µA)
     - 97.7
     - 83.2
     - 119.2
     - pump bench, nominal
   * - Pump's own net charge in lock (fC)
     - +0.06
     - -0.15
     - -0.44
     - pump bench, nominal
   * - Sampler skew, nominal (ps)
     - -1.0
     - -1.1
     - -0.7
     - sampler bench
   * - Feedback high time over S = 0 to 4 (ns)
     - 8.06 to 9.20
     - 8.07 to 9.21
     - 8.04 to 9.18
     - divider bench
   * - Buffer power (mW)
     - 1.35 to 1.39
     - 1.23 to 1.28
     - 1.47 to 1.54
     - buffer bench, 20 samples
   * - Fast-node rest point in lock (V)
     - 0.902
     - 0.859
     - 0.946
     - lock bench, settling run

Lock bench
----------

A transistor run of the whole loop from the 500 ps step to the end of the lock
run takes about 300 reference cycles (4.7 µs at tt), which would take about
80 CPU minutes at the measured rate of about 1000 CPU seconds per simulated
microsecond (a 0.2 µs run at tt took 223 CPU seconds). The lock bench therefore uses the specification's two-run form at
every corner:

* The settling run keeps the bias, mid-rail, PFD, pump, filter, sampler,
  window and DAC on transistors and the controller in Icarus, and replaces the
  ring, prescaler and counter with an oscillator and divider fitted at that
  corner to the transistor ring. The fit takes the frequency at the chosen band
  and code, its slope with the DAC current, and a parabola of frequency against
  the fast node through its two rails and its rest point. The ring's slow pole
  is taken as its 3 MHz design value. The lock, phase-error and fast-node
  figures come from this run.
* The check run puts the whole loop on transistors for ten reference cycles,
  started at the settled band and code with the feedback 50 ps late. It counts
  the ring cycles in every feedback period and compares the sign of every
  sampler decision and fast-node push with the sign of the offset. The power
  figure comes from this run.

The plot below is the settling run at tt (schematic, with the oscillator and
dividers fitted at tt), from the lock bench run that settled after 293 cycles.
The tuning plot is the band bench at tt (schematic). Both were drawn by
``tools/plots.py`` (``make plots``) from those runs' folders.

.. image:: lock_transient.png

.. image:: tuning.png

Known limits
------------

* The ring's gain on the fast node is 691 MHz/V at ss and 2120 MHz/V at ff,
  outside the 1.34 GHz/V ±30 % that holds the bandwidth, so the bandwidth rows
  of the loop model are expected to fail when the model is built. The high gain
  at ff also makes the reference spur with the feedback 40 ps off miss
  -35 dBc in 3 of 10 samples.
* The DAC step is about 100 to 360 ppm of frequency over corners and bands,
  against 100 ppm in the plan, and the DAC covers 10 to 37 % of frequency.
* At a fixed band and code the ring drifts 12.5 % over temperature and supply
  at tt, far more than the DAC range left after a search. A large temperature
  swing after lock sends the controller back to search.
* The mid-rail adds about 46 nV/√Hz at 1 MHz to the fast node, against a
  10 nV/√Hz share in the jitter budget.
* The PFD's reset pulse is 149 ps at ff and 251 ps at ss.
* The ring's clock duty spreads by about ±2 % at ff under mismatch. The buffer
  offsets the ring's mean, which leaves about 0.5 % of margin on the duty row.
* A 1.26 MHz frequency step in track loses lock in the controller testbench's
  loop model, and the loop searches again. A 1.0 MHz step keeps lock.
* The crossings (ss at -40 °C, ff at 125 °C and 1.71 V) have not been run.
