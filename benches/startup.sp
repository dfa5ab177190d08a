* Oscillator core start-up

* Supply ramp through the package
Vdd supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 2
Cdecouple vdd 0 200p

* Oscillator core
Xbias vdd 0 enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xring vdd 0 i_ring islow vfast vmid band0 band1 band2 band3 band4 0 0 0 0 enable clk ring
Xdac vdd 0 i_dac 0 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 islow dac
Cw_i_ring i_ring 0 15f
Cw_i_dac i_dac 0 15f
Cw_islow islow 0 15f

* Diode loads of the pump, midrail and window
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmid_diode i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fast node held at half the supply by a divider and the loop filter
XRmid_upper vdd vmid 0 sky130_fd_pr__res_high_po_0p69 l=20
XRmid_lower vmid 0 0 sky130_fd_pr__res_high_po_0p69 l=20
XRfilter vfast vmid 0 sky130_fd_pr__res_high_po_0p69 l=2.07
XCfilter vfast 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Prescaler and buffer loads on clk
Cw_clk clk 0 10f
Xbuffer_in clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Cw_clk_b clk_b 0 10f

* Tie-off levels for enable, band 16 and DAC code 512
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

* Settle from the controller, released 1 us after the ramp
Vsettle_source settle_source 0 pwl(0 0 2u 0 2.0001u {vdd} 2.1u {vdd})
Xsettle_inv settle_source 0 0 vdd vdd settle sky130_fd_sc_hd__inv_2
Cw_settle settle 0 10f

.options method=trap

.control
set num_threads=1
echo ramping the supply from zero
tran 20p 4u 0 20p uic

* Measure frequency over ten cycles every 50 ns
echo measuring frequency in 50 ns windows
let windows = 79
setplot const
let frequency = vector(80)
let window_start = vector(80)
setplot tran1
let index = 1
while index <= windows
  let from_time = index*50e-9
  let first = 0
  let last = 0
  meas tran first when v(clk)=0.9 rise=1 from=$&from_time
  meas tran last when v(clk)=0.9 rise=11 from=$&from_time
  if last > first
    let frequency[index] = 10/(last - first)/1e6
  end
  let window_mhz = frequency[index]
  echo window $&from_time s $&window_mhz MHz
  let window_start[index] = from_time
  let index = index + 1
end

* Reference is the mean of the last 200 ns before release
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

* Largest departure after the filters open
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
echo frequency at 3.95 us $&final MHz
echo "startup_settle_us = $&startup_settle_us"
echo "startup_drift_pct = $&startup_drift_pct"
.endc
.end
