* Ring band coverage and Kv code

* Supply and block currents
Vdd vdd 0 {vdd}
Vring_supply vdd vdd_ring 0

* Oscillator core with its bias and mid-rail
Xbias vdd 0 enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xring vdd_ring 0 i_ring islow vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 ring_enable clk ring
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

* Fast node through the loop filter, stepped against vmid in place of the pump
* Four pulse sources in series give +20 mV, -20 mV, +125 mV and -125 mV in turn at each kv code.
Xfilter vfast fast_drive 0 filter
Vsmall_up fast_drive step2 PULSE(0 0 1 0.1n 0.1n 1 2)
Vsmall_down step2 step3 PULSE(0 0 1 0.1n 0.1n 1 2)
Vlarge_up step3 step4 PULSE(0 0 1 0.1n 0.1n 1 2)
Vlarge_down step4 vmid PULSE(0 0 1 0.1n 0.1n 1 2)

* Prescaler and buffer loads on clk
Cw_clk clk 0 10f
Xbuffer_in clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Cw_clk_b clk_b 0 10f

* Band registers through kit buffers, stepped by PWL sources written below, and kv registers counted by pulse sources
Vband_reg0 band0_reg 0 PWL(0 0)
Vband_reg1 band1_reg 0 PWL(0 0)
Vband_reg2 band2_reg 0 PWL(0 0)
Vband_reg3 band3_reg 0 PWL(0 0)
Vband_reg4 band4_reg 0 PWL(0 0)
Xband0_buf band0_reg 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
Xband1_buf band1_reg 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
Xband2_buf band2_reg 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
Xband3_buf band3_reg 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
Xband4_buf band4_reg 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_1
Vkv0_reg kv0_reg 0 PULSE(0 0 1 0.1n 0.1n 1 2)
Vkv1_reg kv1_reg 0 PULSE(0 0 1 0.1n 0.1n 1 2)
Vkv2_reg kv2_reg 0 PULSE(0 0 1 0.1n 0.1n 1 2)
Vkv3_reg kv3_reg 0 PULSE(0 0 1 0.1n 0.1n 1 2)
Xkv0_buf kv0_reg 0 0 vdd vdd kv0 sky130_fd_sc_hd__buf_1
Xkv1_buf kv1_reg 0 0 vdd vdd kv1 sky130_fd_sc_hd__buf_1
Xkv2_buf kv2_reg 0 0 vdd vdd kv2 sky130_fd_sc_hd__buf_1
Xkv3_buf kv3_reg 0 0 vdd vdd kv3 sky130_fd_sc_hd__buf_1

* Static controls at register levels
Venable enable 0 {vdd}
Vsettle settle 0 0

* DAC code through kit buffers, held for a whole run
Vreg_d0 d0_reg 0 0
Xd0_buf d0_reg 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
Vreg_d1 d1_reg 0 0
Xd1_buf d1_reg 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
Vreg_d2 d2_reg 0 0
Xd2_buf d2_reg 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
Vreg_d3 d3_reg 0 0
Xd3_buf d3_reg 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
Vreg_d4 d4_reg 0 0
Xd4_buf d4_reg 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
Vreg_d5 d5_reg 0 0
Xd5_buf d5_reg 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
Vreg_d6 d6_reg 0 0
Xd6_buf d6_reg 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_1
Vreg_d7 d7_reg 0 0
Xd7_buf d7_reg 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_1
Vreg_d8 d8_reg 0 0
Xd8_buf d8_reg 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_1
Vreg_d9 d9_reg 0 0
Xd9_buf d9_reg 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_1
Vreg_d10 d10_reg 0 0
Xd10_buf d10_reg 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_1
Vreg_d11 d11_reg 0 0
Xd11_buf d11_reg 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_1

* Enable the ring through a kit buffer
Vring_enable_reg ring_enable_reg 0 {vdd}
Xring_enable_buf ring_enable_reg 0 0 vdd vdd ring_enable sky130_fd_sc_hd__buf_1
Cw_ring_enable ring_enable 0 5f

