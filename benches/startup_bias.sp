Bias and mid-rail started in the controller's order

* The controller holds bias_enable low and settle high in reset, raises bias_enable from its
* synchroniser once the supply is up, and holds settle for 64 reference cycles more (1 us). Three
* copies of the bias and mid-rail run side by side, each with the loop's loads on its outputs:
*   ramp:   a 1 us supply ramp and bias_enable raised 1 us after it, then a power-down of 2 us
*           (bias_enable low, settle high, as in reset) and the same start again (return);
*   fast:   a 20 ns supply ramp and bias_enable raised 1 us after it;
*   tied:   a 20 ns supply ramp with bias_enable following the supply, and settle held 1 us.
* The start-up bench runs the same blocks with the ring, enable tied to a 1 us ramp.
* The ring is held stopped (ring_enable low) so that the run can take nanosecond steps. The ring,
* the pump, the filter and the DAC's gate line load the bias and the mid-rail as in the loop, and
* the stopped ring draws no supply current through the package resistor.
* Each figure is taken over the last microsecond of the 5 us after bias_enable rises.

* Supplies through the package
Vdd_ramp supply_ramp 0 pwl(0 0 1u {vdd})
Rsupply_ramp supply_ramp vdd_ramp 2
Cdecouple_ramp vdd_ramp 0 200p
Vdd_fast supply_fast 0 pwl(0 0 20n {vdd})
Rsupply_fast supply_fast vdd_fast 2
Cdecouple_fast vdd_fast 0 200p
Vdd_tied supply_tied 0 pwl(0 0 20n {vdd})
Rsupply_tied supply_tied vdd_tied 2
Cdecouple_tied vdd_tied 0 200p

* Controller lines: each source follows its supply, as the controller's flops do, and reaches the
* block through 50 Ohm and two kit inverters, the last an inv_2
Venable_ramp enable_src_ramp 0 pwl(0 0 2u 0 2.0001u {vdd} 7u {vdd} 7.0001u 0 9u 0 9.0001u {vdd})
Vsettle_ramp settle_src_ramp 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0 7u 0 7.0001u {vdd} 10u {vdd} 10.0001u 0)
Venable_fast enable_src_fast 0 pwl(0 0 1.02u 0 1.0201u {vdd})
Vsettle_fast settle_src_fast 0 pwl(0 0 20n {vdd} 2.02u {vdd} 2.0201u 0)
Vsettle_tied settle_src_tied 0 pwl(0 0 20n {vdd} 1.02u {vdd} 1.0201u 0)
Xline_enable_ramp vdd_ramp enable_src_ramp bias_enable_ramp controlline
Xline_settle_ramp vdd_ramp settle_src_ramp settle_ramp controlline
Xline_enable_fast vdd_fast enable_src_fast bias_enable_fast controlline
Xline_settle_fast vdd_fast settle_src_fast settle_fast controlline
Xline_enable_tied vdd_tied supply_tied bias_enable_tied controlline
Xline_settle_tied vdd_tied settle_src_tied settle_tied controlline

.subckt controlline vdd in out
Rsource in a 50
X1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1
Cw_b b 0 5f
X2 b 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
Cw_out out 0 10f
.ends

* Bias and mid-rail with the loop's loads
Xramp vdd_ramp bias_enable_ramp settle_ramp vref_ramp vmid_ramp loaded_bias
Xfast vdd_fast bias_enable_fast settle_fast vref_fast vmid_fast loaded_bias
Xtied vdd_tied bias_enable_tied settle_tied vref_tied vmid_tied loaded_bias

.subckt loaded_bias vdd enable settle vref vmid
Xbias vdd 0 enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xfilter vfast vmid 0 filter
* pump off (pump_enable low), with its reference mirror on i_pump and its output on the fast node
Xpump vdd 0 i_pump 0 0 vdd 0 vdd vfast pump
* ring stopped at band 16 and kv code 7, with its pair gates on vfast and vmid
Xring vdd 0 i_ring islow vfast vmid 0 0 0 0 high high high high 0 0 clk ring
* the DAC's gate line: its 2.6 pF gate capacitor and the gates of its sources, about 400 um2 of
* NMOS gate; the DAC touches neither vref nor vmid, and its 235 devices took two thirds of the run's time
XMdac_gate 0 i_dac 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the window takes no current from i_window, as in the loop
Xwindow vdd 0 i_window 0 0 flag window
Xtie vdd high tiehigh
Cw_vfast vfast 0 10f
Cw_vmid vmid 0 10f
Cw_vref vref 0 10f
Cw_islow islow 0 15f
Cw_i_ring i_ring 0 10f
Cw_i_dac i_dac 0 15f
Cw_i_pump i_pump 0 10f
Cw_i_mid i_mid 0 10f
Cw_i_window i_window 0 10f
Cw_clk clk 0 15f
Cw_flag flag 0 8f
.ends

