Window threshold

.include include/refdrive.sp

.param skew=0

* Power the bench
Vdd vdd 0 {vdd}
Vss vss 0 0

* Bias the window from the bias block, enabled and out of settle
* The block's other current outputs sink from diode loads like those of their own blocks.
Xbias vdd vss vdd vss i_pump i_mid i_ring i_dac i_sink vref bias
Vmeter i_window i_sink 0
XMpumpload i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmidload i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw_i_window i_window vss 10f

* Drive ref and fb through their own reference drivers
Vref refsource 0 PULSE(0 {vdd} 0.5n 100p 100p 2n 16n)
Vfb fbsource 0 PULSE(0 {vdd} {0.5n+skew} 100p 100p 2n 16n)
Xrefdrive vdd vss refsource ref refdrive
Xfbdrive vdd vss fbsource fb refdrive

* Load the window with a flop input and wire
Xdut vdd vss i_window ref fb flag window
Xload vss flag vss vss vdd vdd loadq sky130_fd_sc_hd__dfxtp_1
Cw_flag flag vss 10f

.control
set num_threads=1
option noinit

* Bisect the threshold for fb late, then for fb early
foreach sign 1 -1
  set inside = 0
  set outside = 256e-12
  repeat 9
    let middle = ($inside + $outside) / 2
    set middle = $&middle
    let skew = $sign * $middle
    alterparam skew = $&skew
    reset
    tran 2p 2.55n 0 5p

    * Read flag 2 ns after the source edge, and the skew at the window pins
    meas tran level find v(flag) at=2.5n
    meas tran supply find v(vdd) at=2.5n
    meas tran tref when v(ref)=0.9 rise=1
    meas tran tfb when v(fb)=0.9 rise=1
    let pin_offset = abs(tfb - tref) - $middle
    set pin_offset = $&pin_offset
    let shown = (tfb - tref) * 1e12
    if level > supply / 2
      set outside = $middle
      echo "fb - ref $&shown ps, flagged"
    else
      set inside = $middle
      echo "fb - ref $&shown ps, clear"
    end
    destroy all
  end
  let threshold = (($inside + $outside) / 2 + $pin_offset) * 1e12
  if $sign > 0
    set late = $&threshold
  else
    set early = $&threshold
  end
  echo "threshold_ps = $&threshold"
end

* Report the bias current beside the thresholds
op
let current = i(Vmeter) * 1e6
echo "bias_ua = $&current"
echo "threshold_late_ps = $late"
echo "threshold_early_ps = $early"
.endc

.end
