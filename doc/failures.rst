Design failures
===============

Each entry is a failure met while the blocks and benches were built, with its
cause and the fix that was kept.

Oscillator, bias and DAC
------------------------

PMOS threshold
   The regular ``pfet_01v8`` has a threshold near 1 V at small width and long
   length, so the ``islow`` diode sat at 0.52 V and the summing diode starved.
   Every analog PMOS is now a ``pfet_01v8_lvt``.

Weak current control of the ring
   The first ring ran at 520 MHz in band 16 and followed its control current
   only weakly, because the starving devices were oversized against the
   inverters. The inverters were doubled (16 and 8 µm) and the starving ratio set
   to 7.

Current sources at the stage node
   Moving the starving devices next to the output put their drain capacitance on
   the stage node and made the ring four times slower. They were moved back.

Fast-path tail in triode
   The fast pair's tail sat at 0.125 V with a regular W=4 L=1 pair. An lvt pair
   of W=12 L=0.5 fixed it.

Pump reference servo
   The servo held 92 mV instead of 150 mV, because its OTA output stops near
   0.8 V and a regular NMOS pass device needed 0.95 V. An lvt pass device of
   W=10 fixed it.

Long PMOS at ss
   ``pfet_01v8 w=0.42 l=20`` aborts ngspice at ss ("Pclm not positive"). The
   device was shortened to l=8.

Bias filter poles
   The first filter poles came out at 12 to 15 kHz. The resistors were
   lengthened (l=750 and l=420) to bring them below 10 kHz.

Enable footer drop
   A 30 to 40 mV drop across the ring's enable footer cut the mirror currents by
   15 %. The footer was widened to 40 µm.

Band bench control code
   Vectors disappeared with each new plot and a failed measure kept an old
   value. Results are now kept in the const plot and each plot is destroyed
   after its run.

Sampler and window
------------------

Window bias headroom
   A W=2 L=1 PMOS diode needed 1.42 V of Vsg at 10 µA, which left 0.38 V for the
   bias sink. It was widened to W=10 (0.63 V).

Trim by diode width
   Trimming the mirror ratio with a 0.86 or 0.9 µm NMOS diode moved the
   threshold unpredictably, because that width falls in another model bin than
   the W=1 sources. The unit devices are kept identical and the trim is a gate
   load on the ramp node.

Charge sharing in the window delay
   Nine source units made the threshold collapse to 33 to 48 ps, because their
   channel charge dumps onto the ramp when the switch closes. Five units are
   kept.

Comparator window
   StrongARM comparators in place of the window's flops gave 181 ps without
   matched clock paths, and with matched paths ran 15 to 20 ps low at ss and
   drew 0.3 mW. The kit-flop design was kept.

Bench measures
   A ``meas ... at=`` exactly at the stop time failed, string comparison in an
   ngspice ``if`` does not work, and one bench version forced mismatch on in the
   nominal pass. The transient now runs 50 ps past the last measure, the bench
   uses numeric counters, and only the nominal pass touches the mismatch switch.

Proportional path
-----------------

Kit-cell PFD
   A PFD of ``dfrtp_1`` flops and a ``nand2`` gave a 269 ps minimum pulse at
   tt. The flops were replaced by transistor dynamic flops.

Long-channel PMOS threshold in the pump
   25 µA needed 1.3 V of Vsg in a long ``pfet_01v8``. Cascodes, followers and
   loads are lvt devices, and ``i_pump`` sits at 0.55 to 0.58 V.

Transmission-gate steering at the output
   Near 0.9 V both halves of both gates were off at the crossing, so the common
   node floated on every edge and the pump's own charge ran from -2.7 to
   +5.2 fC. The switches were moved to the source side, above two cascodes.

Kit gating cells too slow
   A ``nor2_2`` reached only 0.8 V within the 200 ps reset pulse. Custom NOR and
   NAND gates sized as duals replaced it.

Charge on the switched cascodes
   The cascodes' source nodes gave +1.7 to +2.2 fC. The cascodes were shortened
   and the Down cascode sized against the Up one.

Dummy buffer at the low rail
   The dummy buffer's tail left saturation at a fast node of 0.75 V. It has its
   own low-saturation bias line.

PFD mismatch
   The Up/Down width spread was about 6 ps σ, or 0.6 fC. The PFD was scaled by
   2.5 and its gating doubled, which halved the spread.

Own charge at lock
   With the real bias the pump left +1.2 fC at every corner. Down now ends
   about 13 ps after Up, which leaves -0.44 to +0.06 fC.

Mid-rail noise
   The mid-rail gives about 46 nV/√Hz at 1 MHz on the fast node, mostly flicker
   of the class-AB sink, its bias diode and the input pair. A larger pair with
   long loads reached 34 nV/√Hz with an 18 mV offset and was reverted. The
   noise is open.

Divider and buffer
------------------

Buffer duty under mismatch
   Small early stages spread the duty cycle over 49.3 to 51.5 %. The first three
   stages were enlarged about 2.5 times, which brought σ to 0.23 %.

Buffer switching point
   With the ring's slow edges the first stage switched above mid-supply and the
   duty fell by 1 %. Stage 1 was re-ratioed and the last NMOS widened.

Buffer bench window
   A fixed window began between a fall and a rise at ss and read a negative
   duty. The window starts at the first rising edge after four cycles.

Ring duty spread at the buffer
   With the ring driving the buffer bench, the ring's own clock duty spread
   broke the duty row at ff: the level restorer reads the slow stage-3 edge, so
   a small shift of its threshold moves the duty a lot (51.7 % nominal at ff,
   about 49.2 to 53.2 % under mismatch). The buffer's first stage was doubled and
   its stage-2 NMOS widened to offset the ring's high duty. The margin is about
   0.5 %, and the proper fix is in the ring's restorer.

