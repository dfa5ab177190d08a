* Oscillator core start-up

* Supply ramp through the package
Vdd supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 2
Cdecouple vdd 0 200p

* Sense the supply current of the bias and mid-rail blocks
Vbias_sense vdd vdd_bias 0
Vmidrail_sense vdd vdd_midrail 0

* Oscillator core with its bias and mid-rail
Xbias vdd_bias 0 enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd_midrail 0 i_mid vref vmid midrail
Xfilter vfast vmid 0 filter
Xring vdd 0 i_ring islow vfast vmid band0 band1 band2 band3 band4 0 0 0 0 enable clk ring
Xdac vdd 0 i_dac 0 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 islow dac
Cw_i_ring i_ring 0 15f
Cw_i_dac i_dac 0 15f
Cw_islow islow 0 15f
Cw_vref vref 0 10f
Cw_vmid vmid 0 10f
Cw_vfast vfast 0 10f

* Reference diodes of the pump and window
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_i_pump i_pump 0 10f
Cw_i_window i_window 0 10f

* Prescaler and buffer loads on clk
Cw_clk clk 0 10f
Xbuffer_in clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Cw_clk_b clk_b 0 10f

* Tie-off levels for enable, band 16 and the DAC's mid code
Rlow low 0 10k
Xhigh_inv low 0 0 vdd vdd high sky130_fd_sc_hd__inv_1
Cw_high high 0 10f
Renable high enable 1k
Rband4 high band4 1k
Rd9 high d9 1k
Rband0 band0 0 1k
Rband1 band1 0 1k
Rband2 band2 0 1k
Rband3 band3 0 1k
Rd0 d0 0 1k
Rd1 d1 0 1k
Rd2 d2 0 1k
Rd3 d3 0 1k
Rd4 d4 0 1k
Rd5 d5 0 1k
Rd6 d6 0 1k
Rd7 d7 0 1k
Rd8 d8 0 1k

* Settle from the controller through two kit inverters, released 1 us after the ramp
* The source follows the supply ramp, so settle stays asserted while the supply comes up.
Vsettle_source settle_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0001u 0)
Rsettle_source settle_source settle_in 50
Xsettle_inv1 settle_in 0 0 vdd vdd settle_mid sky130_fd_sc_hd__inv_1
Cw_settle_mid settle_mid 0 5f
Xsettle_inv2 settle_mid 0 0 vdd vdd settle sky130_fd_sc_hd__inv_2
Cw_settle settle 0 10f

* KLU runs this size of deck faster than the default solver
* Device bypass is left off. It saved up to a quarter of the cost a nanosecond but moved the ring's frequency by 5 % in a short start-up run.
.options method=trap klu

.control
set num_threads=1
set noinit

* Plan the segments
* The run restarts twice, at 1.0 and 1.8 us, from the node voltages that wrnodev saved, so each segment
* can take the step limit of its own ring: 25 ps on the ramp, where the ring stays under 800 MHz at every
* corner, 17 ps while it settles (50 steps a cycle at 1165 MHz, ff_hot), and for the hold 50 steps a
* cycle at 1.03 times the fastest window before it. A window with fewer than 50 steps a cycle withholds
* every figure.
* Restarts fall where the supply is flat and the ring swings rail to rail, because a ring that has not
* started yet could sit at a restart's operating point.
* Values that outlive a segment stay in the const plot and are written only by index.
setplot const
let windows = 43
let frequency = vector(44)*0
let window_start = vector(44)*50e-9
let first_edge = vector(44)*0
let edges = vector(44)*0
let window_step = vector(44)*0
let segment_end = vector(3)
let segment_end[0] = 1e-6
let segment_end[1] = 1.8e-6
let segment_end[2] = 2.22e-6
let segment_step = vector(3)
let segment_step[0] = 25e-12
let segment_step[1] = 17e-12
let segment_begin = vector(3)*0
let supply_volts = 0
let fastest = 0
let failures = 0
let segment = 0

* Write the deck that every restart loads
* It is cut from run.sp, the deck as sign-off writes it with the corner's models and parameters.
shell sed -n -E -e "/^[.](param|include|options?|temp|lib)[[:space:]]/w startup_header.sp" run.sp
shell sed -n -E -e "/^[.]control/q" -e "/^[.*]/d" -e "w startup_body.sp" run.sp
echo "* start-up segment" > startup_segment.sp
echo ".include startup_header.sp" >> startup_segment.sp
echo ".include startup_body.sp" >> startup_segment.sp
echo ".include startup_state.ic" >> startup_segment.sp
echo ".end" >> startup_segment.sp

