* Ring drift over temperature

* Supply and block currents
Vdd vdd 0 {vdd}
Vring_supply vdd vdd_ring 0

* Oscillator core with its bias and mid-rail
Xbias vdd 0 enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xring vdd_ring 0 i_ring islow vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 enable clk ring
Xdac vdd 0 i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac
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

* Fast node at vmid through the loop filter
Xfilter vfast vmid 0 filter

* Prescaler and buffer loads on clk
Cw_clk clk 0 10f
Xbuffer_in clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Cw_clk_b clk_b 0 10f

* Band and kv registers at static levels
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0
Vkv0 kv0 0 0
Vkv1 kv1 0 0
Vkv2 kv2 0 0
Vkv3 kv3 0 0

* Static controls at register levels
Venable enable 0 {vdd}
Vsettle settle 0 0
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
Vd10 d10 0 0
Vd11 d11 0 0

* Start every run from a kicked stage
.ic v(xring.stage1)=0
* KLU runs this size of deck about a quarter faster than the default solver
.options method=trap klu
.save v(vdd) v(clk) v(xring.pbias) v(xring.foot)

.control
set num_threads=1
option noinit

* Keep results in the constant plot
setplot const
let temperatures = vector(3)
let temperatures[0] = -40
let temperatures[1] = 27
let temperatures[2] = 125
let at_mid = vector(3)
let at_zero = vector(3)
let at_full = vector(3)
let band = 16
let code = 2048
let frequency = 0
let count_error = 100/64
let timed = vector(32)*0
let supply_level = @vdd[dc]
set supply_value = "$&supply_level"
let supply = $supply_value
let half = supply/2

* Search the band nearest 1 GHz at mid code and 27 C as the controller does, then time both neighbours
* Runs 1 to 5 halve the step from 8 bands, 6 and 7 time the neighbours, and 8 to 16 time the
* band at DAC zero, mid and full scale at -40, 27 and 125 C.
let probe = vector(3)
let step = 8
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let temperature = 27
  let code = 2048
  if $run = 6
    let band = chosen - 1
  end
  if $run = 7
    let band = chosen + 1
  end
  if $run > 7
    let band = chosen
    let point = $run - 8
    let temperature = temperatures[floor(point/3)]
    let code = 2048*(point % 3)
    if point % 3 = 2
      let code = 4095
    end
  end
  if band < 0
    let band = 0
  end
  if band > 31
    let band = 31
  end
  option temp = $&temperature
  let bit = 0
  while bit < 5
    let level = supply*(floor(band/2^bit) % 2)
    alter vband$&bit dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 12
    let level = supply*(floor(code/2^bit) % 2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  echo run $run of 16: band $&band, DAC code $&code, $&temperature C

  * Reuse a band already timed at 27 C and mid code instead of simulating it again
  let known = 0
  if temperature = 27
    if code = 2048
      if timed[band] > 0
        let known = timed[band]
      end
    end
  end
  if known > 0
    let frequency = known
    echo frequency $&frequency MHz, timed before
  else
    tran 20p 7n 0 20p

    * ngspice's gmin stepping can land on a false solution of the kit's xhigh_po strips: pair tails
    * from below ground to megavolts, pbias or the foot below ground, or the foot off its switch,
    * with the ring at twice its rate or nearly stopped. Take such an operating point again with a
    * finer gmin step, once; a run still false stops the deck.
    let pbias_start = v(xring.pbias)[0]
    let foot_start = v(xring.foot)[0]
    if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
      echo false operating point: pbias $&pbias_start V, foot $&foot_start V, taken again with gmin steps of 4
      destroy all
      option gminfactor=4
      tran 20p 7n 0 20p
      option gminfactor=10
      let pbias_start = v(xring.pbias)[0]
      let foot_start = v(xring.foot)[0]
      if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
        echo false operating point again: pbias $&pbias_start V, foot $&foot_start V
        quit 1
      end
    end

    * Time the clk edges from 3 ns on, rising or falling, whichever gives two
    let last = length(time) - 2
    let t0 = time[0,last]
    let t1 = time[1,last+1]
    let y0 = v(clk)[0,last]
    let y1 = v(clk)[1,last+1]
    let cross = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-12)
    let rising = (y0 lt half)*(y1 ge half)
    let falling = (y0 ge half)*(y1 lt half)
    let key = rising*cross + (1 - rising)
    let count = mean((key ge 3n)*(key lt 7n))*length(key)
    if count < 1.5
      let key = falling*cross + (1 - falling)
      let count = mean((key ge 3n)*(key lt 7n))*length(key)
    end
    let first = vecmin(key + (key lt 3n))
    let final = vecmax(key*(key lt 7n))
    let frequency = 0
    if count > 1.5
      let frequency = (count - 1)/(final - first)/1e6
    end
    destroy all
    echo frequency $&frequency MHz
    if temperature = 27
      if code = 2048
        let timed[band] = frequency
      end
    end
  end

  * Step toward 1 GHz in the search, and keep the nearer of the last two bands
  if $run < 6
    if $run = 1
      let chosen = band
      let best = frequency
    end
    if abs(frequency - 1000) < abs(best - 1000)
      let chosen = band
      let best = frequency
    end
    if frequency > 1000
      let band = band - step
    else
      let band = band + step
    end
    let step = step/2
    if $run = 5
      let band = chosen
    end
  end
  if $run = 6
    let probe[1] = frequency
  end
  if $run = 7
    let probe[2] = frequency
  end
  if $run > 7
    let point = $run - 8
    let slot = floor(point/3)
    if point % 3 = 0
      let at_zero[slot] = frequency
    end
    if point % 3 = 1
      let at_mid[slot] = frequency
    end
    if point % 3 = 2
      let at_full[slot] = frequency
    end
  end
end

* Take the larger band step beside the chosen band as the search error, plus one count
let step_down = 100*(best/probe[1] - 1)
let step_up = 100*(probe[2]/best - 1)
if chosen = 0
  let step_down = step_up
end
if chosen = 31
  let step_up = step_down
end
let search_error = step_up/2 + count_error
if step_down > step_up
  let search_error = step_down/2 + count_error
end

* Take the worse DAC side over the three temperatures
let half_span = 100
let index = 0
while index < 3
  let up = 100*(at_full[index]/at_mid[index] - 1)
  let down = 100*(1 - at_zero[index]/at_mid[index])
  let at_t = temperatures[index]
  let f_zero = at_zero[index]
  let f_mid = at_mid[index]
  let f_full = at_full[index]
  echo at $&at_t C: $&f_zero $&f_mid $&f_full MHz, DAC $&up % up and $&down % down
  if up < half_span
    let half_span = up
  end
  if down < half_span
    let half_span = down
  end
  let index = index + 1
end
let drift = 100*(vecmax(at_mid)/vecmin(at_mid) - 1)
let margin = half_span - search_error - drift
let below = probe[1]
let above = probe[2]
echo band $&chosen at mid code: $&best MHz at 27 C, neighbours $&below and $&above MHz
echo "drift_pct = $&drift"
echo "dac_half_span_pct = $&half_span"
echo "search_error_pct = $&search_error"
echo "margin_pct = $&margin"
.endc
.end