Hand runs without the kit's compatibility mode
   Runs outside sign-off read mismatch differently, because ngspice ran without
   ``set ngbehavior=hsa``. Every run folder's ``.spiceinit`` sets it.

Late ring start in the divider bench
   The ring starts about 6 ns after enable at ss, and the bench counted from
   4 ns. It now times the last five cycles of a 14 ns run.

Divider bench cost
   The idle ring doubled every divider run, and removing it with ``.if`` and
   ``alterparam`` failed with the kit's parameter files. The ring stays in the
   deck, switched off for the divider runs.

Controller
----------

Late decision inside the adder
   ABC merged the up and down candidates of the integrator into one adder behind
   the early/late decision, which arrives half a cycle late. Both candidates are
   now computed in a kept module, so the decision only drives a multiplexer.

Ripple adders at ss
   The stock mapping gave ripple chains, and the accumulator, modulator and
   increment reached 23 ns at ss. One-hot step adders, carry select and a split
   of fraction and code brought the path inside 16 ns.

Controller power
   207 flip-flops clocked every cycle drew about 1.1 mW in lock. Six latch-based
   clock gates bring it to about 0.7 mW.

Unknown feedback count after power-up
   The ``fb`` counter on the raw reset never saw a reset edge while the divider
   was held, so the search returned unknown band bits. The counter now takes the
   synchronised reset, and a testbench check fails on the old wiring.

Search one cycle long
   A registered search-done flag made the search 433 cycles. It is combinational
   now (432).

Testbench model
   Icarus ``$pow`` with an integer exponent expression returned infinity, which
   turned the model phase into NaN. The exponent is cast to real.

Lock bench
----------

Halting the loop run
   ``stop when`` in an ngspice control script did not stop a transient with
   ``d_cosim``, and ``$finish`` in the Verilog did not end the simulation. The
   lock bench runs ngspice as a library and halts it with ``bg_halt`` once the
   controller's log marks the end.

Controller outputs at the operating point
   ``d_cosim`` outputs are not applied at the DC operating point, so every
   control line started at zero. The lock deck sets the preset levels with
   ``.ic`` on the driven control lines.

Reference driver delay
   The first-edge run placed the reference source 500 ps ahead of the feedback
   edge, but the reference driver adds about 180 ps, so the step was 320 ps. The
   first-edge run now measures the driver's delay with the pump held off, and the
   source is placed with it.

Preset code
   A straight line through the DAC codes 256 and 768 put the oscillator 0.3 %
   fast at the chosen code, because the DAC bows. The loop then slewed for tens
   of cycles at the half-step gear. One more run at the fitted code now corrects
   it.

Track boost during ordinary convergence
   The settling run at tt reached the 1/64 gear in acquire, entered track, and
   then saw more than 32 decisions of one sign while the phase stayed well
   inside the window, because the residue left by the 1/32 gear takes about 50
   cycles to remove at 1/64 step. The track rule raised the step back to one
   DAC step, the loop hunted again, and the run did not reach four reversals at
   the finest gear within 400 cycles. The boost now acts only on a run of
   decisions during which the window has flagged, so a real frequency step still
   raises the step and ordinary convergence does not.

Several loop runs in one process
   The check run failed when it loaded the controller in the same process as the
   settling run, because Icarus runs once per process. The check run has its own
   process.

First feedback edge before the first reference edge
   The settling run placed the first reference edge 20 ns in, so the fitted
   divider gave a feedback edge 16 ns earlier with no reference edge to end the
   PFD's down pulse, and the loop started about 5 ns off. The first reference
   edge now comes within the first feedback period.

Second revision
---------------

Bandgap zero state when cold
   At ss and -40 °C the bandgap stayed in its zero-current state, which the
   multiplier's kick does not reach. A start-up branch now compares a copy of
   the core's current with a sink set by the multiplier and lifts ``node_a``
   until the core carries more than half its current.

Kit resistors drop the multiplier
   The kit's resistor subcircuits do not pass ``m`` on, so a resistor written
   with ``m=4`` simulated as one unit. Parallel resistors are now written as
   repeated instances or as one wider device.

Bandgap amplifier oscillation
   The bandgap's amplifier rang with the PNP loads and the output device. A
   5 pF Miller capacitor across the output stage made it stable at every
   corner.

Bias filter switch when cold
   The switch that shorts the bias filter during settle was too resistive at ss
   and -40 °C, so the filter capacitor was not at the diode's voltage when it
   opened and the ring moved. The switch was widened.

Window threshold following the bias
   The window's delay came from a bias-starved inverter, whose current fell by
   a third at ss and -40 °C, so the threshold reached 131 ps there. The delay
   is now a poly resistor into the gate load, which leaves ``i_window``
   unused.

Fast node with the pump fully on
   With Up or Down held on, ``vfast`` reached 1.14 V and 0.54 to 0.60 V,
   because the mid-rail moved by +100 and -190 mV while it carried the whole
   pump current. The mid-rail's output stage must sink and source the full pump
   current with its loop gain intact.

Quadrature divider jitter in the fitted loop
   The fitted divider of the settling run took its edge from a quadrature
   oscillator model whose phase was sampled at the solver's time points, which
   added up to a time step of jitter to ``fb``. The fitted oscillator now drives
   a digital counter, and fb's edge comes from the counter's own output stage.

Threads of the shared ngspice library
   ``set num_threads=1`` has no effect on the shared ngspice library, which
   ran several OpenMP threads a process. The lock bench sets
   ``OMP_NUM_THREADS=1`` in the environment.

Frequency read between pump pulses
   The logic bench read the ring's frequency at the falling reference edge,
   between pump pulses, and every lock case came out 110 ppm off the target.
   That reading leaves out each cycle's net pump charge (0.73 fC of mismatch at
   0.9 V and the sampler's 2.8 ps offset). The bench now takes the mean
   frequency as N times the fb edges over the measured time, and every lock
   case reads within 1.5 ppm.

