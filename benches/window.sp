Window threshold

.include include/refdrive.sp

.param skew=0

* Power the bench
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive ref and fb through their own reference drivers
Vref refsource 0 PULSE(0 {vdd} 0.5n 100p 100p 2n 16n)
Vfb fbsource 0 PULSE(0 {vdd} {0.5n+skew} 100p 100p 2n 16n)
Xrefdrive vdd vss refsource ref refdrive
Xfbdrive vdd vss fbsource fb refdrive

* Load the window with a flop input and wire
* The window's delays come from poly resistors, so i_window carries nothing and is tied to vss.
Xdut vdd vss vss ref fb flag window
Xload vss flag vss vss vdd vdd loadq sky130_fd_sc_hd__dfxtp_1
Cw_flag flag vss 10f

.control
set num_threads=1
option noinit

* Bisect the threshold for fb late, then for fb early
foreach sign 1 -1
  set inside = 0
  set outside = 192e-12
  repeat 8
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

* Report both thresholds
echo "threshold_late_ps = $late"
echo "threshold_early_ps = $early"
.endc

.end
