Pump match, own charge, full swing and reference spur

.include include/refdrive.sp

.param skew=25 rhold=10 rforce=1 upforce=0 dnforce=0 vhold=0.9 ringon=1
.param stair=0 kvstep=0
.param b0=0 b1=0 b2=0 b3=0 b4=1 k0=1 k1=1 k2=1 k3=0
.param fuon=1u fuoff=2u fdon=1u fdoff=2u

* Power each block group
Vdd vdd 0 {vdd}
Vdd_drive vdrive 0 {vdd}
Vdd_bias vbias 0 {vdd}
Vdd_ring vring 0 {vdd}
Vss vss 0 0

* Drive ref and fb
Vrefsource refsource 0 PULSE(0 {vdd} 1n 100p 100p 7.9n 16n)
Vfbsource fbsource 0 PULSE(0 {vdd} {1n+skew*1p} 100p 100p 7.9n 16n)
Xrefdrive vdrive vss refsource ref refdrive
Xfbdrive vdrive vss fbsource fb refdrive
Cw_ref ref vss 15f
Cw_fb fb vss 20f

* Drive the force inputs as the controller's kit cells would
* Each source is low between its on and off times, so its inverter asserts the force there.
Vfuforce fusource 0 PWL(0 {vdd} {fuon} {vdd} {fuon+100p} 0 {fuoff} 0 {fuoff+100p} {vdd})
Vfdforce fdsource 0 PWL(0 {vdd} {fdon} {vdd} {fdon+100p} 0 {fdoff} 0 {fdoff+100p} {vdd})
Xfuinv fusource vss vss vdrive vdrive force_up sky130_fd_sc_hd__inv_2
Xfdinv fdsource vss vss vdrive vdrive force_dn sky130_fd_sc_hd__inv_2
Cw_force_up force_up vss 10f
Cw_force_dn force_dn vss 10f

* Bias the blocks
Xbias vbias vss enable settle i_pump i_mid i_ring i_dac i_window vref bias
XMwindow_diode i_window i_window vbias vbias sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Venable enable 0 {vdd}
Vsettle settle 0 0
Vring_enable ring_enable 0 {ringon*vdd}
Cw_i_pump i_pump vss 10f
Cw_i_mid i_mid vss 10f
Cw_i_window i_window vss 10f

* Place the proportional path
Xpfd vdd vss ref fb force_up force_dn up upb dn dnb pfd
Xpump vdd vss i_pump enable up upb dn dnb pumpout pump
Vsense pumpout vfast 0
Xfilter vfast vmid vss filter
Xmidrail vdd vss i_mid vref vmid midrail
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vfast vfast vss 10f
Cw_vmid vmid vss 10f

* Load the fast node with the ring
* The DAC sits at mid code, and the band and kv code come from the searches in the control section.
Xring vring vss i_ring islow vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 ring_enable clk ring
Xdac vring vss i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac
Xclkload clk vss vss vring vring clkb sky130_fd_sc_hd__inv_2
Cw_clk clk vss 15f
Cw_clkb clkb vss 10f
Cw_i_ring i_ring vss 10f
Cw_i_dac i_dac vss 10f
Cw_islow islow vss 10f
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vband2 band2 0 {b2*vdd}
Vband3 band3 0 {b3*vdd}
Vband4 band4 0 {b4*vdd}
Vkv0 kv0 0 {k0*vdd}
Vkv1 kv1 0 {k1*vdd}
Vkv2 kv2 0 {k2*vdd}
Vkv3 kv3 0 {k3*vdd}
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
Vd11 d11 0 {vdd}

