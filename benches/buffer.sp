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
* The band and DAC sources sit at the complement of their bits, and the search below sets them by alter.
Vhigh high_b 0 0
Vlow low_b 0 {vdd}
Xhigh high_b vss vss vdd vdd high sky130_fd_sc_hd__inv_1
Xlow low_b vss vss vdd vdd low sky130_fd_sc_hd__inv_1
Cw_high high vss 10f
Cw_low low vss 10f
Vband0 band0_b 0 {vdd}
Vband1 band1_b 0 0
Vband2 band2_b 0 0
Vband3 band3_b 0 0
Vband4 band4_b 0 {vdd}
Xband0 band0_b vss vss vdd vdd band0 sky130_fd_sc_hd__inv_1
Xband1 band1_b vss vss vdd vdd band1 sky130_fd_sc_hd__inv_1
Xband2 band2_b vss vss vdd vdd band2 sky130_fd_sc_hd__inv_1
Xband3 band3_b vss vss vdd vdd band3 sky130_fd_sc_hd__inv_1
Xband4 band4_b vss vss vdd vdd band4 sky130_fd_sc_hd__inv_1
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

* Start every run from a kicked stage
.ic v(xring.stage1)=0
.options method=trap

.control
set num_threads=1
option noinit

* Keep results in the constant plot
setplot const
let targets = vector(3)
let targets[0] = 1/875e6
let targets[1] = 1/1000e6
let targets[2] = 1/1125e6
let period = vector(32)*0
let tried = vector(32)*0
let supply = 0
let half = 0
let cycle = 0
let target = 0
let point = 0
let band = 0
let code = 0
let runs = 0
let searching = 1
let previous_cycle = 0
let previous_band = 0
let slope = 0
let next = 0
let best = 0
let across = 0
let code_cycle = 0
let step = 0

* Read the corner supply
op
let supply = v(vdd)
let half = supply/2
set supply = "$&supply"
destroy all

while point lt 3
  let target = targets[point]
  let period = vector(32)*0
  let tried = vector(32)*0
  let band = 14 + 4*(point - 1)
  let code = 2048
  let runs = 0
  let searching = 1
  let target_mhz = 1e-6/target

  * Set the DAC at mid code
  let bit = 0
  let rest = code
  while bit < 12
    let level = (1 - rest % 2)*$supply
    let rest = floor(rest/2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end

  * Search for the band nearest the target at mid code, in at most five runs
  * Each next band comes from a secant of the period over the band code through the last two runs,
  * and the first run assumes 2.4 % of the period per band.
  while searching
    let bit = 0
    let rest = band
    while bit < 5
      let level = (1 - rest % 2)*$supply
      let rest = floor(rest/2)
      alter vband$&bit dc = $&level
      let bit = bit + 1
    end

    * Time the ring after 2 ns of start-up
    tran 20p 7n 0 20p
    let last = length(time) - 2
    let t0 = time[0,last]
    let t1 = time[1,last+1]
    let y0 = v(clk)[0,last]
    let y1 = v(clk)[1,last+1]
    let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
    let rising = (y0 lt half)*(y1 ge half)*(crossing gt 2n)
    let edges = mean(rising)*length(rising)
    let first = vecmin(rising*crossing + (1 - rising))
    let final = vecmax(rising*crossing)
    let cycle = 1
    if edges gt 2.5
      let cycle = (final - first)/(edges - 1)
    end
    let frequency = 1e-6/cycle
    echo search run for $&target_mhz MHz at band $&band: $&frequency MHz
    let period[band] = cycle
    let tried[band] = 1
    destroy all
    let runs = runs + 1

    * Find the nearest band so far and its neighbour across the target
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
    let across = best + 1
    if period[best] lt target
      let across = best - 1
    end

    * Predict the next band
    let slope = -0.024*cycle
    if runs gt 1
      if band ne previous_band
        let slope = (cycle - previous_cycle)/(band - previous_band)
      end
    end
    if slope ge 0
      let slope = -0.024*cycle
    end
    let previous_cycle = cycle
    let previous_band = band
    let next = floor(band + (target - cycle)/slope + 0.5)
    if next lt 0
      let next = 0
    end
    if next gt 31
      let next = 31
    end
    if tried[next] eq 1
      let next = across
    end
    let band = next

    * Stop once the neighbour across the target is known
    * A band within 0.6 % of the target also ends the search, because half the smallest band step (1.5 % at ss) is larger.
    if across lt 0
      let searching = 0
    end
    if across gt 31
      let searching = 0
    end
    if searching
      if tried[across] eq 1
        let searching = 0
      end
    end
    if abs(period[best] - target) lt 0.006*target
      let searching = 0
    end
    if runs ge 5
      let searching = 0
    end
  end

  * Set the chosen band
  let bit = 0
  let rest = best
  while bit < 5
    let level = (1 - rest % 2)*$supply
    let rest = floor(rest/2)
    alter vband$&bit dc = $&level
    let bit = bit + 1
  end
  echo using band $&best after $&runs search runs

  * Move the DAC toward the target, assuming 90 ppm of frequency a code
  * The transient starts from the operating point at each code, so the DAC's slow pole has settled.
  let code_cycle = period[best]
  let step = floor((code_cycle - target)/(target*90e-6) + 0.5)
  let code = 2048 + step
  if code lt 0
    let code = 0
  end
  if code gt 4095
    let code = 4095
  end
  let bit = 0
  let rest = code
  while bit < 12
    let level = (1 - rest % 2)*$supply
    let rest = floor(rest/2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  echo using DAC code $&code

  * Run eight cycles after 4 ns of start-up
  let cycles = 8
  let begin = 4n
  let finish = begin + (cycles + 1.5)*target
  tran 5p $&finish 0 5p
  let last = length(time) - 2
  let t0 = time[0,last]
  let t1 = time[1,last+1]
  let y0 = v(out)[0,last]
  let y1 = v(out)[1,last+1]
  let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
  let rising = (y0 lt half)*(y1 ge half)*(crossing gt begin)
  let start = vecmin(rising*crossing + (1 - rising))

  * Find the rising edge that closes the last cycle
  * A while loop counts the cycles, because repeat takes its count when the enclosing loop is read.
  let stop = start
  let counted = 0
  while counted lt cycles
    let later = rising*(crossing gt stop)
    let stop = vecmin(later*crossing + (1 - later))
    let counted = counted + 1
  end

  * Sum the high times inside the window, zero when an edge is missing
  let up = rising*(crossing lt stop)
  let down = (y0 ge half)*(y1 lt half)*(crossing gt start)*(crossing lt stop)
  let rises = mean(up)*length(up)
  let falls = mean(down)*length(down)
  echo counted $&rises rising and $&falls falling edges at the load
  let duty = 0
  let ring = 0
  if abs(rises - cycles) + abs(falls - cycles) lt 0.5
    let high = (mean(down*crossing) - mean(up*crossing))*length(crossing)
    let duty = 100*high/(stop - start)
    let ring = 1e-6*cycles/(stop - start)
  end
  echo "duty_pct = $&duty"
  echo "ring_mhz = $&ring"

  * Average the buffer supply power over the same cycles
  if stop gt finish
    let start = begin
    let stop = finish
  end
  meas tran buffer_current avg i(vbuffer) from=$&start to=$&stop
  let power = 1000*supply*buffer_current
  echo "buffer_power_mw = $&power"
  destroy all
  let point = point + 1
end
.endc
.end
