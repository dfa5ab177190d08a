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

* Place the ring and its DAC at mid code
Xring vdd vss i_ring islow vfast vmid band0 band1 band2 band3 band4 vss vss vss vss high clk ring
Xdac vdd vss i_dac vss vss low low low low low low low low low high islow dac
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
* The band sources sit at the complement of their bits, and the search below sets them by alter.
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

* Start every run from a kicked stage
.ic v(xring.stage1)=0
.options method=trap

.control
set num_threads=1
option noinit

* Keep results in the constant plot
setplot const
let period = vector(32)*0
let tried = vector(32)*0
let band = 14
let runs = 0
let searching = 1
let supply = 0
let half = 0
let cycle = 0
let previous_cycle = 0
let previous_band = 0
let slope = 0
let next = 0
let best = 0
let across = 0

* Read the corner supply
op
let supply = v(vdd)
let half = supply/2
set supply = "$&supply"
destroy all

* Search for the band nearest 1 GHz at mid code, in at most five runs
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
  echo search run at band $&band: $&frequency MHz
  let period[band] = cycle
  let tried[band] = 1
  destroy all
  let runs = runs + 1

  * Find the nearest band so far and its neighbour across 1 GHz
  let best = band
  let index = 0
  while index lt 32
    if tried[index] eq 1
      if abs(period[index] - 1n) lt abs(period[best] - 1n)
        let best = index
      end
    end
    let index = index + 1
  end
  let across = best + 1
  if period[best] lt 1n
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
  let next = floor(band + (1n - cycle)/slope + 0.5)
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

  * Stop once the neighbour across 1 GHz is known
  * A band within 0.6 % of 1 GHz also ends the search, because half the smallest band step (1.5 % at ss) is larger.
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
  if abs(period[best] - 1n) lt 6p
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

* Run four cycles after 2.5 ns of start-up
let cycles = 4
let begin = 2.5n
let cycle = period[best]
if cycle gt 2n
  let cycle = 2n
end
let finish = begin + (cycles + 1.5)*cycle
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
let stop = start
repeat $&cycles
  let later = rising*(crossing gt stop)
  let stop = vecmin(later*crossing + (1 - later))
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
.endc
.end