* Hold the fast node and force the pump
* The sweep transient holds vfast through 10 Ohm and forces the pump inputs through 1 Ohm over the PFD's own drive, Up until 90 ns and Down after. The other transients raise both to open circuits, except that the own-charge runs keep vfast held.
* The staircase adds 50 mV every 10 ns to the held level, once under each force, and the currents are read at the end of each step. The regulated cascodes settle with a tail near 8 ns, which leaves 0.03 % of the current after 10 ns.
Vhold hold_base 0 PWL(0 {vhold} 6n {vhold} 6.1n {vhold+kvstep})
Vstair hold hold_base PWL(0 0 10n {stair*0.00} 10.05n {stair*0.05} 20n {stair*0.05} 20.05n {stair*0.10} 30n {stair*0.10} 30.05n {stair*0.15} 40n {stair*0.15} 40.05n {stair*0.20} 50n {stair*0.20} 50.05n {stair*0.25} 60n {stair*0.25} 60.05n {stair*0.30} 70n {stair*0.30} 70.05n {stair*0.35} 80n {stair*0.35} 80.05n {stair*0.40} 90n {stair*0.40} 90.05n 0 110n {stair*0.00} 110.05n {stair*0.05} 120n {stair*0.05} 120.05n {stair*0.10} 130n {stair*0.10} 130.05n {stair*0.15} 140n {stair*0.15} 140.05n {stair*0.20} 150n {stair*0.20} 150.05n {stair*0.25} 160n {stair*0.25} 160.05n {stair*0.30} 170n {stair*0.30} 170.05n {stair*0.35} 180n {stair*0.35} 180.05n {stair*0.40})
Rhold hold vfast {rhold}
Vupforce upforce 0 PWL(0 {upforce*vdd} 90n {upforce*vdd} 90.1n 0)
Vupbforce upbforce 0 PWL(0 {vdd-upforce*vdd} 90n {vdd-upforce*vdd} 90.1n {vdd})
Vdnforce dnforce 0 PWL(0 0 90n 0 90.1n {dnforce*vdd})
Vdnbforce dnbforce 0 PWL(0 {vdd} 90n {vdd} 90.1n {vdd-dnforce*vdd})
Rupforce upforce up {rforce}
Rupbforce upbforce upb {rforce}
Rdnforce dnforce dn {rforce}
Rdnbforce dnbforce dnb {rforce}

* Kick the ring at the start of every transient
.ic v(xring.stage1)=0

.control
set num_threads=1
option noinit
set wr_singlescale

* Sweep the fast node with Up, then with Down
* One transient holds each level for 10 ns and needs a single operating point. A DC sweep needed a gmin-stepped operating point at every level and cost four times as much, and a ramp reads the pump's output capacitance as mismatch.
echo "pump: Up, then Down, over the fast node"
alterparam ringon = 0
alterparam upforce = 1
alterparam dnforce = 1
alterparam vhold = 0.7
alterparam stair = 1
reset
tran 200p 190n 0 200p
wrdata sweep.txt v(vfast) i(Vsense) v(xpump.xp) v(xpump.suf) v(vdd) v(xpump.yn) v(xpump.sdf)
destroy all

* Take the own charge at zero offset with the fast node held at each end of the span and at the middle
* The ring is stopped here, because the held node leaves it nothing to do.
alterparam upforce = 0
alterparam dnforce = 0
alterparam stair = 0
alterparam rforce = 1e12
alterparam skew = 0
foreach level 75 90 105
  let hold_level = $level/100
  set hold_value = "$&hold_level"
  alterparam vhold = $hold_value
  echo "pump: zero offset, fast node held at $hold_value V"
  reset
  tran 10p 25n 0 10p
  wrdata zero_$level v(vfast) i(Vsense) v(up) v(dn) v(vdd)
  destroy all
end

