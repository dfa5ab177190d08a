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

* Keep only the probed nets
* Saving every node of the ring and DAC over the whole run costs more time than the solver does.
save v(clk) v(vdd) v(vref) v(vmid) v(xbias.tap) v(i_ring) v(xbias.ring_diode) v(i_dac) v(xbias.dac_diode) i(Vbias_sense) i(Vmidrail_sense)

* Ramp the supply and open the filters at 2 us
* The run ends 220 ns after the opening. The switch charge moves the gate lines at once, and they then
* relax toward the diodes with the filters' 16 us or longer time constant, so the largest departure falls
* inside the run. The gate offsets printed early and late show that the step only decays.
* The step limit gives 50 steps a cycle at the fastest ring of the five corners (1165 MHz at ff_hot).
echo ramping the supply from zero
tran 17p 2.22u 0 17p uic

* Measure frequency over thirty cycles every 50 ns
* Thirty cycles keep one time step of edge error under 0.05 %, well below the 0.25 % of the hold row.
echo measuring frequency in 50 ns windows
let windows = 43
setplot const
let frequency = vector(44)*0
let window_start = vector(44)
setplot tran1
let index = 1
while index <= windows
  let from_time = index*50e-9
  let first = 0
  let last = 0
  meas tran first when v(clk)=0.9 rise=1 from=$&from_time
  meas tran last when v(clk)=0.9 rise=31 from=$&from_time
  * A failed measure keeps the time of an earlier window, so only edges inside this window count.
  if first >= from_time
    if last > first
      let frequency[index] = 30/(last - first)/1e6
    end
  end
  let window_mhz = frequency[index]
  echo window $&from_time s $&window_mhz MHz
  let window_start[index] = from_time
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
let ring_gate = v(i_ring) - v(xbias.ring_diode)
let dac_gate = v(i_dac) - v(xbias.dac_diode)
meas tran ring_gate_early avg ring_gate from=2.05u to=2.1u
meas tran dac_gate_early avg dac_gate from=2.05u to=2.1u
meas tran ring_gate_offset avg ring_gate from=2.17u to=2.22u
meas tran dac_gate_offset avg dac_gate from=2.17u to=2.22u
let ring_gate_early_mv = ring_gate_early*1e3
let dac_gate_early_mv = dac_gate_early*1e3
let ring_gate_offset_mv = ring_gate_offset*1e3
let dac_gate_offset_mv = dac_gate_offset*1e3

* Report the references and the block supply currents
meas tran vref_level avg v(vref) from=2.1u to=2.22u
meas tran vmid_level avg v(vmid) from=2.1u to=2.22u
meas tran tap_level avg v(xbias.tap) from=2.1u to=2.22u
meas tran bias_current avg i(Vbias_sense) from=2.1u to=2.22u
meas tran midrail_current avg i(Vmidrail_sense) from=2.1u to=2.22u
meas tran supply_level avg v(vdd) from=2.1u to=2.22u
let startup_vref_v = vref_level
let startup_vmid_v = vmid_level
let pump_reference_mv = tap_level*1e3
let bias_supply_ua = bias_current*1e6
let midrail_supply_ua = midrail_current*1e6
let bias_power_uw = bias_current*supply_level*1e6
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
.endc
.end
