Pump match, own charge, full swing and reference spur

.include include/refdrive.sp

* Solve with KLU, which runs this deck several times faster than the default solver
.options method=trap klu

.param rhold=10 rforce=1 upforce=0 dnforce=0 vhold=0.9 stair=0 forceup=0 forcedown=0 spur=1
.param b0=0 b1=0 b2=0 b3=0 b4=1 k0=1 k1=1 k2=1 k3=0
.param every_stage=0

* Choose the stages of this run
* A mismatch sample runs the ring, the spur, the sweep and the zero-offset runs for its rows, and a corner runs
* the forced pump alone for its own. The kit's mismatch switch tells them apart. Set every_stage = 1 to run
* every stage at a corner, for the figures that no row takes there (reset pulse, own charge, Icp).
.csparam sample_run = {MC_MM_SWITCH}
.csparam every_stage_run = {every_stage}

* Power each block group
Vdd vdd 0 {vdd}
Vdd_drive vdrive 0 {vdd}
Vdd_bias vbias 0 {vdd}
Vdd_ring vring 0 {vdd}
Vss vss 0 0

* Drive ref and fb
* fb's edges follow ref's by 0 ps, or with spur = 1 by -40 ps for four periods and then by -25, 25 and 40 ps
* for two periods each. They are written out, so every edge is a breakpoint of the solver, which an
* altered pulse delay is not.
Vrefsource refsource 0 PULSE(0 {vdd} 1n 100p 100p 7.9n 16n)
Vfbsource fbsource 0 PWL(0 0
+ {1n-spur*40p} 0 {1.1n-spur*40p} {vdd} {9n-spur*40p} {vdd} {9.1n-spur*40p} 0
+ {17n-spur*40p} 0 {17.1n-spur*40p} {vdd} {25n-spur*40p} {vdd} {25.1n-spur*40p} 0
+ {33n-spur*40p} 0 {33.1n-spur*40p} {vdd} {41n-spur*40p} {vdd} {41.1n-spur*40p} 0
+ {49n-spur*40p} 0 {49.1n-spur*40p} {vdd} {57n-spur*40p} {vdd} {57.1n-spur*40p} 0
+ {65n-spur*25p} 0 {65.1n-spur*25p} {vdd} {73n-spur*25p} {vdd} {73.1n-spur*25p} 0
+ {81n-spur*25p} 0 {81.1n-spur*25p} {vdd} {89n-spur*25p} {vdd} {89.1n-spur*25p} 0
+ {97n+spur*25p} 0 {97.1n+spur*25p} {vdd} {105n+spur*25p} {vdd} {105.1n+spur*25p} 0
+ {113n+spur*25p} 0 {113.1n+spur*25p} {vdd} {121n+spur*25p} {vdd} {121.1n+spur*25p} 0
+ {129n+spur*40p} 0 {129.1n+spur*40p} {vdd} {137n+spur*40p} {vdd} {137.1n+spur*40p} 0
+ {145n+spur*40p} 0 {145.1n+spur*40p} {vdd} {153n+spur*40p} {vdd} {153.1n+spur*40p} 0)
Xrefdrive vdrive vss refsource ref refdrive
Xfbdrive vdrive vss fbsource fb refdrive
Cw_ref ref vss 15f
Cw_fb fb vss 20f

* Drive the force inputs as the controller's kit cells would
Vfuforce fusource 0 {vdd-forceup*vdd}
Vfdforce fdsource 0 {vdd-forcedown*vdd}
Xfuinv fusource vss vss vdrive vdrive force_up sky130_fd_sc_hd__inv_2
Xfdinv fdsource vss vss vdrive vdrive force_dn sky130_fd_sc_hd__inv_2
Cw_force_up force_up vss 10f
Cw_force_dn force_dn vss 10f

* Bias the blocks
Xbias vbias vss enable settle i_pump i_mid i_ring i_dac i_window vref bias
XMwindow_diode i_window i_window vbias vbias sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Venable enable 0 {vdd}
Vsettle settle 0 0
Cw_i_pump i_pump vss 10f
Cw_i_mid i_mid vss 10f
Cw_i_window i_window vss 10f
Cw_i_ring i_ring vss 10f
Cw_i_dac i_dac vss 10f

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

* Hold the fast node and force the pump
* The sweep holds vfast through 10 Ohm and forces the pump inputs through 1 Ohm over the PFD's own drive, Up until 90 ns and Down after. The ring run holds vfast and keeps the pump off the same way until the spur part opens both.
* The staircase adds 50 mV every 10 ns to the held level, once under each force, and the currents are read at the end of each step. The regulated cascodes settle with a tail near 8 ns, which leaves 0.03 % of the current after 10 ns.
Vhold hold_base 0 {vhold}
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

