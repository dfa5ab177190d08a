* Ring band coverage

* Supply and block currents
Vdd vdd 0 {vdd}
Vbias_supply vdd vdd_bias 0
Vring_supply vdd vdd_ring 0
Vdac_sink islow islow_ring 0

* Oscillator core
Xbias vdd_bias 0 enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xring vdd_ring 0 i_ring islow_ring vfast vmid band0 band1 band2 band3 band4 0 0 0 0 enable clk ring
Xdac vdd 0 i_dac 0 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 islow dac
Cw_i_ring i_ring 0 15f
Cw_i_dac i_dac 0 15f
Cw_islow islow 0 15f

* Diode loads of the pump, midrail and window
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmid_diode i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fast node through the loop filter
Vfast_source vmid 0 0.9
XRfilter vfast vmid 0 sky130_fd_pr__res_high_po_0p69 l=2.07
XCfilter vfast 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Prescaler and buffer loads on clk
Cw_clk clk 0 10f
Xbuffer_in clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Cw_clk_b clk_b 0 10f

* Static controls
Venable enable 0 {vdd}
Vsettle settle 0 0
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 0

* Start every run from a kicked stage
.ic v(xring.stage1)=0
.options method=trap

.control
set num_threads=1

* Keep results in the constant plot
setplot const
let low = vector(32)
let mid = vector(32)
let high = vector(32)
let runs = 0
let fast_low = 0
let fast_high = 0
op
let supply = v(vdd)
set supply_value = "$&supply"
destroy all

* Sweep band and DAC code
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  echo band $band of 31
  let bit = 0
  let rest = $band
  while bit < 5
    let level = (rest % 2)*$supply_value
    let rest = floor(rest/2)
    alter vband$&bit dc = $&level
    let bit = bit + 1
  end
  foreach code 0 512 1023
    let bit = 0
    let rest = $code
    while bit < 10
      let level = (rest % 2)*$supply_value
      let rest = floor(rest/2)
      alter vd$&bit dc = $&level
      let bit = bit + 1
    end

    * Time three cycles after two of start-up
    tran 20p 14n 0 20p
    meas tran start when v(clk)=0.9 rise=3
    meas tran stop when v(clk)=0.9 rise=6
    let frequency = 3/(stop - start)/1e6
    let runs = runs + 1
    if $code = 0
      let low[$band] = frequency
    end
    if $code = 512
      let mid[$band] = frequency
    end
    if $code = 1023
      let high[$band] = frequency

      * Record block currents in the mid band
      if $band = 16
        meas tran ring_current avg i(vring_supply) from=start to=stop
        meas tran bias_current avg i(vbias_supply) from=start to=stop
        meas tran dac_current avg i(vdac_sink) from=start to=stop
        meas tran iring_level avg v(i_ring) from=start to=stop
        meas tran idac_level avg v(i_dac) from=start to=stop
        meas tran islow_level avg v(islow) from=start to=stop
        meas tran pump_level avg v(i_pump) from=start to=stop
        let ring_power = ring_current*$supply_value*1e3
        let bias_power = bias_current*$supply_value*1e3
        let dac_power = dac_current*$supply_value*1e3
        echo power at band 16 code 1023 in mW: ring $&ring_power bias $&bias_power dac $&dac_power
        echo levels in V: i_ring $&iring_level i_dac $&idac_level islow $&islow_level i_pump $&pump_level
      end
    end
    destroy all
  end
end

* Print the band table
echo band table in MHz: band, code 0, code 512, code 1023
let index = 0
while index < 32
  let at_low = low[index]
  let at_mid = mid[index]
  let at_high = high[index]
  echo band $&index $&at_low $&at_mid $&at_high
  let index = index + 1
end

* Find the least overlap of neighbouring bands
let overlap = 100
let index = 0
while index < 31
  let share = 100*(high[index]/low[index + 1] - 1)
  if share < overlap
    let overlap = share
  end
  let index = index + 1
end

* Pick the band nearest 1 GHz at mid code
let nearest = 0
let index = 0
while index < 32
  if abs(mid[index] - 1000) < abs(mid[nearest] - 1000)
    let nearest = index
  end
  let index = index + 1
end
let bit = 0
let rest = nearest
while bit < 5
  let level = (rest % 2)*$supply_value
  let rest = floor(rest/2)
  alter vband$&bit dc = $&level
  let bit = bit + 1
end
let bit = 0
let rest = 512
while bit < 10
  let level = (rest % 2)*$supply_value
  let rest = floor(rest/2)
  alter vd$&bit dc = $&level
  let bit = bit + 1
end

* Step the fast node 50 mV either side of 0.9 V
alter vfast_source dc = 0.85
tran 20p 14n 0 20p
meas tran start when v(clk)=0.9 rise=3
meas tran stop when v(clk)=0.9 rise=6
let fast_low[0] = 3/(stop - start)/1e6
destroy all
alter vfast_source dc = 0.95
tran 20p 14n 0 20p
meas tran start when v(clk)=0.9 rise=3
meas tran stop when v(clk)=0.9 rise=6
let fast_high[0] = 3/(stop - start)/1e6
destroy all
let runs = runs + 2
let kv = (fast_high - fast_low)/0.1
echo Kv taken at band $&nearest code 512

* Repeat the step about half the supply
let centre = $supply_value/2
let step_low = centre - 0.05
let step_high = centre + 0.05
alter vfast_source dc = $&step_low
tran 20p 14n 0 20p
meas tran start when v(clk)=0.9 rise=3
meas tran stop when v(clk)=0.9 rise=6
let fast_low[0] = 3/(stop - start)/1e6
destroy all
alter vfast_source dc = $&step_high
tran 20p 14n 0 20p
meas tran start when v(clk)=0.9 rise=3
meas tran stop when v(clk)=0.9 rise=6
let fast_high[0] = 3/(stop - start)/1e6
destroy all
let runs = runs + 2
let kv_centre = (fast_high - fast_low)/0.1
let mid_frequency = (fast_high + fast_low)/2
echo Kv about half the supply in MHz per V: $&kv_centre at $&mid_frequency MHz
echo transient runs $&runs

* Report
let f_low = low[0]
let f_high = high[31]
echo "f_low_mhz = $&f_low"
echo "f_high_mhz = $&f_high"
echo "overlap_pct = $&overlap"
echo "kv_mhz_per_v = $&kv"
.endc
.end
