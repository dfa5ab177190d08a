Divider speed and fb high time

* Power the deck from Vdd
Vdd vdd 0 {vdd}
Vss vss 0 0

.include $ROOT/benches/include/refdrive.sp

* Drive clk through 50 ohm and two kit inverters, retimed by alter below
Vsource source 0 PULSE(0 {vdd} 0 100p 100p 400p 1n)
Xdriver vdd vss source clk refdrive

* Hold S at static register levels
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0

* Release reset from a controller output after 1 ns
Vreset reset_source 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Xreset reset_source vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Cw_reset reset vss 10f

* Place the divider under test
Xprescaler vdd vss clk mc pclk prescaler
Xcounter vdd vss pclk s0 s1 s2 reset mc fb counter

* Load fb with the pfd, sampler, window and controller inputs
Xpfd fb vss vss vdd vdd fb_pfd sky130_fd_sc_hd__inv_1
Xsampler fb vss vss vdd vdd fb_sampler sky130_fd_sc_hd__inv_1
Xwindow fb vss vss vdd vdd fb_window sky130_fd_sc_hd__inv_1
Xcontroller fb vss vss vss vdd vdd fb_controller sky130_fd_sc_hd__dfxtp_1
Cw_fb fb vss 20f

* Set the ring to its fastest setting: band 31, DAC 1023, fast node 1.05 V
Xbias vdd vss vdd vss i_pump i_mid i_ring i_dac i_window vref bias
Xring vdd vss i_ring islow vfast vfast vdd vdd vdd vdd vdd vss vss vss vss ring_enable ring_clk ring
Xdac vdd vss i_dac vss vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd islow dac
Xfilter vfast vfast_hold vss filter
Vfast_hold vfast_hold 0 1.05
Cw_i_ring i_ring vss 15f
Cw_i_dac i_dac vss 15f
Cw_islow islow vss 15f

* Enable the ring at 0.2 ns, and hold it off by alter for the divider runs
Vring_enable ring_enable 0 PULSE(0 {vdd} 0.2n 50p 50p 1 2)

* Load the bias outputs with the diodes of the pump, midrail and window
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmid_diode i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load the ring with a prescaler and the buffer
* The serializer load is lumped here to save devices that every divider run would carry idle.
Xring_prescaler vdd vss ring_clk vss ring_pclk prescaler
Xring_buffer vdd vss ring_clk ring_out buffer
Cw_ring_clk ring_clk vss 15f
Cw_ring_out ring_out vss 210f

.options method=trap

.control
set num_threads=1
option noinit

* Read the corner supply
op
let supply = v(vdd)
let half = supply/2
set supply = "$&supply"
set half = "$&half"
destroy all