.subckt tiehigh vdd high
Rlow low 0 10k
X1 low 0 0 vdd vdd high sky130_fd_sc_hd__inv_1
Cw_high high 0 10f
.ends

.options method=trap klu

.control
set num_threads=1
save v(vref_ramp) v(vmid_ramp) v(vref_fast) v(vmid_fast) v(vref_tied) v(vmid_tied)

* The step limit gives about 35 points a period to the slowest oscillation the references have shown
* (350 ns), and the run ends 5 us after the second start
tran 2n 14u 0 10n uic

* Lowest and highest level of each reference in each case
meas tran vref_ramp_low min v(vref_ramp) from=6u to=7u
meas tran vref_ramp_high max v(vref_ramp) from=6u to=7u
meas tran vmid_ramp_low min v(vmid_ramp) from=6u to=7u
meas tran vmid_ramp_high max v(vmid_ramp) from=6u to=7u
meas tran vref_return_low min v(vref_ramp) from=13u to=14u
meas tran vref_return_high max v(vref_ramp) from=13u to=14u
meas tran vmid_return_low min v(vmid_ramp) from=13u to=14u
meas tran vmid_return_high max v(vmid_ramp) from=13u to=14u
meas tran vref_fast_low min v(vref_fast) from=5.02u to=6.02u
meas tran vref_fast_high max v(vref_fast) from=5.02u to=6.02u
meas tran vmid_fast_low min v(vmid_fast) from=5.02u to=6.02u
meas tran vmid_fast_high max v(vmid_fast) from=5.02u to=6.02u
meas tran vref_tied_low min v(vref_tied) from=5.02u to=6.02u
meas tran vref_tied_high max v(vref_tied) from=5.02u to=6.02u
meas tran vmid_tied_low min v(vmid_tied) from=5.02u to=6.02u
meas tran vmid_tied_high max v(vmid_tied) from=5.02u to=6.02u

* Time from bias_enable to each reference's first arrival within 1 % of its level 5 us later
meas tran vref_ramp_final find v(vref_ramp) at=7u
meas tran vmid_ramp_final find v(vmid_ramp) at=7u
let vref_near = 0.99*vref_ramp_final
let vmid_near = 0.99*vmid_ramp_final
meas tran vref_ramp_near when v(vref_ramp)=$&vref_near rise=1 from=2u
meas tran vmid_ramp_near when v(vmid_ramp)=$&vmid_near rise=1 from=2u
let vref_start_us = (vref_ramp_near - 2e-6)*1e6
let vmid_start_us = (vmid_ramp_near - 2e-6)*1e6
echo "vref_start_us = $&vref_start_us"
echo "vmid_start_us = $&vmid_start_us"

* The largest departure from 0.9 V and the largest peak-to-peak level over the four cases
let lows = vector(8)
let highs = vector(8)
let lows[0] = vref_ramp_low
let highs[0] = vref_ramp_high
let lows[1] = vmid_ramp_low
let highs[1] = vmid_ramp_high
let lows[2] = vref_return_low
let highs[2] = vref_return_high
let lows[3] = vmid_return_low
let highs[3] = vmid_return_high
let lows[4] = vref_fast_low
let highs[4] = vref_fast_high
let lows[5] = vmid_fast_low
let highs[5] = vmid_fast_high
let lows[6] = vref_tied_low
let highs[6] = vref_tied_high
let lows[7] = vmid_tied_low
let highs[7] = vmid_tied_high
let departure_low = vecmax(abs(lows - 0.9))
let departure_high = vecmax(abs(highs - 0.9))
let reference_departure_mv = 1e3*departure_low
if departure_high > departure_low
  let reference_departure_mv = 1e3*departure_high
end
let reference_ripple_mv = 1e3*vecmax(highs - lows)
echo "reference_departure_mv = $&reference_departure_mv"
echo "reference_ripple_mv = $&reference_ripple_mv"
.endc
.end