Kit resistor false solutions
   The operating point of the bias block failed with ``out of range for ^``,
   or settled on false states such as ``vref_core`` at -556 V, because the
   kit's xhigh_po resistor model has a voltage coefficient that turns its
   resistance negative at tens of volts. A node that such a resistor reaches
   without a junction toward a rail ran away during gmin stepping. Every such
   node in the bias block now carries a minimum junction clamp, downward with
   an n+ diode and upward with the drain of an off PMOS, because the kit's
   pd2nw diode leaks 12 nA in reverse and moved ``vref`` by 1.4 mV.

The same false solutions in the ring
   The ring's pair source resistors gave the same false solutions in plain
   Newton operating points: tail nodes at 23 to 182 V and the ring at 1952 MHz
   at ff_hot in the model's characterization, and ``fast14`` at 3.2 kV with
   the ring at half speed in the band bench's full-scale sweep at ss. The
   characterization's ring decks take their operating point by gmin stepping
   (``noopiter``), and the band bench starts the ring with a short pulse on its
   enable instead of an initial condition. The pulse opens the ring's foot and
   disturbs its bias lines for about 10 ns, which reads band 0 at DAC zero up
   to 40 % high at ss and ss_cold. Junction clamps in the ring, as in the bias
   block, are the lasting fix and are not built yet.

Mid-rail slew under the pump current
   With the pump fully on, ``vmid`` moved by +95 and -225 mV after 38 ns,
   because the mid-rail's tail of 5 µA slewed 1 pF Miller capacitors and its
   output devices idled at 20 µA. The tail is now 20 µA, the Miller
   capacitors 0.5 pF each with 6.4 kΩ in series, and the output devices idle
   at 40 µA, which holds ``vmid`` within 7.3 mV at every corner. A wide lvt
   output PMOS gave a 30 mV offset at ff_hot and a regular-threshold one could
   not source 110 µA in time at ss_cold, so the output PMOS is lvt with
   l = 0.5 µm in strong inversion.

Fast node fully on without margin
   With ``vmid`` at 0.9 V and Icp·R at 150 mV, the fast node with the pump
   fully on sits exactly on 0.75 and 1.05 V, so any offset of the mid-rail or
   of Icp·R fails one of the two rows. At ss_cold Icp·R is 158 mV, because
   the current chain from the bias to the pump output runs 5 % above V/R. The
   rows stay open. A smaller Icp·R, with the Kv code taking up the bandwidth,
   is the fix, and it changes a budget of the plan, so it needs a review first.

PFD reset pulse over the corners
   The reset pulse is 269 to 278 ps at ss and ss_cold and 156 ps at ff,
   against 150 to 250 ps. Every MOS stage of the reset loop scales by about
   1.77 from ss_cold to ff, and an RC delay on kit resistors still scales by
   1.35 to 1.45, because the resistor corner follows the process corner. More
   than 20 variants reached a spread of 1.59 at best against the 1.67 that the
   window allows. A delay referenced to a threshold voltage across an xhigh_po
   resistor is the next candidate.

Ring simulation cost
   The ring's fast-pair slices used 93 unit kit resistors, each with a
   nonlinear body expression, and a band bench run cost over 15 CPU minutes.
   Each slice side is now one resistor of the slice's width, and the Kv
   decoder uses inverting cells. The DAC, with about 230 instances, is still
   about two thirds of each ring bench's cost.

Kv read before the ring followed
   The band bench read Kv 4 ns after each fast-node step, before the ring had
   followed, and gave a Kv span of 4.94. It reads from 5.5 ns now, which gives
   5.17 at tt.

Bias currents with temperature
   The drift margin fails at ff and ff_hot, because the DAC's mid-code
   current rises by 54 % and the ring's base current by about as much from
   -40 to 125 °C at ff, while the DAC's upper side shrinks when hot. Wider
   starving devices made it worse (-6.7 % at ff). A bias current with a
   smaller temperature coefficient is the fix, and it is not built yet.

DAC carry at code 1023
   The DAC bench tested only the carries at 2047 and 3071, while the carry at
   1023 dithered 0.33 to 2.8 LSB, because the row-1 decoder gate rose fast and
   fell slowly against the column lines. The bench now tests 1023 too, and the
   row-1 gate is a NAND of kit devices with a 1.45 µm pull-down. At ss_cold the
   dither error is still 2.26 LSB, because the column decoder falls 250 ps
   after the others and the binary cells turn off 172 ps after they turn on.
   Each cell's error follows the rise and fall skew of its code line at about
   0.06 LSB a picosecond, so the lasting fix is a retiming latch at each cell,
   which adds a clock port to the DAC and needs a review first.

DAC step larger than the plan
   The DAC step is 151 ppm at tt and 177 ppm at ff against 150, because the
   ring's frequency rises less than in proportion to its current, so a span
   of 40 % on the upper side needs a larger current than the lower side.

Ring mirror noise
   The jitter estimate is 21 ps at tt and 13 ps at ff_hot, 20 ps of it from the
   flicker noise of the ring's own mirrors (the slow-path fold, the NMOS diode
   and the slow copy), whose gate lines are not filtered. The DAC's current
   noise adds 4.5 ps against a 1.5 ps share. Filtering these mirrors without
   slowing the fast path is the next change to the ring.

Band range at mid code
   At ss and -40 °C band 31 at mid code reaches only 1005 MHz, and at ff_hot
   band 0 at mid code is 961 MHz, so the search leaves N = 18 or N = 14 to the
   DAC, which loses lock on the temperature ramp or never locks. The range
   rows pass because they read the bands at the DAC's ends. The band bank must
   cover 875 to 1125 MHz at mid code at every corner.

