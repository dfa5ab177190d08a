Buffer duty cycle at the top setting of the slow corners

* Power the deck, with the buffer on its own meter
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbuffer vdd vdd_buffer 0

* Bias the blocks
Xbias vdd vss high low i_pump i_mid i_ring i_dac i_window vref bias
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_i_pump i_pump vss 10f
Cw_i_mid i_mid vss 10f
Cw_i_window i_window vss 10f
Cw_i_ring i_ring vss 15f
Cw_i_dac i_dac vss 15f

* Hold the fast node at the mid-rail through the loop filter
Xmidrail vdd vss i_mid vref vmid midrail
Xfilter vfast vmid vss filter
Cw_vmid vmid vss 10f
Cw_vfast vfast vss 10f

* Place the ring and its DAC
* The kv code is held at 7, the code that the controller measures the gain at and the middle of the
* calibrated range, because the duty cycle moves little with the gain.
Xring vdd vss i_ring islow vfast vmid band0 band1 band2 band3 band4 high high high low high clk ring
Xdac vdd vss i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac
Cw_islow islow vss 15f

* Load clk with the prescaler and the buffer
Xprescaler vdd vss clk low pclk prescaler
Xbuffer vdd_buffer vss clk out buffer
Cw_clk clk vss 15f

* Load pclk with six counter clock pins
Xcounter0 pclk vss vss vdd vdd counter0 sky130_fd_sc_hd__inv_1
Xcounter1 pclk vss vss vdd vdd counter1 sky130_fd_sc_hd__inv_1
Xcounter2 pclk vss vss vdd vdd counter2 sky130_fd_sc_hd__inv_1
Xcounter3 pclk vss vss vdd vdd counter3 sky130_fd_sc_hd__inv_1
Xcounter4 pclk vss vss vdd vdd counter4 sky130_fd_sc_hd__inv_1
Xcounter5 pclk vss vss vdd vdd counter5 sky130_fd_sc_hd__inv_1

* Load the buffer with the serializer input and its route
Xserializer out vss vss vdd vdd serializer_clock sky130_fd_sc_hd__clkbuf_16
Cw_out out vss 200f
Cw_serializer_clock serializer_clock vss 20f

* Drive the static levels through kit inverters
* The band sources sit at the complement of their bits and hold band 31, where the controller
* sets 1125 MHz at the slow corners. The DAC sources are set by the search below, and the fast
* node rests on the mid-rail.
Vhigh high_b 0 0
Vlow low_b 0 {vdd}
Xhigh high_b vss vss vdd vdd high sky130_fd_sc_hd__inv_1
Xlow low_b vss vss vdd vdd low sky130_fd_sc_hd__inv_1
Cw_high high vss 10f
Cw_low low vss 10f
Vband0 band0_b 0 0
Vband1 band1_b 0 0
Vband2 band2_b 0 0
Vband3 band3_b 0 0
Vband4 band4_b 0 0
Xband0 band0_b vss vss vdd vdd band0 sky130_fd_sc_hd__inv_1
Xband1 band1_b vss vss vdd vdd band1 sky130_fd_sc_hd__inv_1
Xband2 band2_b vss vss vdd vdd band2 sky130_fd_sc_hd__inv_1
Xband3 band3_b vss vss vdd vdd band3 sky130_fd_sc_hd__inv_1
Xband4 band4_b vss vss vdd vdd band4 sky130_fd_sc_hd__inv_1
Cw_band0 band0 vss 2f
Cw_band1 band1 vss 2f
Cw_band2 band2 vss 2f
Cw_band3 band3 vss 2f
Cw_band4 band4 vss 2f
Vd0 d0_b 0 {vdd}
Vd1 d1_b 0 {vdd}
Vd2 d2_b 0 {vdd}
Vd3 d3_b 0 {vdd}
Vd4 d4_b 0 {vdd}
Vd5 d5_b 0 {vdd}
Vd6 d6_b 0 {vdd}
Vd7 d7_b 0 {vdd}
Vd8 d8_b 0 {vdd}
Vd9 d9_b 0 {vdd}
Vd10 d10_b 0 {vdd}
Vd11 d11_b 0 0
Xd0 d0_b vss vss vdd vdd d0 sky130_fd_sc_hd__inv_1
Xd1 d1_b vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
Xd2 d2_b vss vss vdd vdd d2 sky130_fd_sc_hd__inv_1
Xd3 d3_b vss vss vdd vdd d3 sky130_fd_sc_hd__inv_1
Xd4 d4_b vss vss vdd vdd d4 sky130_fd_sc_hd__inv_1
Xd5 d5_b vss vss vdd vdd d5 sky130_fd_sc_hd__inv_1
Xd6 d6_b vss vss vdd vdd d6 sky130_fd_sc_hd__inv_1
Xd7 d7_b vss vss vdd vdd d7 sky130_fd_sc_hd__inv_1
Xd8 d8_b vss vss vdd vdd d8 sky130_fd_sc_hd__inv_1
Xd9 d9_b vss vss vdd vdd d9 sky130_fd_sc_hd__inv_1
Xd10 d10_b vss vss vdd vdd d10 sky130_fd_sc_hd__inv_1
Xd11 d11_b vss vss vdd vdd d11 sky130_fd_sc_hd__inv_1
Cw_d0 d0 vss 2f
Cw_d1 d1 vss 2f
Cw_d2 d2 vss 2f
Cw_d3 d3 vss 2f
Cw_d4 d4 vss 2f
Cw_d5 d5 vss 2f
Cw_d6 d6 vss 2f
Cw_d7 d7 vss 2f
Cw_d8 d8 vss 2f
Cw_d9 d9 vss 2f
Cw_d10 d10 vss 2f
Cw_d11 d11 vss 2f