* Start the ring with 2 fC into its first stage
* The operating point leaves the ring balanced at its switching point, and this kick starts it
* without moving its bias lines. A disable pulse on the enable input starts it too, but it
* drops the mirrors and disturbs the slow path for tens of ns, and an initial condition on a
* stage node leads the operating point to a false solution at ss.
Istart 0 xring.stage1 PULSE(0 100u 0.1n 10p 10p 10p 1)

* KLU runs this size of deck about a quarter faster than the default solver, and the operating
* point goes straight to gmin stepping, where plain Newton iteration never converges
.options method=trap klu noopiter

.control
set num_threads=1
option noinit

* Keep results in the constant plot
setplot const
let low = vector(32)
let high = vector(32)
let mid = vector(3)
let low_mid = 0
let high_mid = 0
let dac_step = vector(2)
let kv = vector(16)
let rest = vector(16)
let chord = 0
let starts = vector(64)
let sequence = vector(16)
let switches = vector(16)
let steps = 1
let stops = vector(64)
let frequency = vector(64)
let offset = vector(64)
let windows = 1
let band_start = 3n
let band_window = 5n
let sweep_window = vector(4)
let sweep_step = vector(4)
let sweep_window[0] = 6.5n
let sweep_window[1] = 4.5n
let sweep_window[2] = 3.25n
let sweep_window[3] = 2.5n
let sweep_step[0] = 24p
let sweep_step[1] = 16p
let sweep_step[2] = 15p
let sweep_step[3] = 10p
let candidate_window = 4n
let band_settle = 0.5n
let settle_time = 10n
let kv_window = 8n
let kv_wait = 5.5n
let code_time = 2*kv_window
let small = 0.02
let large = 0.125
let minus_small = -small
let minus_large = -large
let edge = 0.1n
let nearest = 0
let first_band = 0
let closest = 0
let ring_supply_current = 0
let islow_zero = 0
let islow_mid = 0
let islow_full = 0
let band = 0
let code = 0
let kv_code = 0
let tran_step = 20p
let tran_stop = 8n
let supply_level = @vdd[dc]
set supply_value = "$&supply_level"
save xring.stage3 vfast vmid islow vring_supply#branch
let supply = $supply_value
let half = supply/2