* Time the last five ring cycles of 14 ns, because the ring starts late at ss
tran 10p 14n
let last = length(time) - 2
let t0 = time[0,last]
let t1 = time[1,last+1]
let y0 = v(ring_clk)[0,last]
let y1 = v(ring_clk)[1,last+1]
let crossing = t0 + ($half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
let rising = (y0 lt $half)*(y1 ge $half)
let rise_key = rising*crossing
let final = vecmax(rise_key)
let edge = final
repeat 5
  let edge = vecmax(rise_key*(rise_key lt edge))
end
let f_ring = 5/(final - edge + 1e-15)/1e6

* Read a ring that never started as a failing margin
if edge lt 1n
  let f_ring = 1e6
end
set f_ring = "$&f_ring"
echo "ring at band 31, code 1023 and 1.05 V runs at $f_ring MHz"

* Stop the ring for the divider runs
destroy all
alter @vring_enable[pulse] = [ 0 0 0.2n 50p 50p 1 2 ]

* Plan five runs at the locked frequencies and a search for the highest passing frequency
* The search tries 1400 MHz first and then halves the interval up to 4600 MHz four times.
* It tries S = 2 first at each frequency, because that selector path fails first.
set phase = 1
set k = 1
set s = 0
set order = ( 2 3 4 1 0 )
set trial = 1
set f = 1400
set lo = 0
set hi = 4600
set high_min = 1000
set broken = 0
set high_max = 0

repeat 40
  if $phase lt 3

    * Pick the frequency for this run
    if $phase eq 1
      let fnew = 62.5*(14 + $s)
      set f = "$&fnew"
    end
    let n = 14 + $s
    let period = 1e-6/$f
    let edge = period/10
    let pw = period/2 - edge
    let tstep = period/25
    if tstep gt 20p
      let tstep = 20p
    end
    let tstop = 1.1e-9 + (n + 14)*period
    set n = "$&n"
    set period = "$&period"

    * Set the clock and S, then run
    alter @vsource[pulse] = [ 0 $supply 0 $&edge $&edge $&pw $&period ]
    let level0 = $supply*($s - 2*floor($s/2))
    let level1 = $supply*(floor($s/2) - 2*floor($s/4))
    let level2 = $supply*floor($s/4)
    alter vs0 dc = $&level0
    alter vs1 dc = $&level1
    alter vs2 dc = $&level2
    tran $&tstep $&tstop

    * Find fb's first two rising edges and the fall between them
    let last = length(time) - 2
    let t0 = time[0,last]
    let t1 = time[1,last+1]
    let y0 = v(fb)[0,last]
    let y1 = v(fb)[1,last+1]
    let crossing = t0 + ($half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
    let rising = (y0 lt $half)*(y1 ge $half)
    let falling = (y0 ge $half)*(y1 lt $half)
    let rise_key = rising*crossing + (1 - rising)
    let fall_key = falling*crossing + (1 - falling)
    let r1 = vecmin(rise_key)
    let r2 = vecmin(rise_key + (rise_key le r1))
    let f1 = vecmin(fall_key + (fall_key le r1))

    * Check that the first whole fb period is N input cycles
    * A missing edge reads as 1 s, so it fails the check.
    let cycles = (r2 - r1)/$period
    let ok = abs(cycles - $n) lt 0.25
    let high = (f1 - r1)*1e9
    set ok = "$&ok"
    echo "at $f MHz, S $s: period of $&cycles input cycles, high for $&high ns, pass $ok"

    * Keep the high time of the locked runs
    if $phase eq 1
      let shortest = $high_min
      let longest = $high_max
      if high lt shortest
        let shortest = high
      end
      if high gt longest
        let longest = high
      end
      if $ok eq 0
        let shortest = 0
        set broken = 1
      end
      set high_min = "$&shortest"
      set high_max = "$&longest"
    end
    destroy all

    * Advance S, then the frequency
    * In the search a failure ends the frequency at once.
    let next = $k + 1
    if $ok eq 0
      if $phase eq 2
        let next = 6
      end
    end
    if next lt 6
      set k = "$&next"
      let below = $k - 1
      set s = "$&below"
      if $phase eq 2
        set s = $order[$k]
      end
    else
      set k = 1
      set s = $order[1]
      if $phase eq 2
        if $ok eq 1
          set lo = $f
        else
          set hi = $f
        end
        let count = $trial + 1
        set trial = "$&count"
        let base = $lo
        if base eq 0
          let base = 700
        end
        let fnew = 10*floor((base + $hi)/20)
        set f = "$&fnew"
        if $trial gt 5
          set phase = 3
        end
      end
      if $phase eq 1
        set phase = 2
        set f = 1400
        set s = $order[1]
      end
    end
  end
end

* Report
echo "fb_high_min_ns = $high_min"
echo "fb_high_max_ns = $high_max"

* Give no speed when a locked frequency failed
let fmax = $lo
if $broken eq 1
  let fmax = 0
end
echo "fmax_mhz = $&fmax"
let margin = 100*(fmax/$f_ring - 1)
echo "fmax_margin_pct = $&margin"
.endc
.end
