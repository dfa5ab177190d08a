Pump alone between its drivers

.param upon=1 dnon=0

* Take the bias, mid-rail and filter from their schematics
* The pump's configuration lists the pump alone, so the blocks around it come in by path.
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/midrail.sp
.include $ROOT/circuits/filter.sp

* Power the bench
Vdd vdd 0 {vdd}
Vss vss 0 0

* Bias the pump and the mid-rail
* The bias block's other outputs sink from diode loads like those of their own blocks.
Xbias vdd vss vdd vss i_pump i_mid i_ring i_dac i_window vref bias
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_i_pump i_pump vss 10f
Cw_i_mid i_mid vss 10f
Cw_i_ring i_ring vss 10f
Cw_i_dac i_dac vss 10f
Cw_i_window i_window vss 10f

* Drive the switch inputs through kit inverter chains, as the PFD's output stages would
Vupsource upsource 0 {vdd*upon}
Vupbsource upbsource 0 {vdd-vdd*upon}
Vdnsource dnsource 0 {vdd*dnon}
Vdnbsource dnbsource 0 {vdd-vdd*dnon}
Rupsource upsource upin 50
Rupbsource upbsource upbin 50
Rdnsource dnsource dnin 50
Rdnbsource dnbsource dnbin 50
Xupfirst upin vss vss vdd vdd upmid sky130_fd_sc_hd__inv_2
Xupsecond upmid vss vss vdd vdd up sky130_fd_sc_hd__inv_4
Xupbfirst upbin vss vss vdd vdd upbmid sky130_fd_sc_hd__inv_2
Xupbsecond upbmid vss vss vdd vdd upb sky130_fd_sc_hd__inv_4
Xdnfirst dnin vss vss vdd vdd dnmid sky130_fd_sc_hd__inv_2
Xdnsecond dnmid vss vss vdd vdd dn sky130_fd_sc_hd__inv_4
Xdnbfirst dnbin vss vss vdd vdd dnbmid sky130_fd_sc_hd__inv_2
Xdnbsecond dnbmid vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f

* Place the pump into the filter and the mid-rail
Xdut vdd vss i_pump vdd up upb dn dnb pumpout pump
Vsense pumpout vfast 0
Xfilter vfast vmid vss filter
Xmidrail vdd vss i_mid vref vmid midrail
Cw_vfast vfast vss 10f
Cw_vmid vmid vss 10f

* Hold the fast node for the sweeps
Vhold hold 0 0.9
Rhold hold vfast 1

.control
set num_threads=1
option noinit

* Sweep the fast node with Up on
echo "pump_alone: Up on over 0.75 to 1.05 V"
alterparam upon = 1
alterparam dnon = 0
reset
dc Vhold 0.75 1.05 0.0125
let up_current = i(Vsense)
set up_plot = $curplot

* Sweep the fast node with Down on
echo "pump_alone: Down on over 0.75 to 1.05 V"
alterparam upon = 0
alterparam dnon = 1
reset
dc Vhold 0.75 1.05 0.0125
let down_current = -i(Vsense)

* Report the worst mismatch over the span and the currents at its middle
let up_here = {$up_plot}.up_current
let mismatch = 200 * abs(up_here - down_current) / (abs(up_here) + abs(down_current))
let worst = vecmax(mismatch)
let up_ua = up_here[12] * 1e6
let down_ua = down_current[12] * 1e6
echo "up_ua = $&up_ua"
echo "down_ua = $&down_ua"
echo "mismatch_pct = $&worst"
.endc

.end