* Runs 1 to 4 sweep the lower and upper bands at DAC zero and full scale, 5 times band 0, the
* likely bands and band 31 at mid code, 6 and 7 step the DAC either side of mid code, 8 steps
* the fast node by 20 mV at every kv code, and 9 steps it by 125 mV at the code nearest the
* loop's Kv.
foreach run 1 2 3 4 5 6 7 8 9

  * Set the DAC code of the run
  let code = 2048
  if $run < 5
    let code = 4095*floor(($run - 1)/2)
  end
  if $run > 5
    if $run < 8
      let code = 2048 + 512*($run - 6) - 256
    end
  end
  let bit = 0
  while bit < 12
    let level = $supply_value*(floor(code/2^bit) % 2)
    alter vreg_d$&bit dc = $&level
    let bit = bit + 1
  end

  * Set the band of the run, or count it up in runs 1 to 4
  * The first window of a sweep holds a period and a half of the slowest band of its half at ss
  * and -40 C, and each time step is a fiftieth of a period of the fastest band of its half at ff.
  * The later bands of a sweep are switched in as soon as their windows are timed, below.
  if $run < 5
    let sweep = $run - 1
    let upper = sweep % 2
    let band_window = sweep_window[sweep]
    let tran_step = sweep_step[sweep]
    echo band sweep at DAC code $&code, upper half $&upper, run $run of 9
    let steps = 1
    let index = 0
    while index < 16
      let sequence[index] = 16*upper + index
      let index = index + 1
    end
    let switches[0] = band_start
    let starts[0] = band_start + band_settle
    let stops[0] = band_start + band_window
    let windows = 16
    let tran_stop = band_start + 32*band_window
  end

  * Step through band 0, the three likely bands and band 31 at mid code in run 5
  * Band 0 gets the longest window of the sweeps, which holds a period and a half of it at DAC zero.
  if $run = 5
    let last_band = first_band + 2
    echo bands 0, $&first_band to $&last_band and 31 at DAC code $&code, run 5 of 9
    let steps = 5
    let sequence[0] = 0
    let sequence[1] = first_band
    let sequence[2] = first_band + 1
    let sequence[3] = first_band + 2
    let sequence[4] = 31
    let starts[0] = band_start + band_settle
    let stops[0] = band_start + sweep_window[0]
    let switches[0] = band_start
    let index = 1
    while index < 5
      let switches[index] = stops[index - 1]
      let starts[index] = switches[index] + band_settle
      let stops[index] = switches[index] + candidate_window
      let index = index + 1
    end
    let windows = 5
    let tran_stop = stops[4]
    let tran_step = 18p
  end

  * Hold the nearest band for the DAC steps and the kv runs
  if $run > 5
    let band = nearest
    let steps = 1
    let sequence[0] = band
    let starts[0] = 3n
    let stops[0] = 7n
    let windows = 1
    let tran_stop = 7n
    let tran_step = 18p
    echo band $&band at DAC code $&code, run $run of 9
  end

  * Count the kv code down every 16 ns after 10 ns at code 15, stepping the fast node 20 mV
  * either way in each code. The down step starts one window early, so the first code
  * follows the same 40 mV step as the others. The ring follows the fast node with a lag
  * of a few ns, so each window is read from 5.5 ns on. At tt this reads Kv 3 to 5 % below
  * a 7.5 ns wait, where a 4 ns wait read 11 to 16 % below it. The ring still drifts by about
  * 0.05 % in the first tens of ns, which read Kv at the first code about 1 % low, so the sweep
  * starts at the highest code, where the drift is smallest against the step.
  if $run = 8
    echo kv sweep at band $&nearest, run 8 of 9
    let delay = settle_time + code_time*1
    let width = code_time*1 - edge
    let period = code_time*2
    alter @vkv0_reg[pulse] = [ $supply_value 0 $&delay $&edge $&edge $&width $&period ]
    let delay = settle_time + code_time*2
    let width = code_time*2 - edge
    let period = code_time*4
    alter @vkv1_reg[pulse] = [ $supply_value 0 $&delay $&edge $&edge $&width $&period ]
    let delay = settle_time + code_time*4
    let width = code_time*4 - edge
    let period = code_time*8
    alter @vkv2_reg[pulse] = [ $supply_value 0 $&delay $&edge $&edge $&width $&period ]
    let delay = settle_time + code_time*8
    let width = code_time*8 - edge
    let period = code_time*16
    alter @vkv3_reg[pulse] = [ $supply_value 0 $&delay $&edge $&edge $&width $&period ]
    let width = kv_window - edge
    let delay = settle_time
    alter @vsmall_up[pulse] = [ 0 $&small $&delay $&edge $&edge $&width $&code_time ]
    let delay = settle_time - kv_window
    alter @vsmall_down[pulse] = [ 0 $&minus_small $&delay $&edge $&edge $&width $&code_time ]
    let windows = 32
    let tran_stop = settle_time + 16*code_time
  end

  * Hold the code nearest 1.61 GHz/V and step the fast node 125 mV up, then down
  if $run = 9
    let kv_code = closest
    echo chord at kv code $&kv_code, run 9 of 9
    let level = $supply_value*(floor(kv_code/1) % 2)
    alter @vkv0_reg[pulse] = [ $&level $&level 0 $&edge $&edge 1 2 ]
    let level = $supply_value*(floor(kv_code/2) % 2)
    alter @vkv1_reg[pulse] = [ $&level $&level 0 $&edge $&edge 1 2 ]
    let level = $supply_value*(floor(kv_code/4) % 2)
    alter @vkv2_reg[pulse] = [ $&level $&level 0 $&edge $&edge 1 2 ]
    let level = $supply_value*(floor(kv_code/8) % 2)
    alter @vkv3_reg[pulse] = [ $&level $&level 0 $&edge $&edge 1 2 ]
    let width = kv_window - edge
    let delay = settle_time
    alter @vsmall_up[pulse] = [ 0 $&large $&delay $&edge $&edge $&width $&code_time ]
    let delay = settle_time + kv_window
    alter @vsmall_down[pulse] = [ 0 $&minus_large $&delay $&edge $&edge $&width $&code_time ]
    let windows = 2
    let tran_stop = settle_time + code_time
    let tran_step = 16p
  end
  if $run > 7
    let index = 0
    while index < windows
      let starts[index] = settle_time + index*kv_window + kv_wait
      let stops[index] = settle_time + (index + 1)*kv_window
      let index = index + 1
    end
  end

  * Write each band bit as a PWL source through the run's sequence of bands
  let bit = 0
  while bit < 5
    let level = supply*(floor(sequence[0]/2^bit) % 2)
    set points = "0 $&level"
    let index = 1
    while index < steps
      let next_level = supply*(floor(sequence[index]/2^bit) % 2)
      if next_level <> level
        let from_time = switches[index]
        let to_time = from_time + edge
        set points = "$points $&from_time $&level $&to_time $&next_level"
        let level = next_level
      end
      let index = index + 1
    end
    alter vband_reg$&bit pwl = [ $points ]
    let bit = bit + 1
  end

  * Clear the last sweep's pause, which would otherwise stop this run part way
  delete all
  if $run > 4
    tran $&tran_step $&tran_stop 0 $&tran_step
  else

    * Pause the sweep at its first window's end, then once a window has two edges either way
    * The first edge in the window and the last period give the time of the fourth. The window
    * then closes, the next band follows 10 ps later, and the run resumes. A band that shows no
    * such edges within 40 checks is left at zero, which fails its rows.
    let until = stops[0]
    let period_guess = band_window/1.5
    stop when time > $&until
    tran $&tran_step $&tran_stop 0 $&tran_step
    let index = 0
    let checks = 0
    while index < 16
      let now = time[length(time) - 1]
      let last = length(time) - 2
      let t0 = time[0,last]
      let t1 = time[1,last+1]
      let y0 = v(xring.stage3)[0,last]
      let y1 = v(xring.stage3)[1,last+1]
      let cross = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-12)
      let a = starts[index]
      let rising = (y0 lt half)*(y1 ge half)*(cross ge a)
      let falling = (y0 ge half)*(y1 lt half)*(cross ge a)
      let rises = mean(rising)*length(rising)
      let falls = mean(falling)*length(falling)
      let timed = 0
      if rises > 1.5
        if falls > 1.5
          let timed = 1
        end
      end
      let checks = checks + 1
      if checks > 40
        let timed = 1
      end
      if timed = 1

        * Close the window and keep the period for the next band's checks
        if index > 0
          let stops[index] = now
        end
        if rises > 1.5
          let first = vecmin(rising*cross + (1 - rising))
          let final = vecmax(rising*cross)
          let period_guess = (final - first)/(rises - 1)
        end
        let index = index + 1
        let checks = 0
        if index < 16

          * Switch to the next band
          let switches[index] = now + 10p
          let starts[index] = switches[index] + band_settle
          let from_time = switches[index]
          let to_time = from_time + edge
          let bit = 0
          while bit < 5
            let level = supply*(floor(sequence[index - 1]/2^bit) % 2)
            let next_level = supply*(floor(sequence[index]/2^bit) % 2)
            alter vband_reg$&bit pwl = [ 0 $&level $&from_time $&level $&to_time $&next_level ]
            let bit = bit + 1
          end
          let until = starts[index] + 0.6*period_guess
          delete all
          stop when time > $&until
          resume
        end
      else
        let until = now + 0.25*period_guess
        let crossings = rises + falls
        if crossings > 0.5
          let either = rising + falling
          let first = vecmin(either*cross + (1 - either))
          let until = first + 1.53*period_guess
          if crossings > 2.5
            let latest = vecmax(either*cross)
            let until = first + 1.53*2*(latest - first)/(crossings - 1)
          end
        end
        if until < now + 0.05*period_guess
          let until = now + 0.05*period_guess
        end
        delete all
        stop when time > $&until
        resume
      end
    end
  end

  * Time the ring's third stage in each window and average the fast node over the same cycles
  * The stage node has the same period as clk, and its slower edges interpolate to well under
  * a picosecond at this step. Rising and falling edges each give an estimate where two fall
  * in the window, and the estimates are averaged.
  let last = length(time) - 2
  let t0 = time[0,last]
  let t1 = time[1,last+1]
  let y0 = v(xring.stage3)[0,last]
  let y1 = v(xring.stage3)[1,last+1]
  let cross = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-12)
  let rising = (y0 lt half)*(y1 ge half)
  let falling = (y0 ge half)*(y1 lt half)
  let rise_key = rising*cross + (1 - rising)
  let fall_key = falling*cross + (1 - falling)
  let gap = v(vfast) - v(vmid)
  let area = (t1 - t0)*(gap[0,last] + gap[1,last+1])/2
  let index = 0
  while index < windows
    let a = starts[index]
    let b = stops[index]
    let estimates = 0
    let frequency[index] = 0
    let offset[index] = 0
    let key = rise_key
    let count = mean((key ge a)*(key lt b))*length(key)
    if count > 1.5
      let first = vecmin(key + (key lt a))
      let final = vecmax(key*(key lt b))
      let span = (t0 ge first)*(t1 le final)
      let frequency[index] = (count - 1)/(final - first)/1e6
      let offset[index] = mean(span*area)/mean(span*(t1 - t0))
      let estimates = 1
    end
    let key = fall_key
    let count = mean((key ge a)*(key lt b))*length(key)
    if count > 1.5
      let first = vecmin(key + (key lt a))
      let final = vecmax(key*(key lt b))
      let span = (t0 ge first)*(t1 le final)
      let frequency[index] = frequency[index] + (count - 1)/(final - first)/1e6
      let offset[index] = offset[index] + mean(span*area)/mean(span*(t1 - t0))
      let estimates = estimates + 1
    end
    if estimates > 0
      let frequency[index] = frequency[index]/estimates
      let offset[index] = offset[index]/estimates
    end
    let index = index + 1
  end

  * Keep each run's figures
  if $run < 5
    let lowest = 16*upper
    let index = 0
    while index < 16
      if sweep < 2
        let low[lowest + index] = frequency[index]
      else
        let high[lowest + index] = frequency[index]
      end
      let index = index + 1
    end
  end
  let end_time = time[length(time) - 1]
  if $run = 1
    meas tran islow_average avg v(islow) from=20n to=$&end_time
    let islow_zero = islow_average
  end
  if $run = 3
    meas tran islow_average avg v(islow) from=20n to=$&end_time
    let islow_full = islow_average
  end
  if $run = 4

    * Guess the band nearest 1 GHz at mid code, about 60 % of the way up each band
    let index = 0
    while index < 32
      let guess_here = low[index] + 0.6*(high[index] - low[index])
      let guess_best = low[nearest] + 0.6*(high[nearest] - low[nearest])
      if abs(guess_here - 1000) < abs(guess_best - 1000)
        let nearest = index
      end
      let index = index + 1
    end
    let first_band = nearest - 1
    if first_band < 0
      let first_band = 0
    end
    if first_band > 29
      let first_band = 29
    end
  end
  if $run = 5
    let low_mid = frequency[0]
    let mid = frequency[1,3]
    let high_mid = frequency[4]
    let nearest = first_band
    let candidate = 1
    while candidate < 3
      if abs(mid[candidate] - 1000) < abs(mid[nearest - first_band] - 1000)
        let nearest = first_band + candidate
      end
      let candidate = candidate + 1
    end
  end
  if $run > 5
    if $run < 8
      let dac_step[$run - 6] = frequency[0]
    end
  end

  * Take Kv from each code's pair of windows, and the rest frequency from its lower window
  if $run = 8
    meas tran ring_average avg i(vring_supply) from=$&settle_time to=$&tran_stop
    meas tran islow_average avg v(islow) from=$&settle_time to=$&tran_stop
    let ring_supply_current = ring_average
    let islow_mid = islow_average
    let index = 0
    while index < 16
      let up = 2*(15 - index)
      let kv[index] = 0
      let rest[index] = 0
      if frequency[up]*frequency[up + 1] > 0
        let kv[index] = (frequency[up] - frequency[up + 1])/(offset[up] - offset[up + 1])/1e3
        let rest[index] = frequency[up + 1] - 1e3*kv[index]*offset[up + 1]
      end
      if abs(kv[index] - 1.61) < abs(kv[closest] - 1.61)
        let closest = index
      end
      let index = index + 1
    end
  end
  if $run = 9
    if frequency[0]*frequency[1] > 0
      let chord = (frequency[0] - frequency[1])/(offset[0] - offset[1])/1e3
    end
  end
  destroy all
