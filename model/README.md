# Loop model

The loop model is an event-driven simulator of the Recoda loop around the Verilated controller. Between two edges of `ref` or `fb` it integrates the ring's phase from the ring frequency f(band, code, vfast, kv, temperature), the fast node from the pump current through R and C2, and the slow node through its pole. The sampler decides from the level of `fb` at the reference edge, shifted by its offset, and `fb` stays high for the divider's measured high time. The window flags when an edge comes later than its threshold after the other.

Every number comes from block runs at the corner. `benches/characterize.py` writes them as plain-text tables, and `load_tables` refuses a table that is missing, garbled or not monotonic where it must be.

| File | Contents |
|---|---|
| `corner.txt` | the corner's name |
| `blocks.txt` | mid-rail, filter R and C2, slow pole, PFD delay and reset pulse, sampler offset and delay, window threshold and delay, divider delay, `fb` high time at N = 14 to 18, start-up settling time |
| `pump.txt` | Up and Down currents and the net charge a cycle at zero offset, against `vfast` from 0.75 to 1.05 V |
| `ring.txt` | at -40, 27 and 125 °C: every band at mid code, the DAC transfer as ratios to mid code, and the fast-node law for `kv` codes 0, 7 and 15 as ratios to the rest frequency at `vfast` = `vmid` ± 0.15 V, ± 0.04 V and at rest (± 0.15 V and rest away from the corner's own temperature) |
| `drift.txt` | the ring's relative frequency change against time after the bias filters open |

The ring runs are the costly part of the bench, so each one measures only what the tables hold. The DAC's current and output level come from operating points of the DAC with the ring on `islow`, and the ring's transient runs then take `islow` from a current source at that level with the DAC's measured output resistance beside it. This removes the DAC's 535 devices from every ring time step and halves the run time. The operating point is taken with the ring enabled and the ring is parked for 1 ns before it starts, because a ring parked through the operating point leaves the bias unloaded, and the bias then took over 100 ns to settle. The bands come from band 0 and each band bit alone, whose periods nearly add. Band 31 sets a pairwise term for what the sum misses, and band 21 is measured as a check that fails the bench above 0.5 %. Away from the corner's own temperature only bands 0, 16 and 31 run. Every other band keeps the share of the bank's period span from band 0 to band 31 that it has at the own temperature, and band 16 is the check there, with the same 0.5 % bound. The DAC runs only at codes 0, 2048 and 4095 and keeps the own temperature's shape in between. The fast-node law runs there at `kv` code 7 alone, and codes 0 and 15 keep the own temperature's ratio of their departure from the rest frequency to that of code 7 at each end of the swing (at tt the ratio of the chords of codes 15 and 0 moved by 1.5 % from 27 to 125 °C).

The fast-node law is measured at the band nearest 16·f_ref at mid code, which a run of the bands alone finds first at the corner's own temperature. The ring's relative Kv falls as the band rises, by 3 % from band 16 to band 22 at tt (from 1.747 to 1.694 per volt at `kv` code 7 over ± 0.04 V), and the loop locks on band 22 there. The DAC's end codes and the slow pole stay at band 16. The pump's currents come from DC sweeps, and its net charge a cycle from one reference cycle at each of 0.75, 0.9 and 1.05 V, and the DAC's operating points are taken at codes 0, 1024, 2047, 2048, 3072, 3584 and 4095. Code 512 was left out because its ratio lies within 2 ppm of the line through codes 0 and 1024 at every corner of the clean-clone run of 60898ca. Code 3584 stays, because at ss_cold it lies 640 ppm off the line through its neighbours.

Every transient and operating-point deck runs with KLU and saves only the vectors that it reads. The filter's AC run and the `.noise` decks keep the default solver, because KLU gives wrong noise spectra. The ring runs take 20 ps steps, 50 a cycle at 1 GHz, and the charge-kick run takes 200 steps a cycle, because at 100 the mean of the impulse sensitivity, which sets how much flicker noise reaches the phase, came out 44 % lower.

The ring law is separable. A band's rest frequency is multiplied by the DAC ratio and by the fast-node law, a cubic Hermite through the measured points whose slope at each point is that of the parabola through the point and its neighbours. Three points therefore give the parabola through them. Between the measured `kv` codes the law's departure from 1 is interpolated geometrically at each point. Temperature is interpolated through the three tables.

The points at ± 0.04 V are there because the pair's gain falls towards the ends of the swing. At ff, a parabola through ± 0.15 V alone gave the ring 1537 MHz/V at `kv` code 6, against 1795 MHz/V from the lock bench's small steps about the rest point.

## Building and testing

`make -C model` verilates `logic/*.sv` into `build/model/controller` and builds `build/model/recoda_model`, the loop library `build/model/librecoda_model.a` for the logic bench, and `build/model/recoda_jitter` from `model/jitter.cpp`. `make -C model test` runs the tests of the model's own measurements and its comparison, and prints `N passed, N failed`.

## Model bench

The `model` bench runs `benches/loop.py model`, which characterizes the blocks and then runs

    build/model/recoda_model TABLES OUT

The program starts the loop cold at N = 14 to 18, then ramps the locked loop from -40 to 125 °C and back at 10 °C/ms, calibrated at each end, at N = 14 and 18. For N = 16 it writes `OUT/loop.txt` for the jitter estimate. A cold start that reaches no lock within 8192 reference cycles is a failed start, and so is the cold start of a ramp, which then does not run. A failed start never gives a lock time.

| Figure | Meaning |
|---|---|
| `lock_time_us` | worst time from enable to lock over the cold starts at N = 14 to 18 that locked, band search included. It is not printed when none locked |
| `lock_time_us_nN`, `locked_nN` | the lock time at each N (printed only if it locked) and whether it locked |
| `failed_starts` | cold starts and ramp starts that never locked |
| `ramp_unlocks` | losses of lock, new searches and calibration failures in the ramps that began in lock |
| `ramps_run` | ramps that began in lock, out of four |
| `bandwidth_min_mhz`, `bandwidth_max_mhz` | Kv·Icp·R/N/2π from the chosen band and `kv` code, least and greatest over N |
| `kv_mhz_per_v_nN`, `chord_nN`, `kv_code_nN` | Kv at the chosen code, the gain state's chord count and the chosen `kv` code at each N |

The jitter estimate in `benches/noise.py` then runs the ring open-loop at the band, `kv` code and DAC code that the model locked on at N = 16, which `loop.txt` carries. Twelve charge kicks into the first stage give the impulse sensitivity as a Fourier series of four harmonics, two small currents into the gate lines give the ring's gain to each against a run without them at the same time step, and `.noise` at five points of the cycle and at the bias point, two points a decade from 3.16 kHz to 100 MHz, gives the sources. The decks whose figures the DAC's devices do not enter take `islow` from the DAC's operating point in `dac_output.txt`. `build/model/recoda_jitter` closes the loop around the sources and prints each one's share in ps rms. It is an estimate from simulated sensitivities and device noise, not a simulation of random noise.

The kick and noise settings were cut from twenty kicks, seven harmonics, ten cycle points and six points a decade. Recomputed from the schematic runs of the earlier settings in one `model` bench run at tt, the jitter moves from 11.62 to 11.47 ps and the ring stages' share from 4.20 to 3.74 ps. The share depends on which kicks sample the cycle by about as much (3.39 to 4.42 ps over 12 to 20 kicks at five harmonics), so it is good to about 15 %. The `.noise` sweep was then cut from three points a decade from 5 kHz to two from 3.16 kHz. With the loop file of the later run, the schematic sources of two `model` bench runs at tt, one with each sweep and both locked on band 22 and `kv` code 8, give 10.40 and 10.47 ps, and the largest share, the ring's own mirrors, moves from 8.66 to 8.72 ps.

## Trial starts

    build/model/recoda_model TABLES --trials

runs cold starts at N = 14 to 18 with the ring moved off its table by -18, -12, -8, 0, 8, 12 and 18 % as the controller enters the gain state, so that the fine state meets that residual. Each set runs with the DAC as characterized and with its move from mid code scaled to 110 and to 174 ppm a code over the middle half of the codes, against the DAC-gain register's reset value. It prints each start and `trial_failed_starts`. The `model` bench does not run it.

## Comparison with a transistor run

The `lock` bench writes one start file for each transistor run that it compares, and runs

    build/model/recoda_model TABLES OUT --compare FILE

once for each file. A file holds `key = value` lines, in any order:

| Key | Value |
|---|---|
| `label` | name of the run (`settling`, `check`), optional. The model's trajectory goes to `OUT/model_LABEL.txt` |
| `band`, `kv` | band and `kv` code of the run |
| `code` | DAC code at the start |
| `code_offset` | optional: codes by which the run's DAC preset sits away from the code where its ring runs at N·f_ref, 0 when absent. The model adds it to its own start code |
| `n` | divide ratio, 14 to 18 |
| `gear` | gear of an acquire start |
| `start` | `acquire` or `track`, optional, `acquire` when absent. A track start takes the finest gear |
| `step_ps` | offset of `fb` at the first reference edge, positive when `fb` is late |
| `ref_step_cycle`, `ref_step_ps` | optional pair: the reference cycle, counted from the first reference edge as 0, at which the reference's own phase is stepped, and by how much, positive when the reference moves later |
| `pump_held_cycles` | optional: reference cycles at the start with the pump held, 0 when absent |
| `lock_code` | optional: the run's mean DAC code over its held lock, fractional |
| `offsets_ps` | the transistor run's `fb` minus `ref` offset at each reference cycle from the first, space separated |

The model starts at the same band, `kv`, gear and start state, at the DAC code where its own ring table gives N·f_ref moved by `code_offset`, with the fast node at the mid-rail, the slow node settled and the PFD idle. The offset at the first reference edge is `step_ps`. With `lock_code`, the model's ring is instead scaled so that it runs at N·f_ref at that code, and the model starts at `code` itself, so it starts off the target by the same share of its own DAC step as the transistor run. This matters where the preset was extrapolated in a straight line from a measured code, because the DAC's steps on the way, such as its major carry, then leave the transistor ring off the target. The settling run at ff in the clean-clone run of 60898ca is such a case: its preset 2048 lies across the major carry from the measured code 2037, the loop locked at a mean code of 2047.44, and the model's table then puts the ring 275 ppm above the target at the start. While the pump is held, the sampler's decisions alternate and the window does not flag, as in the lock bench's harness, so the accumulator stays at its preset. It prints:

| Figure | Meaning |
|---|---|
| `compare_phase_error_pct` | largest model-minus-transistor offset over the larger of `step_ps` and `ref_step_ps` |
| `compare_correction_error_pct` | largest model-minus-transistor difference of the offset's change from one cycle to the next, with the reference step taken out at its cycle, over the largest such change of the transistor run |
| `compare_error_pct` | the worse of the two |
| `model_table_error_ppm` | the model's ring table at the transistor run's DAC code less `code_offset` against N·f_ref |
| `model_start_code`, `model_start_code_shift` | the model's start code and its distance from the transistor's |
| `model_anchor_ppm`, `model_start_error_ppm` | with `lock_code` only: the scale put on the model's ring, and its frequency at the start code against N·f_ref |

The settling runs of the clean-clone run of 60898ca were compared again with the tables of later `model` bench runs at the same corners (schematic, commit 3cd0f13), once from their start files as written and once with `lock_code` added from the runs' mean locked code. The figure is `compare_error_pct`, with the phase and correction comparisons in parentheses.

| Corner | Tables of the lock run, three-point law | New tables, start as written | New tables, with `lock_code` |
|---|---|---|---|
| tt | 13.9 % (4.0, 13.9) | 9.6 % (5.6, 9.6) | 9.1 % (5.3, 9.1) |
| ss | 5.6 % (5.2, 5.6) | 6.6 % (4.2, 6.6) | 5.2 % (5.2, 5.2) |
| ff | 27.2 % (17.9, 27.2) | 17.7 % (17.7, 13.4) | 10.9 % (10.4, 10.9) |

A loop gain off by a factor of 2 changes every correction by that factor, so the correction alone reads it as about 100 %. `make -C model test` runs the model against trajectories of its own: the same tables read 0 %, and the pump table doubled or halved reads over 20 % from an acquire start with a 500 ps step and from a track start with a held pump and a 50 ps reference step. A start preset 40 codes above the lock code reads 0 % against its own trajectory and over 20 % when the model ignores the offset.

## Caveats

The pump, PFD, sampler, window and divider are characterized at the corner's temperature only, so a temperature ramp moves the ring alone. The DAC ratio does not depend on `kv`, and the fast-node law does not depend on the DAC code. It is read at one band, so the bands that N = 14 and 18 lock on, a few bands away, take its relative Kv. The preset start of the comparison leaves out the start-up settling and the drift after the filters open. The bandwidth rows are evaluated from the tables, not measured from the loop's phase transfer. The three transistor readings of Kv at rest disagree: at tt, band 22 and `kv` code 8, the law gives 1885 MHz/V in the `model` bench run of commit 3cd0f13, where the band bench's 20 mV steps gave 1738 MHz/V and the lock bench's fit 1645 MHz/V in the clean-clone run of 60898ca, so the bandwidth rows carry a spread of about 13 %.
