Buffer duty cycle from the ring at the serializer load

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
* The band sources sit at the complement of their bits, start at band 16, and the search below
* steps them by alter while the transient is paused. The DAC holds its mid code and the fast
* node rests on the mid-rail.
Vhigh high_b 0 0
Vlow low_b 0 {vdd}
Xhigh high_b vss vss vdd vdd high sky130_fd_sc_hd__inv_1
Xlow low_b vss vss vdd vdd low sky130_fd_sc_hd__inv_1
Cw_high high vss 10f
Cw_low low vss 10f
Vband0 band0_b 0 PWL(0 {vdd})
Vband1 band1_b 0 PWL(0 {vdd})
Vband2 band2_b 0 PWL(0 {vdd})
Vband3 band3_b 0 PWL(0 {vdd})
Vband4 band4_b 0 PWL(0 0)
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

* Run one transient and pause it after each band
* The ring keeps running across band changes, so only the first band pays for start-up.
* The step is 50 points a cycle at 1125 MHz, and the stop time is never reached.
stop when time > 6n
tran 17.8p 300n 0 17.8p
* ngspice's gmin stepping can land on a false solution of the kit's xhigh_po strips: pair tails from
* below ground to megavolts, pbias or the foot below ground, or the foot off its switch, with the
* ring at twice its rate or nearly stopped. Take such an operating point again with a finer gmin
* step, once.
let pbias_start = v(xring.pbias)[0]
let foot_start = v(xring.foot)[0]
if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
  echo false operating point: pbias $&pbias_start V and foot $&foot_start V, taken again with gmin steps of 4
  delete all
  destroy all
  option gminfactor=4
  stop when time > 6n
  tran 17.8p 300n 0 17.8p
  option gminfactor=10
  let pbias_start = v(xring.pbias)[0]
  let foot_start = v(xring.foot)[0]
  if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
    echo false operating point again: pbias $&pbias_start V and foot $&foot_start V
    quit 1
  end
end

* Set up the search from band 16, where the controller starts
let supply = v(vdd)[0]
let half = supply/2
let targets = vector(3)
let targets[0] = 1/875e6
let targets[1] = 1/1000e6
let targets[2] = 1/1125e6
let order = vector(3)
let period = vector(32)*0
let duty = vector(32)*0
let clock_duty = vector(32)*0
let power = vector(32)*0
let tried = vector(32)*0
let chosen = vector(3)*0

* Measure from the third rising edge after start-up and from a cycle and a half after each band
* change, where the duty has settled within 0.1 %, and time two cycles to average the small
* alternation between successive cycles.
let start_edges = 3
let settle_cycles = 1.5
let measure_cycles = 2
let band = 16
let start = 0
let expected = 1n
let point = 0
let runs = 1
let segments = 0
let extensions = 0
let measuring = 1
let finished = 0
let stopped = 0