end

* Print the band table
echo band table in MHz: band, DAC zero, DAC full scale
let index = 0
while index < 32
  let at_low = low[index]
  let at_high = high[index]
  echo band $&index $&at_low $&at_high
  let index = index + 1
end

* Find the least overlap of neighbouring bands
let overlap = 1000
let index = 0
while index < 31
  let share = -100
  if low[index + 1] > 0
    let share = 100*(high[index]/low[index + 1] - 1)
  end
  if share < overlap
    let overlap = share
  end
  let index = index + 1
end

* Print the kv table with each step and find the largest step and the rest spread
let f_mid = mid[nearest - first_band]
echo kv table at band $&nearest, $&f_mid MHz at mid code: code, Kv in GHz/V, step from the code below, rest in MHz
let kv_step = 0
let rest_low = rest[0]
let rest_high = rest[0]
let index = 0
while index < 16
  let at_kv = kv[index]
  let at_rest = rest[index]
  let ratio = 0
  if index > 0
    if kv[index - 1] > 0
      let ratio = kv[index]/kv[index - 1]
    end
    if ratio > kv_step
      let kv_step = ratio
    end
  end
  echo kv $&index $&at_kv $&ratio $&at_rest
  if rest[index] < rest_low
    let rest_low = rest[index]
  end
  if rest[index] > rest_high
    let rest_high = rest[index]
  end
  let index = index + 1