Buffer duty offset
   The buffer's last stage was sized to pull the first ring's high duty down,
   so with the new ring it took 0.4 to 0.9 % off the load's duty. It is now
   44/17.5 µm and follows the ring's clock within 0.3 %.

Buffer and divider bench cost
   The buffer bench started the ring afresh for every band it tried (3.7 CPU
   minutes a sample). It now runs one transient that pauses to step the band.
   The divider runs also solved the idle ring, DAC and bias, and the divider is
   now copied by element name into a circuit of its own for its speed runs.

Divider's fastest setting
   The divider bench timed the ring at kv 0 and code 4092 with the fast pair
   balanced, below its fastest setting. It now uses band 31, code 4095, kv 15
   and the fast node 150 mV above the mid-rail.

Loop solver on the co-simulated decks
   KLU gave wrong answers on the lock bench's decks that hold ``d_cosim`` and
   its bridges (the transistor ring at 522 MHz against 967 MHz with the
   default solver), so those decks keep the default solver.

Fitted centre frequency
   The lock bench's fit read its centre frequency 12 ns after a +100 mV kick,
   while the slow node still carried it, and came out 3 % high. The transistor
   ring then started 0.6 % slow against the fit in the check run, which gave an
   offset drift of 89.8 ps a cycle. A 40 ns probe of the ring from its
   operating point does not predict it after 150 ns either (+3500 ppm). Both
   are open.

Lock bench cost
   The lock bench needs about 80 CPU minutes a corner (characterization 4.5,
   fit 7, settling 25 to 28, probes 8 and the check 33 to 38), because the
   transistor loop costs about 4.5 CPU seconds a nanosecond with the 12-bit
   DAC and the new ring. It stops at its time limit in CI.

Start-up bench cost
   The start-up deck holds about 700 kit devices over 2.2 µs at a 20 ps step
   and costs about 26 CPU minutes a corner, so it was given a 50-minute limit.

Filter change, ring noise and bench costs
-----------------------------------------

Fully-on fast node read before it settled
   The pump bench read the fast node 38 ns after turning the pump fully on,
   while the mid-rail was still recovering from a +68 and -140 mV excursion,
   and saw a half-span of 164 mV at ss_cold against 149.5 mV settled. The
   forced runs now start with the force held at the operating point and
   show one reference period of stability. The filter resistor was lowered
   to 1.25 kΩ (see the design review, P1-14), which leaves about 20 mV of
   margin on each side.

Altered pulse delay without breakpoints
   Changing fb's delay with ``alter`` in a paused transient gave no
   breakpoints at the new edges, and the window charge moved by up to
   1.1 fC. fb is now written as a PWL.

Shell redirection inside ngspice
   ``shell ... > file`` left the file empty, because ngspice takes ``>`` as its
   own redirection. The deck now uses sed's own ``w`` command.

Coarse step in the pump's charge
   A 50 ps step limit got the pump's charge per pulse wrong by up to 1.1 fC.
   The spur run keeps 17.8 ps, 50 steps a cycle at 1125 MHz.

Line fit over one or two periods
   A straight-line fit of the phase over one or two reference periods removed
   part of the fundamental and read the spur up to 0.54 dB low. The spur is
   now taken about the window's mean over whole periods.

False state in the bias servo
   In one mismatch sample of the pump-alone sweep the bias servo's output
   went to 9.56 V and its zero node to -1.10 V, with about 10.7 V across the
   high-resistance poly resistor, and the pump's Up current read 257 µA.
   The node has no upward clamp. Open: a drain clamp like the one on the
   zero node, or a resistor type without the voltage coefficient.

Ring mirrors' flicker noise
   The slow-path fold and the NMOS diode set most of the ring's jitter. The
   fold and the slow copy are degenerated with 4.1 kΩ and the NMOS diode
   carries four times its current, which cuts the ring mirrors' noise by
   6.5 dB at 1 MHz. The estimate at tt fell from 21 to about 11 ps, still
   over 10 ps. Longer diodes made the ring less current-starved and cut the
   DAC's span.

Degenerated copy out of saturation
   The degenerated fold at W/L = 4 pushed the slow copy out of saturation at
   full scale and cut the DAC span. It is now W/L = 8 with the drop held
   under 0.3 V.

Enable pulse as the band bench's start
   The band bench started the ring with an enable pulse, which upset the slow
   path and read the zero-code bands up to 40 % high at ss_cold. A 2 fC kick
   on the first stage starts it now.

First Kv code read low
   The ring drifts by 0.45 to 0.6 % over about 100 ns after start-up, so the
   first code of the Kv sweep read 1 to 3 % low and gave a step of ×1.156 at
   ss. The sweep now counts down from code 15. The drift comes from the open
   band plates (see "Ring creep with the pump held").

Largest Kv step at ss
   The half-unit slices step the fast pair's units by ×1.136 from code 3 to
   4 and ×1.129 from code 6 to 7, and those two steps read highest at four
   of the five corners, up to ×1.1535 at ss. A sweep counting down (second
   attempt) read ×1.137 at ss only with a DAC that was not kept. Third
   attempt: slices stepping in quarter units (1, 1, 1¼, 1¼, 1½, 1½, 1¾, 2,
   2¼, 2½, 3, 3¼, 3¾, 4 and 4½ units over the base 8), with no step over
   ×1.125 by design and the same 42.5 units in all, each quarter a w = 1 µm
   pair finger on a w = 0.5 µm tail. The band bench met the row at all five
   corners outside CI (×1.127 tt, ×1.135 ss, ×1.127 ff, ×1.120 ss_cold,
   ×1.136 ff_hot). In the clean-clone CI run of that ring, the model bench's
   ring deck at ff_hot and 125 °C ran the ring at 2.1 GHz with no Kv and no
   DAC gain, and the lock bench's check deck at tt held the ring 29 % slow:
   both are the false operating point described under "Ring creep with the
   pump held", with pair tails at tens of volts on the xhigh strips. The
   quarter slices were taken out again and the row stays open until the
   tails cannot run away in a DC solve.