while finished eq 0
  if measuring eq 1

    * Find the rising edges at the load after the window start
    let now = time[length(time) - 1]
    let last = length(time) - 2
    let t0 = time[0,last]
    let t1 = time[1,last+1]
    let y0 = v(out)[0,last]
    let y1 = v(out)[1,last+1]
    let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
    let rising = (y0 lt half)*(y1 ge half)*(crossing gt start)
    let falling = (y0 ge half)*(y1 lt half)*(crossing gt start)
    let rises = mean(rising)*length(rising)

    * Skip the first cycles after start-up
    let skip = 0
    if segments eq 0
      let skip = start_edges - 1
    end

    if rises lt measure_cycles + skip + 0.5

      * Run on when the band is slower than expected, and give up on a stopped ring
      let until = now + (measure_cycles + skip + 1.2 - rises)*expected
      let extensions = extensions + 1
      if extensions gt 6
        echo band $&band gave too few edges at the load, so the ring is taken as stopped
        let stopped = 1
        let finished = 1
      else
        delete all
        stop when time > $&until
        resume
      end
    else

      * Open the window at the first rising edge that counts
      let first = vecmin(rising*crossing + (1 - rising))
      let counted = 0
      while counted lt skip
        let later = rising*(crossing gt first)
        let first = vecmin(later*crossing + (1 - later))
        let counted = counted + 1
      end

      * Time the measured cycles and their high time at the load
      let closing = first
      let counted = 0
      while counted lt measure_cycles
        let later = rising*(crossing gt closing)
        let closing = vecmin(later*crossing + (1 - later))
        let counted = counted + 1
      end
      let up = rising*(crossing ge first)*(crossing lt closing)
      let down = falling*(crossing gt first)*(crossing lt closing)
      let high = (mean(down*crossing) - mean(up*crossing))*length(crossing)

      * Time the ring's own clock over the same cycles, its edges leading the load's by less than half a cycle
      let cycle = (closing - first)/measure_cycles
      let y0 = v(clk)[0,last]
      let y1 = v(clk)[1,last+1]
      let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
      let rising = (y0 lt half)*(y1 ge half)*(crossing gt first - cycle/2)
      let falling = (y0 ge half)*(y1 lt half)*(crossing gt first - cycle/2)
      let clock_first = vecmin(rising*crossing + (1 - rising))
      let clock_closing = clock_first
      let counted = 0
      while counted lt measure_cycles
        let later = rising*(crossing gt clock_closing)
        let clock_closing = vecmin(later*crossing + (1 - later))
        let counted = counted + 1
      end
      let up = rising*(crossing ge clock_first)*(crossing lt clock_closing)
      let down = falling*(crossing gt clock_first)*(crossing lt clock_closing)
      let clock_high = (mean(down*crossing) - mean(up*crossing))*length(crossing)
      let clock_duty[band] = 100*clock_high/(clock_closing - clock_first)

      * Average the buffer supply power over the same cycles
      let inside = (t1 gt first)*(t0 lt closing)
      let current = i(vbuffer)
      let charge = mean(inside*(current[0,last] + current[1,last+1])*(t1 - t0)/2)*length(t0)

      let period[band] = (closing - first)/measure_cycles
      let duty[band] = 100*high/(closing - first)
      let power[band] = 1000*supply*charge/(closing - first)
      let tried[band] = 1
      let frequency = 1e-6/period[band]
      let percent = duty[band]
      let clock_percent = clock_duty[band]
      echo band $&band runs at $&frequency MHz with $&percent % duty at the load and $&clock_percent % at clk
      let segments = segments + 1
      let extensions = 0
      let measuring = 0

      * Take the frequencies nearest the first band first
      if segments eq 1
        let distance = abs(targets - period[band])
        let order[0] = 0
        let order[1] = 1
        let order[2] = 2
        if distance[1] lt distance[0]
          let order[0] = 1
          let order[1] = 0
          if distance[2] lt distance[0]
            let order[1] = 2
            let order[2] = 0
          end
        end
        if distance[2] lt distance[1]
          let order[0] = 2
          let order[1] = 1
          let order[2] = 0
        end
      end
    end
  else

    * Find the nearest band so far to the target and its neighbour across it
    let slot = order[point]
    let target = targets[slot]
    let best = band
    let index = 0
    while index lt 32
      if tried[index] eq 1
        if abs(period[index] - target) lt abs(period[best] - target)
          let best = index
        end
      end
      let index = index + 1
    end
    let across = best - 1
    if period[best] gt target
      let across = best + 1
    end

    * Fit the period a band over every band tried, or assume 2.8 % of the period
    let slope = -0.028*target
    if segments gt 1
      let centre = mean(tried*vector(32))*32/segments
      let level = mean(tried*period)*32/segments
      let spread = mean(tried*(vector(32) - centre)*(vector(32) - centre))
      let slope = mean(tried*(vector(32) - centre)*(period - level))/spread
    end
    if slope ge 0
      let slope = -0.028*target
    end

    * Stop within half a band step, with the neighbour known, at a range end or after four bands
    let done = 0
    if abs(period[best] - target) le 0.5*abs(slope)
      let done = 1
    end
    if across lt 0
      let done = 1
    end
    if across gt 31
      let done = 1
    end
    if done eq 0
      if tried[across] eq 1
        let done = 1
      end
    end
    if runs ge 4
      let done = 1
    end
    if segments ge 9
      let done = 1
    end

    if done eq 1
      let chosen[slot] = best
      let frequency = 1e-6/period[best]
      echo using band $&best at $&frequency MHz after $&runs bands
      let point = point + 1
      let runs = 0
      if point gt 2
        let finished = 1
      end
    else

      * Switch to the predicted band 50 ps from now
      let next = floor(best + (target - period[best])/slope + 0.5)
      if next lt 0
        let next = 0
      end
      if next gt 31
        let next = 31
      end
      if tried[next] eq 1
        let next = across
      end
      let now = time[length(time) - 1]
      let switch = now + 50p
      let edge = switch + 50p
      let old = band
      let new = next
      let level = vector(5)*0
      let final_level = vector(5)*0
      let bit = 0
      while bit lt 5
        let level[bit] = (1 - old % 2)*supply
        let final_level[bit] = (1 - new % 2)*supply
        let old = floor(old/2)
        let new = floor(new/2)
        let bit = bit + 1
      end
      let from0 = level[0]
      let from1 = level[1]
      let from2 = level[2]
      let from3 = level[3]
      let from4 = level[4]
      let to0 = final_level[0]
      let to1 = final_level[1]
      let to2 = final_level[2]
      let to3 = final_level[3]
      let to4 = final_level[4]
      alter @vband0[pwl] = [ 0 $&from0 $&switch $&from0 $&edge $&to0 ]
      alter @vband1[pwl] = [ 0 $&from1 $&switch $&from1 $&edge $&to1 ]
      alter @vband2[pwl] = [ 0 $&from2 $&switch $&from2 $&edge $&to2 ]
      alter @vband3[pwl] = [ 0 $&from3 $&switch $&from3 $&edge $&to3 ]
      alter @vband4[pwl] = [ 0 $&from4 $&switch $&from4 $&edge $&to4 ]

      * Settle for a cycle and a half, then wait for two whole cycles
      let expected = period[best] + slope*(next - best)
      let band = next
      let start = edge + settle_cycles*expected
      let until = start + (measure_cycles + 1.05)*expected
      let runs = runs + 1
      let measuring = 1
      delete all
      stop when time > $&until
      resume
    end
  end
end

* Report the three frequencies in rising order
* A frequency that no band brings within 3 % is out of the ring's range, so its duty is
* printed as not measured rather than read at another frequency.
let point = 0
while point lt 3
  let best = chosen[point]
  let miss = 1
  if stopped eq 0
    let miss = abs(period[best]/targets[point] - 1)
  end
  if miss lt 0.03
    let value = duty[best]
    let ring = 1e-6/period[best]
    let watts = power[best]
    let clock_value = clock_duty[best]
    echo "duty_pct = $&value"
    echo "clk_duty_pct = $&clock_value"
    echo "ring_mhz = $&ring"
    echo "buffer_power_mw = $&watts"
  else
    let wanted = 1e-6/targets[point]
    echo no band reaches $&wanted MHz
    echo "duty_pct = nan"
  end
  let point = point + 1
end
echo "bands_run = $&segments"
.endc
.end