end

* Report
let f_low = low[0]
let f_high = high[31]
let kv_span = 0
if kv[0] > 0
  let kv_span = kv[15]/kv[0]
end
let rest_shift = 100
if rest_low > 0
  let rest_shift = 100*(rest_high/rest_low - 1)
end
let kv_closest = kv[closest]
let ratio = 0
if kv_closest > 0
  let ratio = chord/kv_closest
end
let dac_span = 100*(high[nearest] - low[nearest])/f_mid
let dac_up = 100*(high[nearest]/f_mid - 1)
let dac_down = 100*(1 - low[nearest]/f_mid)
let lsb = 1e6*(dac_step[1] - dac_step[0])/512/f_mid
let ring_power = ring_supply_current*supply*1e3
echo ring power at mid code $&ring_power mW, islow at DAC zero, mid and full scale $&islow_zero $&islow_mid $&islow_full V
echo "f_low_mhz = $&f_low"
echo "f_high_mhz = $&f_high"
echo "overlap_pct = $&overlap"
echo "f_low_mid_mhz = $&low_mid"
echo "f_high_mid_mhz = $&high_mid"
echo "kv_band = $&nearest"
echo "f_rest_mhz = $&f_mid"
let kv_lowest = kv[0]
let kv_highest = kv[15]
echo "kv0_ghz_per_v = $&kv_lowest"
echo "kv15_ghz_per_v = $&kv_highest"
echo "kv_span = $&kv_span"
echo "kv_step_max = $&kv_step"
echo "kv_rest_shift_pct = $&rest_shift"
echo "kv_code_nearest = $&closest"
echo "kv_nearest_ghz_per_v = $&kv_closest"
echo "chord_ghz_per_v = $&chord"
echo "chord_to_slope = $&ratio"
echo "dac_span_pct = $&dac_span"
echo "dac_up_pct = $&dac_up"
echo "dac_down_pct = $&dac_down"
echo "dac_lsb_ppm = $&lsb"
echo "ring_power_mw = $&ring_power"
.endc
.end