* Find the band nearest 1125 MHz
alterparam ringon = 1
alterparam vhold = 0.9
alterparam rforce = 1
set band = 16
set best = 16
set best_error = 1e9
set best_mhz = 0
foreach step 8 4 2 1 0
  let rest = $band
  let bit = 0
  while bit < 5
    let level = rest % 2
    let rest = floor(rest/2)
    set bit_value = "$&level"
    alterparam b$&bit = $bit_value
    let bit = bit + 1
  end
  reset
  tran 20p 7n 0 20p
  meas tran start when v(clk)=0.9 rise=2
  meas tran stop when v(clk)=0.9 rise=4
  let mhz = 2/(stop - start)/1e6
  echo "pump: band $band runs at $&mhz MHz"
  let error = abs(mhz - 1125)
  if error < $best_error
    set best = $band
    set best_error = "$&error"
    set best_mhz = "$&mhz"
  end
  if mhz < 1125
    let next = $band + $step
  else
    let next = $band - $step
  end
  set band = "$&next"
  destroy all
end
let rest = $best
let bit = 0
while bit < 5
  let level = rest % 2
  let rest = floor(rest/2)
  set bit_value = "$&level"
  alterparam b$&bit = $bit_value
  let bit = bit + 1
end
echo "ring_band = $best"
echo "ring_mhz = $best_mhz"

* Pick the kv code as calibration does
* Kv is measured at code 7 and the code is taken from the ring's geometric law, ratio 1.113 a code, toward 1810 MHz/V, the gain that puts the bandwidth 20 % high at N = 18.
* Each run holds vfast at 0.85 V, steps it to 0.95 V at 6 ns and times two cycles at each level. The ring follows the held node within a cycle, so the second count skips one edge after the step. Two cycles leave room for a ring that starts late or runs well below the target.
alterparam vhold = 0.85
alterparam kvstep = 0.1
set code = 7
foreach pass 1 2
  let rest = $code
  let bit = 0
  while bit < 4
    let level = rest % 2
    let rest = floor(rest/2)
    set bit_value = "$&level"
    alterparam k$&bit = $bit_value
    let bit = bit + 1
  end
  reset
  tran 20p 12n 0 20p
  meas tran low_start when v(clk)=0.9 rise=2
  meas tran low_stop when v(clk)=0.9 rise=4
  meas tran high_start when v(clk)=0.9 rise=2 td=6.1n
  meas tran high_stop when v(clk)=0.9 rise=4 td=6.1n
  let kv = (2/(high_stop - high_start) - 2/(low_stop - low_start))/0.1/1e6
  set kv_value = "$&kv"
  destroy all
  echo "pump: kv code $code gives $kv_value MHz/V"
  if $pass = 1
    let next = 7 + floor(ln(1810/$kv_value)/ln(1.113) + 0.5)
    if next < 0
      let next = 0
    end
    if next > 15
      let next = 15
    end
    set code = "$&next"
  end
end
echo "kv_code = $code"
echo "kv_mhz_per_v = $kv_value"
alterparam kvstep = 0

* Run the PFD at four offsets
* The pulse at 1 ns settles the filter and the mid-rail, and the two periods from 9 to 41 ns are measured. One period alone scatters by 1 dB from run to run, because the ring's ripple does not fit a whole number of its cycles into it.
alterparam vhold = 0.9
alterparam rhold = 1e12
alterparam rforce = 1e12
foreach offset -25 25 -40 40
  echo "pump: fb offset $offset ps"
  alterparam skew = $offset
  reset
  tran 10p 41n 0 20p
  wrdata tran_$offset v(vfast) i(Vsense) v(vdd) i(Vdd)
  destroy all
end

* Force the pump fully on each way through the PFD
* Up is forced from 2 to 40 ns and Down from 40 to 78 ns, each long against the filter's 1.5 ns. A force asserted while ref is high takes hold at ref's fall.
echo "pump: Up forced, then Down"
alterparam skew = 0
alterparam ringon = 0
alterparam fuon = 2n
alterparam fuoff = 40n
alterparam fdon = 40n
alterparam fdoff = 78n
reset
tran 20p 78n 0 100p
wrdata force v(vfast) v(vmid) v(up) v(dn)
destroy all
echo "pump: runs done"
.endc

.end