* Load the fast node with the ring
* The DAC sits at mid code, and the band and kv code come from the searches in the control section.
Xring vring vss i_ring islow vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 ring_enable clk ring
Xdac vring vss i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac
Xclkload clk vss vss vring vring clkb sky130_fd_sc_hd__inv_2
Vring_enable ring_enable 0 {vdd}
Cw_clk clk vss 15f
Cw_clkb clkb vss 10f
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

* Kick the ring at the start
.ic v(xring.stage1)=0

.control
set num_threads=1
option noinit
set wr_singlescale
let supply = @vdd[dc]

* Pick the stage groups
set mismatch_stages = 0
set corner_stages = 1
if const.sample_run > 0.5
  set mismatch_stages = 1
  set corner_stages = 0
end
if const.every_stage_run > 0.5
  set mismatch_stages = 1
  set corner_stages = 1
end
echo "mismatch_stages = $mismatch_stages"
echo "corner_stages = $corner_stages"

if $mismatch_stages = 1

* Run the ring with the fast node held
* Band search and kv calibration follow each other in one transient, so the deck solves the operating
* point of the ring and DAC once. Between stops the band and kv sources and the held level are altered.
* Every stop is counted in ring cycles, and the step is 17.8 ps, 50 points a cycle at 1125 MHz.
echo "pump: ring run"
* Skip plain Newton (noopiter) from the ring run on: in some mismatch samples it overflows the kit's xhigh_po
* strip expression, which ngspice reports as an error before it goes on to gmin stepping anyway.
option noopiter
save v(clk) v(xring.pbias) v(xring.foot)
stop when time > 7n
tran 17.8p 100n 0 17.8p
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
  stop when time > 7n
  tran 17.8p 100n 0 17.8p
  option gminfactor=10
  let pbias_start = v(xring.pbias)[0]
  let foot_start = v(xring.foot)[0]
  if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
    echo false operating point again: pbias $&pbias_start V and foot $&foot_start V
    quit 1
  end
end

* Find the band nearest 1125 MHz
* Each band is timed over cycles 2 to 4 after its switch, so one partial and one whole cycle pass first.
* The next band runs for 5 cycles of the last one, which covers four cycles of a band up to 25 % slower.
let from = 0
let until = 7n
set band = 16
set best = 16
set best_error = 1e9
set best_mhz = 0
foreach step 8 4 2 1 0
  meas tran start_$band when v(clk)=0.9 rise=2 td=$&from
  meas tran stop_$band when v(clk)=0.9 rise=4 td=$&from
  let cycle = (stop_$band - start_$band)/2
  let mhz = 1/cycle/1e6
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
  if $step > 0
    let rest = $band
    let bit = 0
    while bit < 5
      let level = (rest % 2)*supply
      let rest = floor(rest/2)
      alter vband$&bit dc = $&level
      let bit = bit + 1
    end
    let from = until
    let until = from + 5*cycle
    delete all
    stop when time > $&until
    resume
  end
end
let rest = $best
let bit = 0
while bit < 5
  let level = (rest % 2)*supply
  let rest = floor(rest/2)
  alter vband$&bit dc = $&level
  let bit = bit + 1
end
echo "ring_band = $best"
echo "ring_mhz = $best_mhz"

* Pick the kv code as calibration does
* Kv is measured at code 7 and the code is taken from the ring's geometric law, ratio 1.113 a code, toward
* 2172 MHz/V, the gain that puts the bandwidth 20 % high at N = 18 with Icp.R at 125 mV. The held node
* sits at 0.85 V and then at 0.95 V for five cycles of the chosen band each, and two cycles are timed at
* each level as for a band.
let cycle = 1/($best_mhz*1e6)
set code = 7
foreach pass 1 2
  let rest = $code
  let bit = 0
  while bit < 4
    let level = (rest % 2)*supply
    let rest = floor(rest/2)
    alter vkv$&bit dc = $&level
    let bit = bit + 1
  end
  alter vhold dc = 0.85
  let low_from = until
  let until = low_from + 5*cycle
  delete all
  stop when time > $&until
  resume
  alter vhold dc = 0.95
  let high_from = until
  let until = high_from + 5*cycle
  delete all
  stop when time > $&until
  resume
  meas tran low_start_$pass when v(clk)=0.9 rise=2 td=$&low_from
  meas tran low_stop_$pass when v(clk)=0.9 rise=4 td=$&low_from
  meas tran high_start_$pass when v(clk)=0.9 rise=2 td=$&high_from
  meas tran high_stop_$pass when v(clk)=0.9 rise=4 td=$&high_from
  let kv = (2/(high_stop_$pass - high_start_$pass) - 2/(low_stop_$pass - low_start_$pass))/0.1/1e6
  set kv_value = "$&kv"
  echo "pump: kv code $code gives $kv_value MHz/V"
  if $pass = 1
    let next = 7 + floor(ln(2172/$kv_value)/ln(1.113) + 0.5)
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
delete all
destroy all

