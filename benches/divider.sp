Divider speed and fb high time

.include $ROOT/benches/include/refdrive.sp

* Power the deck from Vdd
Vdd vdd 0 {vdd}
Vss vss 0 0

* Place the divider under test
* The control section copies the lines from Vsource to Cw_fb, the supplies and the driver into a
* circuit of its own, so keep that group together and its nodes apart from the ring's. The clock
* stays low here until the copy retimes it.
Vsource source 0 PULSE(0 {vdd} 1 100p 100p 400p 1n)
Xdriver vdd vss source clk refdrive
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vreset reset_source 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)
Xreset reset_source vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Cw_reset reset vss 10f
Xprescaler vdd vss clk mc pclk prescaler
Xcounter vdd vss pclk s0 s1 s2 reset mc fb counter
Xpfd fb vss vss vdd vdd fb_pfd sky130_fd_sc_hd__inv_1
Xsampler fb vss vss vdd vdd fb_sampler sky130_fd_sc_hd__inv_1
Xwindow fb vss vss vdd vdd fb_window sky130_fd_sc_hd__inv_1
Xcontroller fb vss vss vss vdd vdd fb_controller sky130_fd_sc_hd__dfxtp_1
Cw_fb fb vss 20f

* Set the ring to its fastest setting
* Band 31, DAC code 4095, kv code 15 and the fast node 150 mV above the mid-rail, where the
* pump holds it when fully on.
Vhigh high_b 0 0
Xhigh high_b vss vss vdd vdd high sky130_fd_sc_hd__inv_1
Cw_high high vss 10f
Xbias vdd vss high vss i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd vss i_mid vref vmid midrail
Xring vdd vss i_ring islow vfast vmid high high high high high high high high high high ring_clk ring
Xdac vdd vss i_dac high high high high high high high high high high high high islow dac
Xfilter vfast fast_drive vss filter
Vfull_up fast_drive vmid 0.15
Cw_i_ring i_ring vss 15f
Cw_i_dac i_dac vss 15f
Cw_islow islow vss 15f
Cw_vmid vmid vss 10f
Cw_vfast vfast vss 10f

* Load the bias outputs with the diodes of the pump and window
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_i_pump i_pump vss 10f
Cw_i_window i_window vss 10f

* Load the ring with a divider held in reset and the buffer
* The serializer load is lumped here to save devices.
Xring_prescaler vdd vss ring_clk ring_mc ring_pclk prescaler
Xring_counter vdd vss ring_pclk vss vss vss high ring_mc ring_fb counter
Xring_buffer vdd vss ring_clk ring_out buffer
Cw_ring_clk ring_clk vss 15f
Cw_ring_out ring_out vss 210f

* Start the ring from its operating point with one stage kicked
.ic v(xring.stage1)=0
.options method=trap

.control
set num_threads=1
set noglob
option noinit

* Use KLU, which runs these transients faster than the default solver
option klu

* Time the ring over one whole cycle after 2 ns of start-up
* The step is 50 points a cycle at 2.5 GHz. A slow ring gets up to four more checks of 0.5 ns.
stop when time > 3.2n
tran 8p 10n 0 8p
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
  stop when time > 3.2n
  tran 8p 10n 0 8p
  option gminfactor=10
  let pbias_start = v(xring.pbias)[0]
  let foot_start = v(xring.foot)[0]
  if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
    echo false operating point again: pbias $&pbias_start V and foot $&foot_start V
    quit 1
  end
end
let supply = v(vdd)[0]
let half = supply/2
let f_ring = 1e6
let extensions = 0
while extensions lt 4
  let last = length(time) - 2
  let t0 = time[0,last]
  let t1 = time[1,last+1]
  let y0 = v(ring_clk)[0,last]
  let y1 = v(ring_clk)[1,last+1]
  let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
  let rising = (y0 lt half)*(y1 ge half)*(crossing gt 2n)
  let edges = mean(rising)*length(rising)
  if edges gt 1.5
    let first = vecmin(rising*crossing + (1 - rising))
    let final = vecmax(rising*crossing)
    let f_ring = 1e-6*(edges - 1)/(final - first)
    let extensions = 4
  else
    let extensions = extensions + 1
    let until = time[length(time) - 1] + 0.5n
    delete all
    stop when time > $&until
    resume
  end
end
set f_ring = "$&f_ring"
set supply = "$&supply"
echo "ring at band 31, code 4095, kv 15 and 150 mV runs at $f_ring MHz"