Band coverage against jitter
   A ring with 1.43 times the stage current and 2.2 times the band capacitor
   area placed band 31 at mid code at 1209 MHz at ss_cold and band 0 at
   843 MHz at ff_hot, but raised the stage noise from 3.5 to 6.8 ps and cut
   the ff_hot DAC span to 37 %. It was not kept, and the band coverage at
   mid code stays open.

Acquisition beyond the proportional range
   With a residual above about 10 % after the search, the pump saturates,
   fb slips, and the sampler drives the DAC away from the target (ss_cold at
   N = 18 and ff at 125 °C at N = 14, in the model). Preset starts from the
   right code lock in 6 to 7 µs. Open: band coverage at mid code, or a DAC
   preset from the last search count, which would change the controller and
   needs a review first.

Dither skew at ss_cold
   The first-inverter loads cancel the controller's rise skew only at tt, so
   at ss_cold the DAC cells turn off about 170 ps late and the dither error is
   2.26 LSB. Matched gate pairs on every code path left the controller's own
   skew, so every cell turned on late (-3.5 LSB). A switch driver with a long
   NMOS, which turns each cell off about 150 ps after it turns on, brought the
   error to at most 0.46 LSB at the five corners, and n-diffusion degeneration
   of the sources lifted the drift margin to 0.63 % at ff and 0.94 % at
   ff_hot. That DAC was not kept: at 125 °C and the ff corner its current fell
   by 2.2 LSB from code 2047 to 2048, so it was not monotonic and the model
   bench refused it. Open.

DAC degeneration on poly
   Degenerating the DAC's sources on high-resistance poly made the current's
   temperature coefficient worse (hot over cold 1.60), because that resistor
   falls when hot. N-diffusion, which rises when hot, gave 1.33.

Tolerance in the DAC bench
   A relative tolerance of 1e-4 moved the dither figure by 0.14 LSB, because
   it is a 0.1 LSB difference of two 1000 LSB currents. The bench keeps
   2e-5.

Bandgap output settling
   At ss_cold the bandgap's divider charges 1.5 pF with about a 0.4 µs time
   constant, so vref was still 40 to 55 mV low when the filters opened. A
   four times stronger divider with a precharged filter settled the bias
   alone, but its start-up overshoot slowed the ring at tt, and it was
   reverted. Open.

Start-up bench step and stale measures
   A 20 ps step gave only 43 to 47 steps a cycle at ff and ff_hot, so the
   step is now 17 ps. A failed window measure reused an earlier window's edge
   times, so the windows now accept only edges inside themselves.

Device bypass
   ngspice's device bypass cut the start-up deck's time by a fifth but moved
   the ring's frequency by 5.5 % in a short run, so it is not used.

Impulse sensitivity step
   The charge-kick run at 100 steps a cycle gave an impulse sensitivity whose
   mean was 44 % low, and that mean sets how much flicker noise reaches the
   phase. The kick run takes 200 steps a cycle, and a probe run without
   injection at the same step is the reference for the gate-line gains.

Count windows at ss and -40 °C
   A 4 ns window caught only one edge of band 0 at about 470 MHz. The band
   windows are now 5 ns and the settle count 6 ns.

Model start-up factor
   The start-up factor's exponential underflowed on a slow path and took a
   third of the model's CPU. It is skipped once it rounds to 1, with the
   same figures.

Controller bridges at the operating point
   The lock bench's controller bridges sat at logic 0 during the operating
   point, so every line that starts high dipped for about 1 ns, kicked islow
   by 28 mV and left the ring 0.55 % slow for 60 ns. Each bridge is now split
   by the line's starting level.

Fit's centre point
   The fit took its level from a point right after the +100 mV kick, which
   read 0.8 % high, so the settling preset sat 147 codes below the transistor
   ring's code at tt. The fit now takes its level from the settled end of the
   DAC step.

Fitted oscillator's control
   The fitted oscillator read its control only at its own edges, every 4 ns,
   so the pump's 2 ns fast-node pulses were sampled and not integrated, and
   the proportional correction was about half the loop's. The oscillator now
   runs at twice the ring's frequency into a four-stage toggle divider.

Pump turned on at the first edge
   In the settling run the pump came on at the first reference edge, so the
   step's first cycle got no correction. It now comes on 2 ns before.

Model's ring table against the transistor ring
   The characterization's ring table reads 0.41 % (tt) and 1.05 % (ss) below
   the transistor ring at the same code. Started from the same code, that
   alone gave a model error of 60 and 212 % of the step: the model's
   proportional path held some 300 ps of static offset until its integral
   path had walked the DAC to its own lock code. The comparison is of the two
   loops' step responses, so the model now starts at the code where its own
   table gives the target, as the transistor run starts at the code where its
   fitted ring does, and it prints the table's error at the transistor's code
   and the code shift beside the comparison. A characterization whose ring
   settled 200 ns longer before counting moved the table by -0.15 % at band
   22 and did not close the offset, so it was not kept; the offset is still
   open as a table error.

Solver of the lock bench's decks
   KLU ran the fit run 5 % and the settling run 11 % faster at tt, but in
   the second probe run the transistor ring ran at 505 MHz from its
   operating point, where the default solver gives 1000 MHz at the same
   code. The lock bench keeps the default solver.

