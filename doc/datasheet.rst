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
sits at ``vmid`` ± 125 mV. The difference of the two counts is the chord of
the tuning curve over 0.25 V, and the controller picks the ``kv`` code whose
chord lies nearest the target count (register 6). Each code step changes Kv by
about ×1.11.

In the fine state the pump stays off and the fast node on the mid-rail. The
controller presets the DAC from the search's 64-cycle count at the chosen band
and the DAC-gain register (register 7, ppm of frequency a code), counts ``fb``
for 64 cycles after 8 at the new code, and corrects the code once more with the
same gain. Each count is good to one count in 64 (1.56 %), so the controller
never takes a slope through the two counts, and leaves the fine state within
about 2.6 % of the target. The fine state takes 88 cycles after the search.

It then turns the pump on and acquires with a geared integrator. The
integrator holds its code for 32 cycles while the proportional path pulls the
phase in, then starts at 4 DAC steps and halves its step at every early/late
reversal outside a run of window flags down to 1/64 step. Lock is asserted
after 64 cycles at the finest gear with no window flag. If the window flags
for 128 cycles in a row, the controller goes back to the fine state once. In lock the proportional path holds the phase and the
integral path carries the frequency error, so the fast node stays near 0.9 V.

If the DAC stays at a rail for 256 cycles in acquire, the controller moves one
band toward the rail and goes back to the fine state, once. Window flags are
not counted while the DAC is at a rail. A second return for flags, a second
rail, or 4096 cycles in fine and acquire since the search without reaching
track ends in calibration failure, where the loop keeps running on the nearest band with ``lock`` low. A
target that no band reaches from the search's mid-code start ends there too.
Every new search clears the record of used returns.

In track, window flags in 24 of the last 32 cycles or 256 cycles at a rail
send the controller back to the search. A run of 8 same-sign decisions during
which the window has flagged raises the step to a quarter DAC step, and each
reversal then halves it back, gear by gear. Note that a reference step of
1.5 MHz is not taken up before the window counts 24 flags in 32, so lock falls
and the loop searches again. A 1.26 MHz step holds lock.