* Copy the divider under test into a circuit of its own
* Every divider run then solves some 300 devices instead of the ring, DAC and bias as well.
* The copy is cut from run.sp, the deck as sign-off writes it with the corner's models and
* parameters, includes inlined and comments dropped, so the group is found by element names.
shell sed -n -E -e "/^[.](param|include|options?|temp|lib)[[:space:]]/w divider_header.sp" run.sp
shell sed -n -E -e "/^V(dd|ss) /w divider_block.sp" -e "/^[.]subckt refdrive /,/^[.]ends/w divider_block.sp" -e "/^Vsource /,/^Cw_fb /w divider_block.sp" run.sp
echo "* divider alone" > divider_alone.sp
echo ".include divider_header.sp" >> divider_alone.sp
echo ".include divider_block.sp" >> divider_alone.sp
echo ".end" >> divider_alone.sp
source divider_alone.sp
option klu

* Plan the runs
* Five runs check each modulus at its locked frequency. The search then bisects from 1400 MHz
* up to 4600 MHz over five trials with S = 2 alone, because that selector path fails first, and
* checks the other moduli at the highest passing frequency. Should one of them fail there, three
* more trials bisect below it with every modulus.
set phase = 1
set s = 0
set f = 875
set lo = 0
set hi = 4600
set trial = 1
set verify = ( 3 4 1 0 )
set order = ( 2 3 4 1 0 )
set v = 1
set k = 1
set high_min = 1000
set high_max = 0
set broken = 0

repeat 30
  if $phase lt 5

    * Pick the frequency and modulus for this run
    if $phase eq 1
      let fnew = 62.5*(14 + $s)
      set f = "$&fnew"
    end
    if $phase eq 2
      set s = 2
    end
    if $phase eq 3
      set f = $lo
      set s = $verify[$v]
    end
    if $phase eq 4
      set s = $order[$k]
    end
    let n = 14 + $s
    let period = 1e-6/$f
    let edge = period/10
    let pw = period/2 - edge
    let tstep = period/50
    let tstop = 0.35e-9 + (n + 16)*period
    let tguess = 0.35e-9 + (n + 8)*period + 0.5e-9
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
    * Pause where the second fb edge is due, and run on three cycles at a time until it is there
    * The first edge comes 7 to 10 input cycles after reset, later in cycles at higher frequencies.
    delete all
    stop when time > $&tguess
    tran $&tstep $&tstop 0 $&tstep
    let extensions = 0
    while extensions lt 6

      * Find fb's first two rising edges and the fall between them
      let last = length(time) - 2
      let t0 = time[0,last]
      let t1 = time[1,last+1]
      let y0 = v(fb)[0,last]
      let y1 = v(fb)[1,last+1]
      let half = $supply/2
      let crossing = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + 1e-9)
      let rising = (y0 lt half)*(y1 ge half)
      let falling = (y0 ge half)*(y1 lt half)
      let rise_key = rising*crossing + (1 - rising)
      let fall_key = falling*crossing + (1 - falling)
      let r1 = vecmin(rise_key)
      let r2 = vecmin(rise_key + (rise_key le r1))
      let f1 = vecmin(fall_key + (fall_key le r1))
      let extensions = extensions + 1
      if r2 lt 1
        let extensions = 6
      else
        let until = time[length(time) - 1] + 3*$period
        delete all
        stop when time > $&until
        resume
      end
    end

    * Check that the first whole fb period is N input cycles
    * A missing edge reads as 1 s, so it fails the check.
    let cycles = (r2 - r1)/$period
    let ok = abs(cycles - $n) lt 0.25
    let high = (f1 - r1)*1e9
    let first_ns = r1*1e9
    set ok = "$&ok"
    echo "at $f MHz, S $s: period of $&cycles input cycles from $&first_ns ns, high for $&high ns, pass $ok"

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

    * Move on after the locked runs
    if $phase eq 1
      let next = $s + 1
      set s = "$&next"
      if $s gt 4
        set phase = 2
        set f = 1400
      end
    else

      * Move the bounds after a search run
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
          if $lo eq 0
            set phase = 5
          end
        end
      else

        * Check the other moduli at the highest passing frequency
        if $phase eq 3
          if $ok eq 1
            let next = $v + 1
            set v = "$&next"
            if $v gt 4
              set phase = 5
            end
          else
            echo "S $s fails at $f MHz, where S = 2 passes, so every modulus is searched below it"
            set hi = $lo
            set lo = 0
            set trial = 1
            set k = 1
            set phase = 4
            let fnew = 10*floor((700 + $hi)/20)
            set f = "$&fnew"
          end
        else

          * Search below with every modulus, a failure ending the frequency at once
          let next = $k + 1
          if $ok eq 0
            let next = 6
          end
          set k = "$&next"
          if $k gt 5
            if $ok eq 1
              set lo = $f
            else
              set hi = $f
            end
            let count = $trial + 1
            set trial = "$&count"
            set k = 1
            let base = $lo
            if base eq 0
              let base = 700
            end
            let fnew = 10*floor((base + $hi)/20)
            set f = "$&fnew"
            if $trial gt 3
              set phase = 5
            end
          end
        end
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