while segment < 3
  setplot const
  let t_begin = segment_begin[segment]
  let span = segment_end[segment] - t_begin
  if segment = 2
    if fastest < 100
      echo "error: the ring ran under 100 MHz before the last segment"
      let failures[0] = failures + 1
      let fastest[0] = 1176
    end
    let segment_step[2] = 1/(50*1.03*fastest*1e6)
  end
  let step = segment_step[segment]

  * Restart from the node voltages saved at the end of the last segment
  * The operating point holds every node by .ic, so the devices' internal nodes are solved as well. With
  * uic they would start at zero and the first step fails. Nodes that a bench source ties to another are
  * not held, because wrnodev keeps six digits and two held nodes that disagree across a source stop the
  * operating point from converging. The restart drops the trapezoid history, as a breakpoint does.
  if segment > 0
    source startup_segment.sp
    option method=trap
    option klu
    let level_begin = supply_volts*t_begin/1e-6
    let ramp_left = 1e-6 - t_begin
    if t_begin < 1e-6
      alter @vdd[pwl] = [ 0 $&level_begin $&ramp_left $&supply_volts ]
    else
      let level_begin = supply_volts
      let ramp_left = 1e-12
      alter @vdd[pwl] = [ 0 $&supply_volts 1e-6 $&supply_volts ]
    end
    let release = 2e-6 - t_begin
    let release_end = 2.0001e-6 - t_begin
    alter @vsettle_source[pwl] = [ 0 $&level_begin $&ramp_left $&supply_volts $&release $&supply_volts $&release_end 0 ]
  end

  * Keep only the probed nets
  * Saving every node of the ring and DAC over the whole run costs more time than the solver does.
  save v(clk) v(vdd) v(supply) v(vref) v(vmid) v(xbias.tap) v(i_ring) v(xbias.ring_diode) v(i_dac) v(xbias.dac_diode) i(Vbias_sense) i(Vmidrail_sense)

  * Run the segment and save its node voltages at the stop
  * The stop lands a tenth of a step past the planned end, and the next segment starts there.
  let step_ps = step*1e12
  echo running segment from $&t_begin s with a $&step_ps ps step limit
  delete all
  if segment = 0
    stop when time > $&span
    tran $&step 2.22e-6 0 $&step uic
  else
    if segment < 2
      stop when time > $&span
      tran $&step 2.22e-6 0 $&step
    else
      tran $&step $&span 0 $&step
    end
  end
  if segment < 2
    wrnodev startup_state.ic
    shell sed -i -E -e "/[(](supply|settle_source|vdd_bias|vdd_midrail)[)]/d" startup_state.ic
  end
  if segment = 0
    let ramp_time = time[length(time) - 1]
    if ramp_time > 1e-6
      let ramp_time = 1e-6
    end
    let supply_volts[0] = v(supply)[length(time) - 1]*1e-6/ramp_time
  end
  let span = time[length(time) - 1]
  if segment < 2
    let next_segment = segment + 1
    let segment_begin[next_segment] = t_begin + span
  end

  * Find the rising clk crossings of the segment
  let last_sample = length(time) - 2
  let level_before = v(clk)[0,last_sample]
  let level_after = v(clk)[1,last_sample + 1]
  let time_before = time[0,last_sample]
  let time_after = time[1,last_sample + 1]
  let rising = (level_before lt 0.9)*(level_after ge 0.9)
  let crossing = time_before + (0.9 - level_before)*(time_after - time_before)/((level_after - level_before)*rising + 1 - rising)

  * Measure frequency over thirty cycles every 50 ns
  * Thirty cycles keep one time step of edge error under 0.07 %, well below the 0.25 % of the hold row.
  * A window that runs past the segment's end takes its last edges from the next segment.
  * Edges are picked from the crossing list rather than by meas, which would fail at a segment's end.
  let position = vector(length(rising)) + 1
  let index = 1
  while index <= windows
    let from_time = window_start[index] - t_begin
    if frequency[index] = 0
      if from_time < span
        if edges[index] = 0
          if from_time < 0
            let from_time = 0
          end
          let marked = rising*(crossing gt from_time)
          let marked_count = mean(marked)*length(marked)
          if marked_count > 0.5
            let running = avg(marked)*position
            let first = mean(marked*(abs(running - 1) lt 0.5)*crossing)*length(marked)
            let first_edge[index] = first + t_begin
            let window_step[index] = step
            if marked_count > 30.5
              let last = mean(marked*(abs(running - 31) lt 0.5)*crossing)*length(marked)
              let frequency[index] = 30/(last - first)/1e6
            else
              let edges[index] = marked_count
            end
          end
        else
          let missing = 31 - edges[index]
          let marked_count = mean(rising)*length(rising)
          if marked_count > missing - 0.5
            let running = avg(rising)*position
            let last = mean(rising*(abs(running - missing) lt 0.5)*crossing)*length(rising)
            let frequency[index] = 30/(last + t_begin - first_edge[index])/1e6
            if step > window_step[index]
              let window_step[index] = step
            end
          else
            let edges[index] = edges[index] + marked_count
          end
        end
      end
    end
    let index = index + 1
  end

  * Check the steps a cycle of every window measured so far
  let index = 1
  while index <= windows
    if frequency[index]*1e6*window_step[index]*50 > 1.0001
      let window_mhz = frequency[index]
      echo "error: window $&index at $&window_mhz MHz has fewer than 50 steps a cycle"
      let failures[0] = failures + 1
      let window_step[index] = 0
    end
    if segment < 2
      if frequency[index] > fastest
        let fastest[0] = frequency[index]
      end
    end
    let index = index + 1
  end

  let segment[0] = segment + 1