Phase detector left standing at the check's pump turn-on
   The +50 mV push of the fast node when the check run turned the pump on
   came from the phase detector, not from the pump. The reference ran at its
   free phase while the pump was held, so the pump could come on into an Up
   pulse from a reference edge whose feedback edge was still to come, which
   put the first early cycle at -307 ps, gave wrong-sign cycles and set most
   of the 20.0 ps a cycle of offset drift at tt. The reference is now aligned
   with the feedback at the settled offset three cycles before the pump comes
   on, and four cycles run at that offset before the counted ones. In a run
   of the check stage at tt outside CI the fast node then moved by at most
   0.5 mV at the turn-on, no cycle had the wrong sign, and the drift fell to
   6.5 ps a cycle, which the held ring's own error of 430 ppm accounts for.

Ring creep with the pump held
   With the pump held the transistor ring speeds up by 600 ppm (tt) and
   710 ppm (ss) between the probes' window at 20 to 40 ns and the check's
   settling at 158 ns, and by about 60 ppm at ff, while its slow node stays
   within 0.01 mV of the DAC node. The check's drift during its counted
   cycles follows the error at 158 ns, so the creep has mostly ended by then.
   The check run was made to start again, at most once, from a preset moved
   by the held ring's error whenever that error is over 60 ppm at the end of
   its settling, which cost one more settling of the whole loop a corner.

   Cause, from 200 ns runs of the lock bench's fit deck (ring with its bias,
   mid-rail, idle pump and DAC, band 22, kv 8, tt) outside CI, frequency in
   20 ns windows: with the open band plates floating the ring rose by
   +395 ppm from the first window to the last; with the bias filters
   bypassed by settle it still rose by +320 ppm, so the bias lines are not the
   cause. An open plate floats on its switch's junction, which clips it
   below ground as the stage swings and lets it find its level only through
   leakage. A weak PMOS pulling the open plates to the supply held the ring
   within 16 ppm but lifted them to 2.34 V peak, over the supply on a
   1.8 V switch. A minimum NMOS, gated by the band bit, that ties each open
   plate to its own stage held the ring within 10 ppm with the plates inside
   the rails (0.06 to 1.62 V); its own junctions lower the ring by 1.7 % at
   band 22.

   The ties were not kept. In a sign-off run of the ring with them (outside
   CI) the model bench's ring deck at ff_hot and 125 °C took a false operating
   point: the pair tails of eight slices sat at 18 to 157 V, where the kit's
   xhigh_po model has cut the strips' resistance by up to half through its
   voltage coefficient (it reaches zero near 140 V on the shortest strips),
   and the ring then ran at 2.1 GHz with almost no Kv, and the lock bench's
   first check probe at tt read the ring 159 % fast. The ring without the
   ties takes the right point in the same deck. An off PMOS drain on each
   tail as a clamp, as the bias block uses, still left one tail at 33 V, the
   excess across the PMOS's own drain resistance; plain Newton and gmin
   stepping both landed on the false point; source stepping with the
   transient operating point held it at ff_hot but landed on false points at
   tt and ss at 27 °C. So the check still starts again from the held ring's
   error, and the ties wait for tails that cannot run away in a DC solve.

Fast-node push read inside the pump pulse
   The check judged each cycle's fast-node push 0.3 ns after the later of
   the reference and feedback edges, which is inside the cycle's pump
   pulses: the phase detector's delay and its reset pulse keep both on for
   about 0.4 ns. Once the restarted check held the offset near its rest
   point at tt, that reading gave +1.0 mV at zero offset and the wrong sign
   at -11.5 and -10.1 ps, while readings from 0.5 to 1.5 ns after the edge
   agreed in sign with each other and with the offset on every cycle over
   10 ps. The push is now read 1 ns after the later edge.

Lock bench at ff against its limit
   In the clean-clone run the ff check needed two restarts (263 and then
   75.5 ppm), and its last check stage was still running 90 minutes after the
   bench had started, against a 100-minute limit, with the whole CI past 110
   minutes. The check now restarts at most once, which saves one 158 ns
   settling of the whole loop (about 12 minutes at ff); this was not yet run
   through a whole CI.

Lock bench limit
   ``minutes`` is a wall-clock limit, and the lock bench needs about 65 CPU
   minutes a corner, so it stopped in its check stage at 45 minutes. The limit
   is now 90 minutes, which takes the whole CI over its CPU budget.

Frequency count windows in the logic bench
   The ring's mean and the fb count covered spans up to 25 ns apart while the
   bias was still settling, and disagreed by 87 to 154 ppm. The ring is now
   averaged over exactly the counted span.

Bottom rail with a wide DAC
   With the DAC spanning 66 %, no band's bottom rail lies above any target, and
   the logic bench's rail case silently ran band 0. The case now searches N,
   the table temperatures and then the plan's smallest 40 % span, prints the
   setting, and fails when nothing qualifies.

Acquisition by frequency count
------------------------------

Count check after a preset start
   The reference-domain fb count failed its first window after a preset
   start, because the divider is released as the state begins and the window
   counted short. The first window now opens 8 cycles into the state.

One retry for two causes
   A preset acquire that walked to a rail flagged the window for 128 cycles
   before it got there, so the return to ``fine`` used the only retry and the
   rail then ended in calibration failure. The flag-run return and the rail
   exit now keep records of their own, and flags are not counted while the
   DAC sits at a rail.

Watchdog read without a synchroniser
   The sequencer read ``dropout``, which the fb domain sets at any time,
   straight into its next-state logic. A two-flop synchroniser now sits
   between them, and ``lock`` is still cleared at once.