* Run the PFD at four offsets
* The spur run opens the hold and the force and starts again from the operating point, with the ring at
* the chosen band and code. The pulses at 1, 17 and 33 ns at -40 ps settle the ring's start, the mid-rail
* and the pump's own nodes, and the window from 41 to 57 ns then reads within 0.1 dB of a spur read over
* five periods. Each later offset runs for two periods, from 57, 89 and 121 ns, and is read over both,
* because the first periods after a change swing by up to 2 dB about the settled figure and the pair
* comes within 0.4 dB of it.
alter rhold = 1e12
alter rupforce = 1e12
alter rupbforce = 1e12
alter rdnforce = 1e12
alter rdnbforce = 1e12
alter vhold dc = 0.9
echo "spur_start_ns = 41"
echo "pump: fb offsets -40, -25, 25 and 40 ps"
save v(vfast) i(Vsense) v(vdd) i(Vdd) v(xring.pbias) v(xring.foot)
tran 17.8p 153n 0 17.8p
* ngspice's gmin stepping can land on a false solution of the kit's xhigh_po strips: pair tails from
* below ground to megavolts, pbias or the foot below ground, or the foot off its switch, with the
* ring at twice its rate or nearly stopped. Take such an operating point again with a finer gmin
* step, once.
let pbias_start = v(xring.pbias)[0]
let foot_start = v(xring.foot)[0]
if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
  echo false operating point: pbias $&pbias_start V and foot $&foot_start V, taken again with gmin steps of 4
  destroy all
  option gminfactor=4
  tran 17.8p 153n 0 17.8p
  option gminfactor=10
  let pbias_start = v(xring.pbias)[0]
  let foot_start = v(xring.foot)[0]
  if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)
    echo false operating point again: pbias $&pbias_start V and foot $&foot_start V
    quit 1
  end
end
wrdata spur v(vfast) i(Vsense) v(vdd) i(Vdd)
destroy all

end

* Take the pump path without the ring and the DAC
* The remaining runs hold vfast or read it settled, and the ring at its gate only adds some 500 devices to
* solve. The copy is cut from run.sp, the deck as sign-off writes it, so it keeps the corner's models and
* the sample's seed. The ring and DAC come last in the deck, so every device before them draws the same
* mismatch in both circuits.
* The copy is written by sed's own w command, because ngspice takes a > on the line as its own redirection.
shell sed -E -n -e "/^[.]control/,/^[.]endc/d" -e "/^[.]ic /d" -e "/^(xring|xdac|xclkload|vring_enable|cw_clk|cw_clkb|cw_islow|vband[0-9]|vkv[0-9]|vd[0-9]+) /Id" -e "w path.sp" run.sp
source path.sp

if $mismatch_stages = 1

* Sweep the fast node with Up, then with Down
* One transient holds each level for 10 ns and needs a single operating point. A DC sweep needed a gmin-stepped operating point at every level and cost four times as much, and a ramp reads the pump's output capacitance as mismatch.
echo "pump: Up, then Down, over the fast node"
alterparam upforce = 1
alterparam dnforce = 1
alterparam vhold = 0.7
alterparam stair = 1
reset
save v(vfast) i(Vsense) v(xpump.xp) v(xpump.suf) v(vdd) v(xpump.yn) v(xpump.sdf)
tran 200p 190n 0 200p
wrdata sweep.txt v(vfast) i(Vsense) v(xpump.xp) v(xpump.suf) v(vdd) v(xpump.yn) v(xpump.sdf)
destroy all

* Take the own charge at zero offset with the fast node held at each end of the span and at the middle
alterparam spur = 0
alterparam upforce = 0
alterparam dnforce = 0
alterparam stair = 0
alterparam rforce = 1e12
foreach level 75 90 105
  let hold_level = $level/100
  set hold_value = "$&hold_level"
  alterparam vhold = $hold_value
  echo "pump: zero offset, fast node held at $hold_value V"
  reset
  save v(vfast) i(Vsense) v(up) v(dn) v(vdd)
  tran 10p 25n 0 10p
  wrdata zero_$level v(vfast) i(Vsense) v(up) v(dn) v(vdd)
  destroy all
end

end

* Force the pump fully on each way through the PFD
* The force holds from the operating point, so the filter and the mid-rail start settled. One reference
* period with ref and fb running shows that the fast node stays there.
if $corner_stages = 1
alterparam spur = 0
alterparam upforce = 0
alterparam dnforce = 0
alterparam stair = 0
alterparam rforce = 1e12
alterparam rhold = 1e12
alterparam vhold = 0.9
foreach side up down
  echo "pump: $side forced"
  alterparam forceup = 0
  alterparam forcedown = 0
  alterparam force$side = 1
  reset
  save v(vfast) v(vmid) v(up) v(dn)
  tran 100p 16n 0 100p
  wrdata force_$side v(vfast) v(vmid) v(up) v(dn)
  destroy all
end
end

echo "pump: runs done"
.endc

.end