* Start from the operating point with one stage kicked
.ic v(xring.stage1)=0
.options method=trap

.control
set num_threads=1
option noinit

* Use KLU, which runs these transients faster than the default solver
option klu

* Find the DAC code that sets 1125 MHz in band 31, as the loop does at the slow corners
* Each round runs the ring afresh from its operating point at one code, skips its first 3 ns and
* times the clock over the 15 ns after. The next code comes from the secant through the last two
* rounds; the first step assumes 0.12 MHz a code. The search stops within 0.1 % of 1125 MHz, or
* after five rounds; at ss and ss_cold it takes three.
let supply = @vdd[dc]
let half = supply/2
let target = 1125e6
let code = 3017
let codes = vector(5)*0
let rates = vector(5)*0
let round = 0
let duty = 0
let clock_duty = 0
let frequency = 0
let mhz = 0
let measured_code = 0
let found = 0
while (round lt 5) & (found eq 0)
  let bits = vector(12)*0
  let rest = code
  let bit = 0
  while bit lt 12
    let bits[bit] = rest % 2
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let l0 = (1 - bits[0])*supply
  let l1 = (1 - bits[1])*supply
  let l2 = (1 - bits[2])*supply
  let l3 = (1 - bits[3])*supply
  let l4 = (1 - bits[4])*supply
  let l5 = (1 - bits[5])*supply
  let l6 = (1 - bits[6])*supply
  let l7 = (1 - bits[7])*supply
  let l8 = (1 - bits[8])*supply
  let l9 = (1 - bits[9])*supply
  let l10 = (1 - bits[10])*supply
  let l11 = (1 - bits[11])*supply
  alter vd0 dc = $&l0
  alter vd1 dc = $&l1
  alter vd2 dc = $&l2
  alter vd3 dc = $&l3
  alter vd4 dc = $&l4
  alter vd5 dc = $&l5
  alter vd6 dc = $&l6
  alter vd7 dc = $&l7
  alter vd8 dc = $&l8
  alter vd9 dc = $&l9
  alter vd10 dc = $&l10
  alter vd11 dc = $&l11
  destroy all
  tran 17.8p 18n 0 17.8p
  * ngspice's gmin stepping can land on a false solution of the kit's xhigh_po strips: pair tails
  * from below ground to megavolts, pbias or the foot below ground, or the foot off its switch, with
  * the ring at twice its rate or nearly stopped. Take such an operating point again with a finer
  * gmin step, once.
  let pbias_start = v(xring.pbias)[0]
  let foot_start = v(xring.foot)[0]
  if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
    echo false operating point: pbias $&pbias_start V and foot $&foot_start V, taken again with gmin steps of 4
    destroy all
    option gminfactor=4
    tran 17.8p 18n 0 17.8p
    option gminfactor=10
    let pbias_start = v(xring.pbias)[0]
    let foot_start = v(xring.foot)[0]
    if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
      echo false operating point again: pbias $&pbias_start V and foot $&foot_start V
      quit 1
    end
  end

  * Time the whole cycles after 3 ns at the load and at clk, from the first rising edge to the last
  let last = length(time) - 2
  let t0 = time[0,last]
  let t1 = time[1,last+1]
  let y0 = v(out)[0,last]
  let y1 = v(out)[1,last+1]
  let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
  let rising = (y0 lt half)*(y1 ge half)*(crossing gt 3n)
  let falling = (y0 ge half)*(y1 lt half)*(crossing gt 3n)
  let first = vecmin(rising*crossing + (1 - rising))
  let closing = vecmax(rising*crossing)
  let cycles = mean(rising)*length(rising) - 1
  let up = rising*(crossing lt closing)
  let down = falling*(crossing gt first)*(crossing lt closing)
  let high = (mean(down*crossing) - mean(up*crossing))*length(crossing)
  let duty = 100*high/(closing - first)
  let frequency = cycles/(closing - first)
  let y0 = v(clk)[0,last]
  let y1 = v(clk)[1,last+1]
  let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
  let rising = (y0 lt half)*(y1 ge half)*(crossing gt 3n)
  let falling = (y0 ge half)*(y1 lt half)*(crossing gt 3n)
  let first = vecmin(rising*crossing + (1 - rising))
  let closing = vecmax(rising*crossing)
  let up = rising*(crossing lt closing)
  let down = falling*(crossing gt first)*(crossing lt closing)
  let high = (mean(down*crossing) - mean(up*crossing))*length(crossing)
  let clock_duty = 100*high/(closing - first)
  let mhz = frequency/1e6
  echo code $&code runs at $&mhz MHz with $&duty % duty at the load and $&clock_duty % at clk
  let codes[round] = code
  let rates[round] = frequency
  let measured_code = code
  if abs(frequency/target - 1) lt 0.001
    let found = 1
  end

  * Step the code by the secant, within the DAC's range
  let slope = 0.12e6
  if round gt 0
    let slope = (rates[round] - rates[round-1])/(codes[round] - codes[round-1] + 1e-9)
  end
  if slope le 0
    let slope = 0.12e6
  end
  let code = floor(code + (target - frequency)/slope + 0.5)
  if code gt 4095
    let code = 4095
  end
  if code lt 0
    let code = 0
  end
  let round = round + 1
end

* A ring that no code brings within 1 % of 1125 MHz is out of range, and its duty is not measured
let miss = abs(frequency/target - 1)
if miss lt 0.01
  echo "duty_pct = $&duty"
  echo "clk_duty_pct = $&clock_duty"
  echo "ring_mhz = $&mhz"
  echo "dac_code = $&measured_code"
else
  echo band 31 reaches $&mhz MHz at its nearest code, more than 1 % from 1125 MHz
  echo "duty_pct = nan"
end
.endc
.end