In acquire and track the reference domain also counts the synchronised ``fb``
edges in every 64 reference cycles, from 8 cycles into the state. A count
outside 62 to 66 drops ``lock`` and restarts the search, and a second such
restart in acquire before track ends in calibration failure. This catches a
ring that stops with ``fb`` high or low, which the window cannot see. A
watchdog on ``fb`` also clears ``lock`` when 4 ``fb`` edges pass without a
reference edge.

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
   * - 7
     - read/write
     - [9:0] DAC gain of the fine state, ppm of frequency a code (150 is the band bench's 150.4 at tt)
     - 150
   * - 8
     - read
     - [0] lock, [1] calibration failure, [2] rail retry used, [3] count-check restart used, [6:4] state, [11:8] gear, [12] return for flags used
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
   * - 12
     - read
     - [7:0] search count at the chosen band, [15:8] the fine state's second count, each held at 255
     -

The states read in register 8 are reset (0), settle (1), search (2), gain (3),
acquire (4), track (5), failure (6) and fine (7).

A change of S outside reset restarts the band search from its first
comparison, and the counter receives the new S only then. Writing the control
register in the failure state restarts the band search with the S written,
even when S is unchanged, so you can recover a part without a reset.

Figures
-------

The figures of every row by corner, with the run that made each, are in the
results table of the README. The block figures below are the ones that no row
holds. They come from the schematic (transistors with junction areas and
estimated wire loads) in the clean-clone sign-off run (``signoff run
signoff/recoda.toml``) of this revision at each corner, except where a line
says model, DC operating point or an earlier run. The DC lines come from
``signoff sim`` runs of the bias and mid-rail alone.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - Run
   * - Kv at the code nearest 1.61 GHz/V (GHz/V)
     - 1.578
     - 1.564
     - 1.690
     - 1.580
     - 1.570
     - band bench
   * - Kv at codes 0 and 15 (GHz/V)
     - 0.718, 3.745
     - 0.471, 2.371
     - 0.974, 5.064
     - 0.748, 3.462
     - 0.407, 2.167
     - band bench
   * - DAC step at the rest band (ppm of frequency)
     - 150.2
     - 122.9
     - 174.1
     - 132.0
     - 109.7
     - band bench
   * - Ring drift at a fixed band and code over -40 to 125 °C (%)
     - 12.4
     - 9.0
     - 20.8
     - 9.0
     - 16.4
     - drift bench
   * - Bandgap ``vref`` (V)
     - 0.9006
     - 0.8980
     - 0.8975
     - 0.8981
     - 0.8999
     - DC operating point of bias and mid-rail
   * - Pump reference across one 1.5 kΩ unit (mV)
     - 150.2
     - 149.7
     - 149.6
     - 149.7
     - 150.0
     - DC operating point of bias and mid-rail
   * - PFD reset pulse, Up and Down (ps)
     - 209, 208
     - 269, 271
     - 156, 157
     - 278, 272
     - 205, 203
     - pump bench, nominal, every stage (earlier run)
   * - Pump's own net charge a cycle (fC)
     - 0.03
     - 1.08
     - 0.13
     - 0.17
     - 1.17
     - pump bench, nominal, every stage (earlier run)
   * - Feedback high time over S = 0 to 4 (ns)
     - 8.06 to 9.20
     - 8.07 to 9.21
     - 8.04 to 9.18
     - 8.10 to 9.24
     - 8.03 to 9.17
     - divider bench
   * - Lock time, worst over N (µs)
     - 17.28
     - 17.98
     - 16.74
     - 17.31
     - 17.07
     - model bench (model)
   * - Loop bandwidth over N (MHz)
     - 2.32
     - 2.20 to 2.46
     - 2.47
     - 2.42 to 2.70
     - 2.14 to 2.40
     - model bench (model)

The mid-rail holds ``vmid`` within 7.3 mV of ``vref`` at every corner 38 ns
after it starts to sink or source 110 µA, and within -5.0 to +1.6 mV over 10
mismatch samples at tt. The bias block draws 210 µW and the mid-rail 156 µW
at tt. The ring draws 4.21 mW at tt, averaged over the band bench's Kv
sweep, against its 3.0 mW budget.

The duty cycle at the serializer load is 49.79 to 51.56 % over 20 mismatch
samples at tt at 875, 1000 and 1125 MHz (buffer bench, row ``duty_cycle``),
and 48.87 to 50.13 % at ss_cold and 48.90 to 50.07 % at ss over ten mismatch
samples each at 1125 MHz in band 31, the setting the loop holds there with
the DAC far above mid code (buffer bench at the top setting, row
``duty_cycle_top``). Both come from the schematic in the clean-clone
sign-off run of this revision.

Started in the controller's order, with ``bias_enable`` raised 1 µs after a
1 µs or a 20 ns supply ramp, again after a power-down of 2 µs, or with enable
tied to a 20 ns ramp, ``vref`` and ``vmid`` lie within 0.6 (tt), 6.1 (ss),
2.8 (ff), 5.9 (ss_cold) and 2.1 mV (ff_hot) of 0.9 V over the fifth
microsecond after ``bias_enable`` rises, and move by at most 0.2, 1.6, 0.03,
1.8 and 2.2 mV there. At -40 °C and 1.89 V with the devices and passives of
tt and ss they lie within 3.3 and 5.2 mV and move by 0.2 and 1.5 mV. (Start-up
bias bench, schematic, ``signoff sim`` at each corner; rows
``startup_bias_level`` and ``startup_bias_ripple``.) In the same runs ``vref``
first comes within 1 % of that level 2.35, 3.10, 1.76, 3.07 and 2.11 µs after
``bias_enable`` rises, mostly the time constant of about 0.4 µs of the
bandgap's output filter, so it is still settling when the controller's 64
settle cycles end.

Jitter estimate
---------------

The integrated jitter from 10 kHz to 31 MHz is an estimate from the loop
model, built from ``.noise`` of every block at its operating point and the
ring's impulse sensitivity from charge kicks in one transient. No figure here
comes from a noiseless transient. The table gives each source's share in ps rms
from the model bench at each corner.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - Budget
   * - Ring stages
     - 3.8
     - 3.6
     - 5.4
     - 4.9
     - 1.9
     - 3.5 (ring devices)
   * - Ring's own mirrors
     - 8.9
     - 7.2
     - 10.3
     - 11.7
     - 4.7
     -
   * - Fast node
     - 1.2
     - 1.6
     - 1.0
     - 1.2
     - 1.4
     - 2.0
   * - Bias and DAC current
     - 4.4
     - 3.6
     - 4.9
     - 4.3
     - 2.4
     - 1.5
   * - Integral path
     - 0.7
     - 0.7
     - 1.1
     - 0.7
     - 0.3
     - 1.5
   * - Reference, PFD and divider
     - 0.06
     - 0.07
     - 0.06
     - 0.05
     - 0.07
     - 1.5
   * - Total
     - 10.7
     - 9.0
     - 12.7
     - 13.5
     - 5.8
     - 4.8

Every column comes from the model bench at that corner in the clean-clone
sign-off run of this revision. The plot below is the tt estimate by source from
the model bench of the clean-clone run of f4e1fcf, an earlier revision, drawn
by ``tools/plot_noise.py``.

.. image:: phase_noise.png

Lock bench
----------

The lock bench's runs are described in the README. The settling run has the
fitted oscillator and divider in place of the ring, prescaler and counter, and
every other block on transistors. The table gives its figures at the three
corners from the clean-clone CI run of f05b107 (schematic), in which the bench
took characterization 3.5 to 5.1 CPU minutes, fit 4.5 to 6.1 and settling 17.4
to 21.8 a corner before the check, and 69 to 80 minutes a corner in all,
against its 130-minute time-out.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock asserted at cycle
     - 262
     - 299
     - 208
   * - Lock error over the 100 cycles after lock (ps)
     - 8.66
     - 12.77
     - 6.05
   * - Static phase error (ps)
     - 4.61
     - 8.72
     - 2.37
   * - Fast node (V)
     - 0.899 to 0.901
     - 0.895 to 0.897
     - 0.896 to 0.899
   * - Model minus transistor, phase over the step (%)
     - 4.34
     - 4.90
     - 5.28
   * - Model minus transistor, correction per cycle (%)
     - 6.77
     - 7.60
     - 11.09

The check run settles the ring for 158 ns with the pump held, starts again
from the held ring's error when that is over 60 ppm, aligns the reference
three cycles before the pump comes on, runs four cycles at the settled offset
and then ten cycles early and ten late, all on transistors. Each of its decks
with the ring, and the fit's, reads the ring's operating point at the start and
takes a false one again with gmin steps of 4. In the clean-clone CI run of
f05b107 at tt, ss and ff (schematic, one restart at each, and at ss the check's
deck taken again after a false start) it counted 16 ring cycles in every
feedback period, judged no cycle with the wrong sign (13, 16 and 13 judged),
drifted 0.22, 1.47 and 1.81 ps a cycle and drew 6.88, 6.19 and 8.09 mW. The
drift at ss is the transistor loop resting near -15.5 ps against the -8.7 ps of
the settling run, from which the drift fit takes its rest point; the held ring
there ran within 34 ppm of the target.

The model starts its comparison at the transistor run's code, with its ring
table moved so that the code where the transistor loop held lock gives the
target. Unmoved, the table reads -0.65 % (tt), -1.13 % (ss) and +0.15 % (ff)
from the target at the transistor's code. In an earlier revision's run without
the move, the model's proportional path held some 300 ps of offset at tt until
its integral path had walked the DAC to its own code.

The plots below are the settling run at tt and the band bench at tt from the
same clean-clone CI run of f05b107 (schematic). Both were drawn by
``tools/plots.py`` (``make plots``).

.. image:: lock_transient.png

.. image:: tuning.png

Known limits
------------

* The jitter estimate is 10.7 ps at tt, 12.7 at ff and 13.5 at ss_cold
  against 10 ps. The ring's own mirrors still give 4.7 to 11.7 ps of it, and
  the DAC current most of the rest.
* The bands at mid code reach only 1057.9 MHz at ss and 996.7 MHz at
  ss_cold, and come down only to 958.0 MHz at ff_hot (band bench,
  schematic). The fine state moves the DAC from mid code, so the model still
  locks every N at every corner, but the DAC is then near a rail and has less
  room left for the temperature drift.
* A reference step of 1.5 MHz in track drops ``lock`` and the loop searches
  again, because the quarter-step boost does not take it up before the window
  counts 24 flags in 32 (logic bench, listed misses).
* The drift margin is negative at ff and ff_hot (-3.4 and -3.0 %),
  because the ring's gain on the slow current halves from -40 to 125 °C.
* The DAC's dither error is 2.2 LSB at ss_cold, and each cell's error follows
  the skew of its code line.
* The Kv code spans 4.63 times at ss_cold.
* The ring changes by 0.27 % after the bias filters open at ss_cold, where
  the bandgap's output filter is still settling.
* When the controller raises ``bias_enable`` after the supply, ``vref``
  reaches 1 % of its level 1.8 to 3.1 µs later, after the 1 µs of settle,
  so the band search starts on a reference that is still rising.
* The PFD's reset pulse is 269 to 278 ps at ss and ss_cold and 156 ps at ff.
* After a rail exit the loop can lock 0 to 5.5 % from the rail, so a later
  drift sends track back to search. This is a limit of preset starts.
* A cold start whose target lies beyond the DAC's reach from the search's
  mid-code start ends in calibration failure.
* With the pump held the transistor ring speeds up by several hundred ppm in
  the first 150 ns after its operating point, likely from the floating plates
  of the unused band capacitors, so the lock bench's check run restarts from
  the held ring's error. At ss the transistor loop then rests about 6.8 ps
  from the settling run's offset, which the check's drift row reads as a
  drift of 1.47 ps a cycle against 2 (clean-clone CI of f05b107).