Quarter-step boost and a 1.5 MHz step
   The quarter-step boost moves about 37 ppm a cycle in the loop bench (25 in
   the Icarus testbench's plant at 100 ppm a code), so a 1.5 MHz step of the
   reference needs about 40 cycles to be taken up, and the window counts 24
   flags in 32 first. Lock falls and the search relocks. A 1.26 MHz step
   holds with 19 to 21 flagged cycles. Not fixed, because a larger boost
   brings back the repeated boosts at 174 ppm a code. The cases stay in as
   listed misses.

Logic bench cases on the new sequence
   The case with the target below band 0 was reachable at DAC code 5 and
   locked. Its target is now set from the rail code. The rail case counted
   the cycles spent in ``fine`` as rail cycles, and the residual case assumed
   the edge band where a tie of counts keeps the neighbour. Both now measure
   on the new sequence.

Phase-integrating oscillator in the settling run
   An oscillator that integrates phase and emits fb edges from the counter's
   output stage was built to make the settling run cheaper and to divide by
   the N under test. The solver could not see an edge coming, so from 400 ps
   steps it crossed the 50 ps clock edge and placed fb 30 to 60 ps off
   (15.91 to 16.09 ring cycles in a feedback period at tt). The new check of
   the fitted divider against fb's period stopped every run, a 300 ps edge
   was worse, and the fit and settling run cost 984 CPU seconds at tt against
   about 1000 before. It did not land, and the settling run keeps the
   oscillator and ripple divider fitted at N = 16.

Ring snapshot longer than a command
   The fit's snapshot of 135 ring nodes went to one ``wrdata`` command of about
   2.7 kB. ngspice cut it, wrote no file, and the stage crashed. The nodes are
   written in groups of 20 in that work.

Band timed while the ring settled
   The band bench timed three bands in the first windows after the kick, and
   the first of them read about 0.7 % low, so band 29 looked nearer to 1 GHz
   than band 28 at ss and the Kv rows read band 29 there. Band 0 now takes the
   first window, and ss reads band 28 (991.4 MHz).

Bands away from the corner's temperature
   Building every band at -40 and 125 °C from bands 0 and 31 alone put band 16
   0.34 % off at -40 °C, because each band's share of the bank moves with
   temperature. The characterization now bends the shares through band 16 and
   checks band 21, which lands within 0.25 % at every corner.

Characterization windows cut too short
   A 20 ns time step in the start-up deck did not resolve the filters'
   opening, and the drift 60 µs later read +0.264 % against +0.097 %. A 7 ns
   count window could hold a single period at the kv 15 low point at -40 °C.
   Both were set back, to 5 ns and 10 ns.

DAC gain across the carry
   The model's trial starts first took the DAC gain across the 2047/2048 carry
   and read 198 ppm a code. It is now taken over codes 1024 to 3072.

Start-up bench with the ring stopped
   Holding the ring stopped and following its control current cut the start-up
   bench from 1567 to 78 CPU seconds at tt, but a stopped ring loads the bias
   and supply differently: settle read 1.70 µs against 1.45 and hold 0.267 %
   against 0.033 %. It was reverted, and the start-up bench still runs the
   ring throughout.

Coarser steps without a saving
   A band sweep at 35 points a period instead of 50 took 28 % fewer time points
   and no less CPU, because each point took more iterations. It was reverted.

Kv at rest read as a chord
   The model's fast-node law was a parabola through the points at ±0.15 V,
   so it read the chord (1537 MHz/V at ff) as Kv at rest, where the lock
   bench's fit read 1795. The transistor curve is nearly straight to ±85 mV
   and compresses beyond. The characterization now adds points at ±0.04 V at
   the band nearest the target, and the law passes through every point.

Comparison started across the major carry
   At ff the settling run's preset 2048 had been extrapolated across the
   DAC's major carry from the measured code 2037, so the transistor ring
   started 275 ppm above the target while the model started 67 ppm below,
   and their static offsets took opposite signs. The start file now gives
   the code where the transistor loop held lock, and the model scales its
   ring to the target there.

Kv law from band 16 alone
   The kv law was measured at band 16, while the loop locks on bands 14 to
   31 across the corners. It is now measured at the band nearest the target.

Fitted divider by the N under test
   A ripple divider of toggle flops divides by a power of two only, and a
   phase-integrating oscillator in a B-source placed fb 30 to 60 ps off
   because the solver cannot see its edges coming. An XSPICE ``d_fdiv`` on
   the ``d_osc`` edges holds the period within 0.01 ring cycles at N = 14,
   16 and 18, once its first edges are placed at the ring's measured start
   frequency rather than the fitted centre.

Start-up bench in segments
   Running the start-up bench in three segments, each restarted from saved
   node voltages with the step limit of its own ring frequency, took 19 to
   23 % fewer time points with the same figures. Restarting with ``uic``
   first failed with a time step too small, and an operating point with
   every node held did not converge, because the saved voltages keep six
   digits. In a clean-clone CI run with eight benches at once the ff run of
   that bench grew to 4.3 GB and was killed for lack of memory, so it was
   reverted and the start-up bench runs in one transient again.

Conditional blocks in a deck
   A ``.if`` in the pump deck made ngspice evaluate parameters in order, and
   the kit's resistor models then used ``rrdl`` before defining it. The deck
   keeps the ring in its netlist, and a corner run works on a copy cut
   without it.

Device bypass in the band bench
   ``.options bypass=1`` read band 0 at 1067 MHz against 417 at tt, and was
   not used.

Bandgap core oscillating when started after the supply
   With ``bias_enable`` raised after the supply ramp, as the controller
   does, the bandgap core settled at -40 °C into a 350 ns relaxation cycle
   (``vref`` 0.55 to 0.65 V at ss_cold), or into a smaller oscillation at
   1.89 V, while the start-up deck, which ties enable to the ramp, settled.
   The core amplifier's zero resistor (30 kΩ) made a pole near 4.5 MHz with
   the 1.2 pF at ``bg_first``, and opened at ``bgate`` the loop had 6.6 dB
   of gain margin at tt and 27 °C and none at -40 °C, where the crossover
   rose to 1.7 to 2.4 MHz; the start-up comparator then re-fired on each
   undershoot. A lower comparator threshold alone, a
   weaker injector alone and 2 pF on ``node_a`` each left other crossings
   oscillating. The zero resistor is now 18 kΩ and the Miller capacitor
   7.5 pF, which give at least 11 dB and 95 degrees over five process
   corners, both supplies and three temperatures (open-loop AC runs outside
   the benches), and the start-up bias bench holds the references. The
   first clean-clone CI run of that change read the ring at 2598 MHz at
   band 16 in the drift bench at ff_hot, 2015 MHz at DAC code 0 and 125 °C
   in the model's characterization at tt, and a numeric overflow in a pump
   mismatch sample, with the bias's outputs unchanged within 0.05 mV. The
   drift run's initial operating point had the ring's ``foot`` at 6.5 V and
   ``tail7`` at 134 MV: the false solutions of "The same false solutions in
   the ring", reached by gmin stepping from the slightly changed bias, with
   ``pbias`` at -0.31 V. An off PMOS drain on each of the 52 strip nodes of
   the ring did not remove them: the drift bench at ss then started at
   125 °C with ``tail0`` at 29 V beside its clamp, so the clamps were not
   kept. Any gmin step factor but ngspice's 10 (3, 4, 5, 20 or 100) found
   the true point in both decks. The drift, pump, buffer and divider decks
   and the characterization's ring decks now check ``pbias`` and ``foot`` at
   the start of each transient with the ring, take a false one again with a
   gmin step factor of 4, and stop with an error if it is still false; the
   drift bench at ff_hot and the characterization at 125 °C at tt took
   theirs again and read band 16 at 1106.8 MHz and 629.8 MHz at DAC code 0.
   The pump's overflow was plain Newton's: in mismatch sample 7 the strip
   expression of ``XRfold_source`` overflowed, which ngspice reports as an
   error before it goes on to gmin stepping, so the pump deck skips plain
   Newton from its ring run on.

Duty at the top setting
-----------------------

Duty at 1125 MHz at the slow corners
   The buffer bench searched the bands with the DAC at mid code and drew its
   mismatch samples at tt, so the 1125 MHz setting of the slow corners (band
   31, DAC code near 3000 at ss_cold) was never measured. There the duty at
   the load read 46.25 to 48.19 % over ten mismatch samples (47.60 nominal).
   Stage 3 of the ring is high for half the cycle only when read at 0.525
   (ss_cold) to 0.572 (ff_hot) of the supply, and its duty moves about 8 % for
   0.1 of the supply there. The minimum restorer and the 4/2 µm clock driver
   both had slow output edges, so each one's switching point and mismatch
   counted, and together they read stage 3 too high at ss_cold. Phase
   interpolation of stage 3 with an inverted stage 1 was tried first: the
   mixed node followed the later of the two edges and read 46.6 % at
   ss_cold, so it was dropped. The restorer is now 4/1.75 µm and the driver
   8/4 µm, which makes clk sharp and leaves one switching point that counts;
   a sweep of the two at five corners set the restorer's p/n of 2.3, which
   centres the five corners on 50 %. The buffer bench at the top setting
   reads 49.7 to 50.7 % nominal over the five corners (``signoff sim``), and
   48.87 to 50.13 % over ten samples at ss_cold in the clean-clone CI.

A false start with the foot below ground
   With the new restorer, buffer mismatch sample 19 at tt started with
   ``tail7`` at -0.99 V, ``foot`` at -12 mV and ``pbias`` at 1.49 V, and the
   ring ran with stage 3 between 0 and 0.24 V. The start check passed it,
   since it looked only for ``pbias`` below 0.3 V and ``foot`` beyond 0.1 V.
   The foot carries the sum of the tail currents, so it is above ground in
   every true start; the check now also takes a foot below ground as false,
   and a gmin step factor of 4 found the true point there. Pump mismatch
   sample 9 at tt had the same start (``pbias`` 1.52 V, ``foot`` -9.8 mV),
   and its reference spur of -71.3 dBc in earlier runs came from it; taken
   again it reads -43.7 dBc, beside the other samples.

Lock bench past its time-out
   The clean-clone CI of the restorer change failed: the lock bench had not
   finished after its 100 minutes at tt, ss or ff. Its settling run, which
   has the fitted oscillator and no ring, took 1787 to 2161 CPU s against
   1239 to 1672 in the CI before, and its probe runs 29 to 82 % more, on
   the same shared machine; the bench already took about 80 minutes a
   corner there. A second clean-clone CI of the same circuits was still in
   the check runs after 80 minutes. The time-out is now 130 minutes, so
   that the bench's rows are judged; in the clean-clone CI of f05b107 the
   bench took 69 to 80 minutes a corner and the whole CI 100 minutes. Its
   cost stays the pending item ``ci-cpu-budget``.

A false start in the loop's check run at ss
   Both clean-clone CIs of the restorer change read the lock bench's check
   run at ss wrongly: the feedback period with the pump held was 22.0 ns,
   the retry moved the preset 2108 codes up to the top of the DAC, and the
   second run read the ring 21 % fast. The check's deck (band 29, kv 11,
   preset 1959.8 codes) had started on the false solution of "A false start
   with the foot below ground": ``pbias`` at 1.290 V, ``foot`` at -8.7 mV,
   and the ring at 318 MHz. The probes' decks differ from it only in the
   controller's preset and started true in the same run, and the CI before
   the restorer change started the check true at ss. The lock bench's decks
   with the ring (fit, probes and check) had no start check; now each reads
   ``pbias`` and ``foot`` at the start, and a false start runs the stage
   again in a new process with gmin steps of 4. Run again from the CI's
   saved state at ss, the check's deck was caught, started true with gmin
   steps of 4, and read the held ring +763.6 ppm from the target at 158 ns,
   as the CI before the change did (+834.7 ppm).
