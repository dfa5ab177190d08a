Design review
=============

The plan was reviewed before any circuit was designed, and the faults that the
reviewers could show with a concrete case are kept here with the fix and the
test or run that covers each. A second review of the plan added the cases
SR-1 to SR-5, and the first transistor loop added LS-1 and LS-2, which change
the controller and the lock bench. The review of the first transistor loop
(RV-1 to RV-17) and the review of the plan's second revision (PR-1 to PR-5)
follow. "Pending" means that the part which covers the case is not built yet
or that its row is not met, and the same item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - A fixed acquisition step of 4 DAC steps hunts by 110 to 220 ps through
       the decision latency, the slow pole and the proportional time constant,
       so acquire never sees 64 clean cycles and lock is never asserted.
     - Geared integrator from 4 DAC steps, halved at each early/late reversal
       down to 1/64 step. Acquire ends only at 1/64 after 64 clean cycles.
     - Controller testbench (lock from a 4.3 % residual); lock bench, which
       runs the gear down to 1/64; model ``lock_time``, met at four corners and
       pending at ss_cold.
   * - DR-2
     - high
     - At ss and N = 18 the five-step search can return a band 5.2 % fast. The
       DAC rails, and acquire had no rail exit, so the loop hung.
     - A sixth comparison on the neighbouring band keeps the nearer count.
       Acquire has a rail exit: one band toward the rail, one retry, then
       calibration failure.
     - Controller testbench (target 5.3 % above a band's mid code, rail exit);
       model bench at ss (lock time 18.1 µs).
   * - DR-3
     - high
     - A 500 ps step flags the window for 8 to 17 cycles, so a rule of 4 flags
       in 16 cycles sent track back to search.
     - Loss of lock needs flags in 24 of 32 cycles. Registers hold an
       accumulator preset and a start state.
     - Controller testbench (500 ps phase step, 1.26 and 1.5 MHz steps and
       the 24 of 32 rule); logic bench steps of ±1.26 and ±1.5 MHz in track,
       which hold lock; lock bench starts from the preset registers.
   * - DR-4
     - high
     - The bias current noise of the ring's mirror alone gives 10 to 14 ps rms.
     - The ring's and DAC's mirror gates are filtered at 10 kHz or below, and
       the filter resistors are shorted while ``settle`` is high.
     - Bias block and start-up deck; model ``jitter``, pending.
   * - DR-5
     - high
     - Presets taken at a fast node of 0.9 V are off by 13 DAC steps a
       millivolt, so a short run at the 1/64 gear measured the preset.
     - The lock run starts at the 1-step gear with a 500 ps step and runs
       until lock has been asserted and held for 100 cycles, and its figures
       are taken over those 100 cycles (RV-2).
     - Lock bench ``phase_error_ps`` with ``dac_movement_codes`` beside it;
       the band and code are measured at the loop's own fast node.
   * - DR-6
     - medium
     - A pump current from the beta multiplier moves Icp·R by 0.5 to 2.3 times
       over corners.
     - Icp is a V/R current, 150 mV across resistors of the filter's kind and
       width.
     - Pump bench at every corner; model rows ``bandwidth_low`` and
       ``bandwidth_high`` (1.77 to 2.31 MHz).
   * - DR-7
     - medium
     - The sampler's systematic skew was counted twice.
     - ``offset_ps`` is the shift of the decision point under mismatch from
       the nominal sampler.
     - Sampler bench; goal ``static_phase_error_total_ps``.
   * - DR-8
     - medium
     - The static offset adds Icp·t of net charge every cycle, so a bench at
       zero offset reads the spur 4 dB low.
     - The pump bench runs the ring at 1125 MHz with fb 25 ps early and late.
     - Pump bench ``spur_dbc``.
   * - DR-9
     - medium
     - The delta-sigma carry on code 1023 wrapped to 0.
     - The accumulator saturates at 1023 × 256 and the rail test reads the
       clamped code.
     - Controller testbench (both rails).
   * - DR-10
     - medium
     - A short fb pulse gives the sampler the wrong sign once fb leads by more
       than its high time.
     - ``fb`` is high for 5 to 11 ns of each cycle.
     - Divider bench ``fb_high_min_ns`` and ``fb_high_max_ns``.
   * - DR-11
     - low
     - Temperature inversion at low supply may make ss at -40 °C the slowest
       case, which no corner covers.
     - The crossings are run once before the corners close.
     - The temperature crossings (ss at 1.71 V and -40 °C, ff at 1.71 V and
       125 °C) were run and became corners 4 and 5 of the locked limits
       (RV-15). The passive crossings (``make crossings``) were run outside
       CI before the filter and ring changes, and stand in
       ``signoff/pending`` until they are run again.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - high
     - After a search with 4.3 % of error only 0.7 % of DAC range may remain on
       one side, so a temperature drift after lock can rail the DAC and send
       the loop back to search.
     - A 12-bit DAC spanning at least 40 % of frequency (RV-8, PR-5). The
       raw drift is no row of its own: the locked row ``drift_margin`` holds
       the DAC's span left after the worst search against the drift.
     - Row ``drift_margin`` (drift deck ``margin_pct``) at five corners,
       pending at ff and ff_hot; model row ``temperature_ramp``.
   * - SR-2
     - high
     - No bench starts the bias from zero, yet the search relies on it settling
       within the 64-cycle settle state.
     - A supply ramp from zero with bias, mid-rail and ring, at every corner.
     - Rows ``startup_settle`` and ``startup_hold`` (start-up deck) at every
       corner. The deck holds the mid-rail as a divider, not the mid-rail block.
   * - SR-3
     - medium
     - A large negative static phase error passes a signed maximum and lowers
       the goal's total.
     - ``phase_error_ps`` is the magnitude of the mean offset, taken in each
       run before any worst case is picked.
     - Measurement tests with offsets of both signs; lock bench.
   * - SR-4
     - medium
     - The spur is judged at 25 ps of offset while the rows allow 40 ps.
     - The pump bench also prints the spur with fb 40 ps early and late.
     - Row ``reference_spur_40ps`` (pump bench ``spur_40ps_dbc``) over ten
       mismatch samples, which run at tt only.
   * - SR-5
     - medium
     - A write of S during search or acquire ends in a latched calibration
       failure.
     - Any change of S outside reset restarts the search from its first
       comparison, and S reaches the counter only then.
     - Controller testbench (a write of S in every state).

Transistor loop
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LS-1
     - high
     - At tt the loop reaches the 1/64 gear in acquire and enters track with
       about 150 ppm of residue from the 1/32 gear, which takes about 50 cycles
       to remove at 1/64 step. The 32-decision rule then raised the step back to
       one DAC step while the phase stayed inside the window, and the loop went
       back to hunting.
     - In track the step is raised only after 32 decisions of one sign during
       which the window has flagged. A frequency step flags the window and is
       still caught.
     - Controller testbench (500 ps phase step keeps the fine step, 1.26 MHz
       step raises it); lock bench at tt.
   * - LS-2
     - medium
     - The whole loop on transistors needs about 300 reference cycles
       (4.7 µs) from the 500 ps step to the end of the lock run, which is about
       80 CPU minutes at tt.
     - The lock bench uses the specification's two-run form: a settling run
       with the oscillator and dividers fitted at the corner, and ten cycles on
       transistors started in lock.
     - Lock bench rows ``lock_check_count`` and ``lock_check_sign``.

First transistor loop
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - high
     - A lock run at tt that settled where the delta-sigma dither crossed a
       major carry kept a ±100 to 230 ps wander, because each code change
       kicked the DAC's gate line and cells that turned off let their sources
       fall to ground.
     - Current-steering DAC cells with a dump node at ``islow``'s level,
       cascoded sources, unary top bits and a large gate-line capacitor.
     - Own row ``dac_dither`` (DAC bench ``dither_error_lsb``) at every
       corner, pending at ss_cold (2.2 LSB); lock bench settling runs at tt,
       ss and ff (lock error 7.1 to 12.1 ps).
   * - RV-2
     - high
     - The lock run ended 20 cycles after the fourth reversal at the finest
       gear, half a limit cycle, and did not need lock.
     - The settling run ends after lock has been asserted and held for 100
       cycles, and every loop figure is taken over those cycles.
     - Lock bench rows ``lock_typical``, ``lock_corners``,
       ``static_phase_error`` and the fast-node rows at tt, ss and ff.
   * - RV-3
     - high
     - The ten-cycle transistor check did not start in lock, a missing
       decision counted as right, and at ff only late cycles were judged.
     - The check starts from a settled ring, runs once early and once late,
       prints the offset's drift per cycle, and counts a missing decision
       wrong. The reference is aligned with the feedback before the pump
       comes on and four cycles run at the settled offset before the counted
       ones, and the run starts again from a corrected preset when the held
       ring is over 60 ppm from the target after settling.
     - Own rows ``lock_check_count``, ``lock_check_sign`` and
       ``lock_check_drift`` at tt, ss and ff, all three met there in the
       clean-clone CI of f05b107 (drift at most 1.81 ps a cycle, at ff);
       measurement tests.
   * - RV-4
     - medium
     - The fitted oscillator took Kv from a parabola through the pump's full
       swing 15 to 30 ns after a DC start, the slow pole from its design value
       and fb's edge from a fixed shape.
     - Kv from small steps around the rest point after 150 ns or more, the slow
       pole from a DAC-step run, fb's edge from the counter's output stage.
     - Lock bench fit log; row ``model_agreement``.
   * - RV-5
     - high
     - The loop rested at vdd/2 while the benches held the fast node at 0.9 V,
       and a fully-on pump left 0.75 to 1.05 V at the supply's ends.
     - ``vmid`` and the pump's 150 mV come from a PNP bandgap, the ring's pair
       compares ``vfast`` with ``vmid``, and the benches take ``vmid`` from the
       mid-rail block.
     - Own rows ``pump_full_up`` and ``pump_full_down`` at five corners,
       without mismatch samples, met since the filter resistor fell to
       1.25 kΩ (P1-14).
   * - RV-6
     - high
     - Kv at 1 GHz spanned 474 to 2120 MHz/V over the corners, so the bandwidth
       spanned about 0.7 to 3.2 MHz.
     - A 4-bit Kv code on the fast-path tail, set by the state ``gain`` from
       two forced counts.
     - Own rows ``kv_span``, ``kv_step`` and ``kv_rest`` (band bench); model
       rows ``bandwidth_low`` and ``bandwidth_high`` at every corner.
   * - RV-7
     - high
     - The fast pair's divider reference, the mid-rail and the slow-path
       resistor gave about 6.6, 9 and 4 ps rms by the plan's own arithmetic.
     - The pair's reference is ``vmid``, a quiet bandgap output, and a lower
       slow-path resistor with a larger capacitor.
     - Model row ``jitter`` with every source from ``.noise``, pending (6.8 to
       15.3 ps, most of it from the ring's own mirrors and the DAC current).
   * - RV-8
     - high
     - The ring moves 10.5 % over temperature at a fixed band and code, more
       than the DAC span left after a search, and the project's row
       ``ring_drift`` held the raw drift to a limit no DAC change can meet.
     - A 12-bit DAC spanning at least 40 % of frequency that tracks the ring's
       base current. The locked row ``drift_margin`` replaces ``ring_drift``,
       because it holds the DAC span left after the worst search against the
       drift, which is what decides whether the loop stays locked.
     - Row ``drift_margin`` at every corner, pending at ff and ff_hot (about
       -3.3 %); model row ``temperature_ramp``, met at every corner in the
       clean-clone CI of f05b107.
   * - RV-9
     - medium
     - The kit scales mismatch by ``mult``, so every ``m=`` drew one finger's
       offset.
     - Every kit device with ``m=N`` carries ``mult=N``.
     - Every mismatch row, rerun.
   * - RV-10
     - high
     - Under Verilator a reset held from time zero never reset the register
       block, because it was clocked by a gated write clock.
     - The registers are written on the reference clock with a write enable.
     - Logic bench (Verilator) normal starts; Icarus reset test.
   * - RV-11
     - medium
     - In track 24 window flags came before 32 same-sign decisions, so a
       frequency step above about 1.0 MHz lost lock.
     - The boost needs 8 same-sign decisions in a run with flags.
     - Logic bench frequency steps of ±1.26 and ±1.5 MHz, also at the plan's
       smallest 40 % DAC span. All hold lock on tables from the present tt
       characterization. On the older tables, whose DAC step was about 60 ppm,
       the +1.5 MHz step lost lock.
   * - RV-12
     - medium
     - A window that kept flagging held acquire forever with neither lock nor
       failure.
     - Calibration failure after 4096 cycles in fine and acquire without
       track, counted from the search across the returns to fine.
     - Logic bench cases with the flag held high, flagging every other cycle,
       and flagging half the time after a return to fine.
   * - RV-13
     - medium
     - With the reference stopped ``lock`` stayed high.
     - A watchdog in the ``fb`` domain clears ``lock`` when 4 ``fb`` edges pass
       without a reference edge.
     - Logic bench case with the reference stopped.
   * - RV-14
     - low
     - A preset start skipped settle, so the bias filters opened cold.
     - Preset starts pass through settle.
     - Logic bench preset cases.
   * - RV-15
     - high
     - At the crossings the window flagged at 130.8 ps, the drift after the
       filters opened was 1.78 %, Kv was 474 MHz/V and the duty cycle left
       little for mismatch.
     - The crossings are corners 4 and 5 of the locked limits.
     - Every block row without mismatch samples at five corners. The rows
       with samples (mismatch, spur, net charge, sampler offset, duty cycle,
       window threshold) run their samples at tt only.
   * - RV-16
     - medium
     - The controller testbench read the phase as if fb had a 50 % duty and
       had no noise.
     - The logic bench's plant reads fb's level with the divider's measured
       high time and adds fixed-seed jitter.
     - Logic bench.
   * - RV-17
     - low
     - The lock bench's own measurements had no tests, and two of them paired
       edges by different rules.
     - They move into the measurement code with known-answer tests.
     - Measurement tests (``make test``).

Second revision of the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - PR-1
     - high
     - With 32-cycle counts the Kv count was about 13 at the target with ±2
       counts of error, so the bandwidth could land at 1.34 or 2.7 MHz.
     - 128-cycle counts each way, a target count from the band bench's
       chord-to-slope ratio, and a code spanning 5 times with no step above
       ×1.15.
     - Model rows ``bandwidth_low`` and ``bandwidth_high`` at five corners
       (1.77 to 2.31 MHz); own rows ``kv_span`` and ``kv_step``, pending at
       ss_cold and ss.
   * - PR-2
     - high
     - If ``kv`` switches tail units in and out, the rest frequency moves by
       10 % or more after the band was chosen.
     - Units not in the pair are split evenly between the ring and the dump by
       a fixed branch.
     - Own row ``kv_rest`` (band bench).
   * - PR-3
     - high
     - The 1.78 % drift after the bias filters opened at ss and -40 °C outran
       the fine gear, so lock took about 30 µs.
     - The filters open without a step, and the own row on that drift holds
       0.25 %.
     - Own row ``startup_hold`` at five corners, pending at ss_cold
       (0.27 %); model row ``lock_time``, pending at ss_cold, where N = 18
       never locks.
   * - PR-4
     - high
     - At N = 18 with the bandwidth 20 % high, 3 fC of the pump's own charge
       plus 4 fC from a 40 ps offset gave -34.4 dBc.
     - The pump's own net charge is held to 1.5 fC.
     - Own row ``pump_net_charge`` and rows ``reference_spur`` and
       ``reference_spur_40ps``, each over ten mismatch samples at tt, the
       only corner at which samples run.
   * - PR-5
     - medium
     - The search error and the temperature drift can fall on the same side
       of mid code, leaving 0.2 % of a 30 % DAC.
     - The DAC spans at least 40 % at every corner.
     - Row ``drift_margin``; model row ``temperature_ramp``.

Rail exit in acquire
--------------------

The logic bench around the loop model found that the plan's rail exit in
acquire could not lock (LB-1). The change below was reviewed before it was
built, by one reviewer who had only the specification and the plan and who
worked the cases on a reference-rate loop model of its own (RA-1 to RA-4). No
circuit was simulated for this review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LB-1
     - high
     - With the DAC spanning about ±20 % and band steps of 2 to 5.5 %, "one
       band toward the rail, DAC to mid" moves the ring 15 to 18 % away from
       the target, beyond the proportional path's pull-in of about 12 %. The
       sampler then reads early while the PFD pushes Up, and acquire times out
       into calibration failure.
     - The exit keeps the DAC code at the rail on the new band, resets the gear
       to 4 DAC steps and restarts the acquire timer.
     - Logic bench cases at the top and bottom rail (both lock, 317 and 286
       cycles after the exit). The Icarus testbench checks the code kept at
       the rail, the gear, the cleared timer and the hold, and lists as misses
       its two older band layouts with 18 and 21 % gaps, which no exit can
       bridge and which end in calibration failure.
   * - RA-1
     - high
     - N = 16, bandwidth 20 % low, fb high 5 ns, ring 4.3 % fast at mid code:
       18 of 64 starting phases ran the 4-step integrator the wrong way in the
       first 11 cycles, while the phase lay outside fb's high time, and ended
       in calibration failure without reaching a rail.
     - The integrator holds its code for 32 cycles at the start of acquire and
       after the rail exit, while the proportional path pulls the phase in.
     - Logic bench case from 64 starting phases at the reviewer's settings
       (all lock, the slowest after 518 cycles). The loop model locks from
       every phase without the hold as well (slowest 959 cycles), so this case
       does not reproduce the failure and the hold is kept on the review's
       arithmetic.
   * - RA-2
     - medium
     - From the search's mid-code start the DAC never reaches a rail when the
       target lies beyond its reach: the loop slips, the gear falls to 1/64 and
       the acquire time-out fires.
     - None in the logic. The rail exit serves preset starts and drift during
       acquire, and a cold start whose target lies beyond the DAC's reach ends
       in calibration failure. The datasheet says so.
     - Logic bench case with a target no band reaches.
   * - RA-3
     - low
     - After a rail exit the loop can lock 0 to 5.5 % from the rail, less than
       the 10.5 % drift the budget keeps on each side, so a later drift sends
       track back to search.
     - None. Track's own rail exit returns to search, which restores the
       margin. The datasheet lists it as a limit of preset starts.
     - Not covered by a case.
   * - RA-4
     - low
     - Read literally, the rail count keeps running while the DAC stays at the
       rail, so calibration fails one cycle after the exit.
     - The exit clears the rail count together with the gear and the acquire
       timer.
     - Logic bench rail cases and the Icarus rail cases, which read the rail
       count after the exit.

Filter resistor and pump swing
------------------------------

With Icp·R at 150 mV the plan places the fast node exactly on the 0.75 and
1.05 V limits of the fully-on rows, so any error in the reference, the mirrors
or the mid-rail fails one of them. The schematic read 0.729 to 1.058 V over the
five corners. A change to 135 mV was put to one reviewer, who had only the
specification and the plan and worked the cases by arithmetic (P1-1 to P1-14). No
circuit was simulated for this review. The reviewer's preferred form was built:
R falls to 1.25 kΩ and C2 rises to 1.2 pF, while Icp stays 100 µA and the
reference stays 150 mV. So Icp·R is 125 mV, Kv·R and the spur are unchanged,
and the calibrated Kv rises by 1.2 times (1.61 GHz/V at N = 16). The gain
state's target count stays at 52, because Kv·Icp·R does not change.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1-1
     - high
     - At ss_cold the built half-span is 164.5 mV, 9.7 % over 150 mV. Scaled to
       135 mV it still puts vfast at 0.7455 V with Down held.
     - Icp·R of 125 mV, which keeps 0.754 V there with the same error.
     - Pump bench ``vfast_dn_v`` and ``vfast_up_v`` at five corners.
   * - P1-2
     - medium
     - vmid sits 2 to 7 mV below 0.9 V, which the margin must absorb.
     - The pump bench prints vmid beside the held fast node.
     - Pump bench at five corners.
   * - P1-3
     - medium
     - The held rows read vfast against ground, so the mid-rail's output
       resistance adds to Icp·R there (145 Ω would explain the ss_cold excess),
       while the loop sees only vfast against vmid.
     - The pump bench prints both.
     - Pump bench at five corners.
   * - P1-5
     - medium
     - The chord-to-slope ratio behind the target count was taken over 0.3 V.
     - The count target stays 51.5, independent of Icp·R; the band bench
       reads the chord over the new ±125 mV.
     - Band bench chord, model bench bandwidth rows at N = 14 to 18.
   * - P1-6
     - medium
     - At N = 18 the target Kv is 1.81 GHz/V, and ff_hot's top code reaches
       2.16 GHz/V at the band nearest 1 GHz, one step to spare.
     - None in the plan. The Kv code must reach the target at the 1125 MHz
       band.
     - Model bench bandwidth rows at N = 18 at five corners.
   * - P1-7
     - medium
     - The spur's own-charge term grows with Kv·R, which P1-14 leaves
       unchanged.
     - None needed for P1-14.
     - Pump bench spur rows with ten samples.
   * - P1-8
     - low
     - A lower Icp would raise the mismatch share; P1-14 keeps 100 µA.
     - None needed for P1-14.
     - Pump bench mismatch row with ten samples.
   * - P1-9
     - low
     - The fast node's jitter share grows with Kv; R's own noise falls to
       4.55 nV/√Hz, so the share is 2.19 ps against 2.0.
     - None.
     - Model bench jitter estimate.
   * - P1-12
     - medium
     - Kv moves by up to 1.47 times with temperature after the start-up
       calibration (ss against ss_cold at the top code), so at N = 18 the
       spur can reach -34.8 dBc. This is the plan's own fault, not moved by
       the change.
     - None yet.
     - Not covered by a case.
   * - P1-4
     - low
     - The held-pump figures come from the schematic, while the pump's rows
       are judged on the extracted pump once it is drawn.
     - The pump bench runs on the extracted netlist once the pump is drawn.
     - Pending with the pump layout.
   * - P1-10
     - note
     - The static phase error and the bang-bang path do not move, because
       Kv·Icp·R is unchanged.
     - None needed.
     - Lock bench ``phase_error_ps``.
   * - P1-11
     - note
     - Start-up and the mid-rail's load do not get harder.
     - None needed.
     - Model bench ``lock_time_us``.
   * - P1-13
     - note
     - The Kv code spans 4.65 times at ss_cold, short of 5, with or without
       the change; the targets still lie inside it.
     - None from this change.
     - Band bench ``kv_span``.
   * - P1-14
     - note
     - A lower R at the same Icp gives the same Icp·R with Kv·R, the spur and
       the mid-rail's load unchanged.
     - Built.
     - Pump, band, model and lock benches.

Second transistor loop
----------------------

The second transistor loop was reviewed after it landed: its circuits, the
controller and its benches, the model and its jitter estimate, and the
documents were read, the lock bench was run from three starts that the project
had not run, the controller was run under mutations, and the model was run
from other starts and with scaled tables. The third revision of the plan
carries each fix, and its own review added P3-1 to P3-5.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR-1
     - high
     - Past about 8 % of residual after the band search, acquire drove the DAC
       the wrong way: the pump held the offset as a phase lag longer than fb's
       high or low time, the sampler read the wrong side of fb, and every
       reversal halved the gear.
     - A ``fine`` state presets the DAC from the search's count and the
       DAC-gain register, and corrects once from a second count. The gear
       halves only at reversals outside runs of window flags, and 128 flagged
       cycles send acquire back to ``fine`` once.
     - Logic bench: residuals of ±8, ±12 and ±18 % after the search at 110
       and 174 ppm a code lock through one visit of ``fine``. Model
       ``lock_time`` and ``lock_failures`` at five corners. The lock bench's
       starts away from the fitted code did not run (see TR-7).
   * - TR-2
     - high
     - The bands covered the range only with the DAC at a rail: at mid code
       band 31 reached 1006 MHz at ss_cold and band 0 was 997 MHz at ff_hot.
     - The bands cover 875 to 1125 MHz at mid code with the fast node at
       ``vmid``, at every corner.
     - Pending: ``range_mid_high`` reads 1064.7 MHz at ss and 1005.2 at
       ss_cold, and ``range_mid_low`` 962.1 MHz at ff_hot. The ring's rework
       to the third revision is the next part.
   * - TR-3
     - high
     - The model printed its 8192-cycle cap (131 µs) as the lock time of a
       start that never locked, and counted cold starts that never locked as
       ramp events.
     - The model prints ``failed_starts``, held to zero by the row
       ``lock_failures``, gives the lock time only over the starts that
       locked, and counts only losses in ramps that began in lock.
     - Model bench: ``failed_starts`` (row ``lock_failures``) and
       ``lock_time`` over the starts that locked, at five corners.
   * - TR-4
     - high
     - Jitter 11.6 ps at tt, 15.0 at ff and 15.3 at ss_cold, mostly from the
       ring's own mirrors and the DAC cells, downstream of the 10 kHz filters.
     - A 3 ps share for the ring's current after the last filter, with
       flicker sizing, PMOS where headroom allows and the filters at the last
       gates.
     - Pending: model ``jitter`` at five corners. The ring's current is
       reworked in the next part.
   * - TR-5
     - high
     - The ring drifted 17 to 21 % over temperature at ff because the
       constant-gm current rises 61 %, and ``drift_margin`` read -3.3 %.
     - The ring's base current and the DAC's full scale come from a
       near-zero-TC bandgap current.
     - Pending: ``drift_margin`` at five corners. The bias is reworked in the
       next part.
   * - TR-6
     - medium
     - The DAC stepped 11.9 LSB at 2047/2048 at ss_cold without mismatch,
       with its NMOS switches at threshold, and the dither gave 9.2 ps rms of
       phase wander in the model.
     - Switches with overdrive, each pair from one retimed latch, and a step
       within 1 LSB at every major carry.
     - Pending: DAC bench ``dac_dither``. The DAC is reworked in the next
       part.
   * - TR-7
     - high
     - The lock bench's fitted divider divided by 16 whatever N was, and a
       step with fb early was always rejected, so no other N or early step
       had run.
     - The fitted divider takes the N under test and is checked against the
       fb period. Either sign of step and a DAC preset offset are accepted and
       passed to the model.
     - Pending (row ``lock-bench-starts``). A lock bench with an XSPICE
       ``d_fdiv`` dividing by the N under test into the counter's own output
       flop, checked against fb's period, locked at tt outside CI from 700 ps
       early at N = 14, 16 and 18 and from a DAC preset 150 codes above the
       fitted code. The preset 150 codes below was stopped by the divider
       check on one period of 16.07 ring cycles, and the one-run check read
       1.4 to 2.9 ps a cycle of drift from run to run, so it did not land. A
       planted divider at N + 1 stopped that bench. The lock bench in CI
       still runs N = 16 with fb late.
   * - TR-8
     - high
     - ``model_agreement`` compared the model only with the settling run, on
       a fitted ring and divider, and passed a pump table ×1.5 (16.4 %).
     - The model is compared with the settling run and with the transistor
       check run, each on the phase error and on the correction per cycle.
     - Partly: ``model_agreement`` is the worse of the phase and the
       correction-per-cycle comparisons with the settling run, which now
       hands the model the code where the transistor loop held lock. The
       comparison with the check run waits for TR-7. Model test: a doubled
       pump table reads 98.2 % from an acquire start and 87.9 % from a track
       start. The fast-node law through every measured point took the stored
       settling runs of 60898ca from 13.9, 5.6 and 27.2 % to 9.1, 5.2 and
       10.9 % at tt, ss and ff (model, tables of the model bench at 3cd0f13),
       and a copy of the ff tables with Kv 40 % low reads 35.5 %.
   * - TR-9
     - medium
     - The bandwidth rows evaluated Kv·Icp·R/N from the tables instead of
       measuring the loop.
     - The model measures the -3 dB point of its phase transfer.
     - Pending: not started.
   * - TR-10
     - high
     - A ring that stopped with fb high kept ``lock`` asserted for about 2 ms,
       because the watchdog is clocked by fb.
     - The reference domain checks the synchronised fb count every 64 cycles
       in acquire and track.
     - Logic bench: with fb stuck high or stuck low in track, ``lock`` falls
       20 cycles later.
   * - TR-11
     - high
     - The logic bench passed under several mutations and ignored the
       simulator's exit status and the reset test's failure lines.
     - The bench counts every failure, checks the Kv code and the quiet count
       exactly, adds a flag-loss case and a structural check of the fb
       crossings.
     - Logic bench: ``logic_failures`` counts both simulators' failed checks,
       exit status and unparsed lines. Kv code and quiet count checked
       exactly, flag-loss case, ``crossing_violations`` from a Yosys script,
       and the mutation table below.
   * - TR-12
     - high
     - CI took 346 CPU minutes, and on a loaded machine 605 CPU minutes and
       121 minutes of wall time, past CI's limit.
     - Bench budgets that sum to 200 CPU minutes with fault reruns.
     - Not met: CPU minutes printed by CI (see P3-2).
   * - TR-13
     - medium
     - Model inputs stood in for measurements: a DAC line through three
       codes, the rest point set to one at every Kv code, the drift from the
       bias current's ratio, and nominal tables that no make target rebuilt.
     - Measure the DAC at inner codes, the rest point at every Kv code and
       the drift from ring runs, and generate the nominal tables.
     - Pending: the next part.
   * - TR-14
     - low
     - The PFD's reset pulse was 269 to 278 ps at ss and 156 ps at ff.
     - The reset is timed from a replica stage on a bias that tracks the
       transistors.
     - Pending: ``pfd-reset-pulse``.

Third revision of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P3-1
     - high
     - A secant through two 64-cycle counts, each good to 1.56 %, can take
       the wrong sign (+3.11 % preset to +4.34 %), and equal counts give no
       slope.
     - ``fine`` corrects once with the gain register, never a secant, and
       128 flagged cycles send acquire back to ``fine``.
     - Logic bench residual cases at 110 and 174 ppm a code hand acquire 0.10
       to 2.56 % of residual. Model ``lock_time`` 17.1 to 17.9 µs at five
       corners.
   * - P3-2
     - high
     - The CI allocations summed to about 375 CPU minutes.
     - Allocations that sum to 200 with fault reruns.
     - Not met: see the row ``ci-cpu-budget`` of the pending list and the CPU minutes that CI prints.
   * - P3-3
     - medium
     - At 174 ppm a code with the bandwidth 20 % low, a one-step boost
       overshoots by about 700 ppm, flags the window again and fires over 100
       times in 3000 cycles.
     - The LSB is at most 150 ppm, and the boost rises to a quarter step and
       halves back at each reversal.
     - Logic bench: at 174 ppm with the bandwidth 20 % low the boost fired
       once in 3000 cycles. The quarter step does not take up a 1.5 MHz step
       before 24 flags in 32, so lock falls and the search relocks there
       (listed misses). The LSB reads 110 to 174 ppm in the band bench, so
       the 150 ppm bound waits for the DAC's rework.
   * - P3-4
     - low
     - 10 nV/√Hz on the fast node gives 2.22 ps against its 2 ps share.
     - 9 nV/√Hz, share 2.2 ps.
     - Pending: model ``jitter`` by source, next part.
   * - P3-5
     - low
     - The ring current's noise target was worked at tt, and at ss_cold its
       share was about 14 ps.
     - 4.7 times lower at the worst corner.
     - Pending: model ``jitter`` at five corners, next part.

Bias start in the controller's order
------------------------------------

A fault found after the second transistor loop, outside a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - BS-1
     - high
     - Enabled after the supply, the bandgap oscillated at -40 °C
       (``vref`` 0.55 to 0.65 V at ss_cold).
     - Zero resistor 18 kΩ, Miller 7.5 pF: 11 dB gain margin.
     - Start-up bias bench, five corners and -40 °C.

Duty at the top setting
-----------------------

A fault found after the second transistor loop, outside a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DT-1
     - medium
     - 1125 MHz at ss_cold (band 31, DAC near 3000): duty 46.25 % under
       mismatch.
     - Restorer 4/1.75 µm, clock driver 8/4 µm: one sharp switching point.
     - ``duty_cycle_top``, ss and ss_cold, ten samples each.

Mutations of the controller
---------------------------

Each mutation is a patch in ``tests/logic/mutations/`` that
``tests/logic/mutations/run.sh`` applies to a copy of the logic, the model and
the logic bench, and then runs the logic bench on the copy. CI does not run
them. A mutation is caught when ``failures`` or ``crossing_violations`` is
above zero. All six were run once on the controller of this revision.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 12 42

   * - Mutation
     - Result
     - failures
     - crossing_violations
     - Caught by
   * - Quiet count 65
     - caught
     - 7
     - 0
     - The exact quiet count before track, at the seven normal starts.
   * - Quiet count 16
     - caught
     - 12
     - 0
     - The same check, and the Icarus testbench ran out of cycles.
   * - Window-lost threshold 25
     - caught
     - 3
     - 0
     - The flag-loss cases of both benches (27 and 26 cycles).
   * - Kv law one code off
     - caught
     - 11
     - 0
     - The Icarus Kv-law sweep (294 of 1203 chords wrong) and the exact Kv
       code at the seven normal starts.
   * - fb count synchroniser removed
     - caught
     - 1
     - 40
     - The crossing check alone, because RTL simulation cannot see it.
   * - Early and late inverted
     - caught
     - 135
     - 0
     - Almost every case.