end

* Report the windows
let index = 1
while index <= windows
  let window_mhz = frequency[index]
  let window_time = window_start[index]
  echo window $&window_time s $&window_mhz MHz
  let index = index + 1
end

* Take the reference as the mean of the last 200 ns before release
let reference = (frequency[36] + frequency[37] + frequency[38] + frequency[39])/4
echo frequency before release $&reference MHz

* Find the first window after which the ring stays within 1 %
let settle_index = 39
let index = 39
while index >= 1
  if abs(frequency[index]/reference - 1) < 0.01
    let settle_index = index
  else
    break
  end
  let index = index - 1
end
let startup_settle_us = window_start[settle_index]*1e6

* Find the largest departure after the filters open
let startup_drift_pct = 0
let index = 40
while index <= windows
  let departure = 100*abs(frequency[index]/reference - 1)
  if departure > startup_drift_pct
    let startup_drift_pct = departure
  end
  let index = index + 1
end
let final = frequency[windows]
echo frequency at 2.15 us $&final MHz

* Report the gate offsets soon after the opening and at the end
* The last segment's time starts at its restart.
let ring_gate = v(i_ring) - v(xbias.ring_diode)
let dac_gate = v(i_dac) - v(xbias.dac_diode)
let early_from = 2.05e-6 - t_begin
let early_to = 2.1e-6 - t_begin
let late_from = 2.17e-6 - t_begin
let late_to = 2.22e-6 - t_begin
let level_from = 2.1e-6 - t_begin
meas tran ring_gate_early avg ring_gate from=$&early_from to=$&early_to
meas tran dac_gate_early avg dac_gate from=$&early_from to=$&early_to
meas tran ring_gate_offset avg ring_gate from=$&late_from to=$&late_to
meas tran dac_gate_offset avg dac_gate from=$&late_from to=$&late_to
let ring_gate_early_mv = ring_gate_early*1e3
let dac_gate_early_mv = dac_gate_early*1e3
let ring_gate_offset_mv = ring_gate_offset*1e3
let dac_gate_offset_mv = dac_gate_offset*1e3

* Report the references and the block supply currents
meas tran vref_level avg v(vref) from=$&level_from to=$&late_to
meas tran vmid_level avg v(vmid) from=$&level_from to=$&late_to
meas tran tap_level avg v(xbias.tap) from=$&level_from to=$&late_to
meas tran bias_current avg i(Vbias_sense) from=$&level_from to=$&late_to
meas tran midrail_current avg i(Vmidrail_sense) from=$&level_from to=$&late_to
meas tran supply_level avg v(vdd) from=$&level_from to=$&late_to
let startup_vref_v = vref_level
let startup_vmid_v = vmid_level
let pump_reference_mv = tap_level*1e3
let bias_supply_ua = bias_current*1e6
let midrail_supply_ua = midrail_current*1e6
let bias_power_uw = bias_current*supply_level*1e6

* Give the figures only when every window kept its 50 steps a cycle
if failures > 0
  echo "error: $&failures step checks failed, so no figures are given"
else
  echo "startup_settle_us = $&startup_settle_us"
  echo "startup_drift_pct = $&startup_drift_pct"
  echo "ring_gate_early_mv = $&ring_gate_early_mv"
  echo "dac_gate_early_mv = $&dac_gate_early_mv"
  echo "ring_gate_offset_mv = $&ring_gate_offset_mv"
  echo "dac_gate_offset_mv = $&dac_gate_offset_mv"
  echo "startup_vref_v = $&startup_vref_v"
  echo "startup_vmid_v = $&startup_vmid_v"
  echo "pump_reference_mv = $&pump_reference_mv"
  echo "bias_supply_ua = $&bias_supply_ua"
  echo "midrail_supply_ua = $&midrail_supply_ua"
  echo "bias_power_uw = $&bias_power_uw"
end
.endc
.end
