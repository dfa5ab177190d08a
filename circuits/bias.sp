* Bias generator
.subckt bias vdd vss enable settle i_pump i_mid i_ring i_dac i_window vref

* Shut down when disabled
Xenable_inv enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
XMpgate_off pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
XMngate_off ngate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch

* Beta multiplier
XMtop_left ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA at 0.75 V Vsg
XMtop_right pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMtop_left
XMunit ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long: matches the sinks
XMwide pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
XRdegen degen vss vss sky130_fd_pr__res_high_po_0p69 l=18.5 $ 9.2 kOhm: 10 uA at tt
Cw_pgate pgate vss 2f $ wire estimate
Cw_ngate ngate vss 2f $ wire estimate
Cw_degen degen vss 1f $ wire estimate

* Kick the multiplier out of its zero-current state
XMkick_load kick enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: under 1 uA pull-up
XMkick_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers XMkick_load once running
XMkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: only starts the loop
XMkick_off kick enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Cw_kick kick vss 1f $ wire estimate

* Sink the constant-gm currents
XMmid i_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMunit: 10 uA
XMwindow i_window ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMunit: 10 uA

* Ring mirror line
XMring_feed ring_diode pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMtop_right: 10 uA
XMring_diode ring_diode ring_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two ring units of 5 uA
XRring_filter ring_diode i_ring vss sky130_fd_pr__res_xhigh_po_0p35 l=750 $ 5.5 MOhm: pole 8 to 9 kHz
XMring_settle ring_diode settle i_ring vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: little charge at release
XMring_cap vss i_ring vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF, a quarter of the MIM area
Cw_ring_diode ring_diode vss 2f $ wire estimate
Cw_i_ring i_ring vss 15f $ wire estimate

* DAC mirror line
XMdac_feed dac_diode pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMtop_right: 10 uA
XMdac_diode dac_diode dac_diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=180 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 180 DAC units: about 60 nA LSB
XRdac_filter dac_diode i_dac vss sky130_fd_pr__res_xhigh_po_0p35 l=420 $ 3.1 MOhm with the DAC gates: pole 8 to 9 kHz
XMdac_settle dac_diode settle i_dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: little charge at release
Cw_dac_diode dac_diode vss 2f $ wire estimate
Cw_i_dac i_dac vss 15f $ wire estimate

* Divide the supply to 150 mV
XRtap_upper vdd tap vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ 11 to 1 with XRtap_lower: vdd/12
XRtap_lower tap vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ 74 kOhm: 2 uA divider
XCtap tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: divider noise pole near 2 MHz
Cw_tap tap vss 2f $ wire estimate

* Servo 150 mV across four filter resistors
XMamp_tail amp_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
XMamp_plus amp_mirror tap amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS pair: inputs at 150 mV
XMamp_minus amp_out sense amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMamp_plus
XMamp_diode amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load for gain
XMamp_load amp_out amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMamp_diode
XMamp_comp vss amp_out vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.2 pF: dominant pole
XMamp_off amp_out enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XMpass i_pump amp_out sense vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vgs keeps the amplifier in range
XRpump1 sense pump1 vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
XRpump2 pump1 pump2 vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
XRpump3 pump2 pump3 vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
XRpump4 pump3 vss vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
Cw_amp_tail amp_tail vss 1f $ wire estimate
Cw_amp_mirror amp_mirror vss 1f $ wire estimate
Cw_amp_out amp_out vss 2f $ wire estimate
Cw_sense sense vss 2f $ wire estimate
* Divide the supply in half for the mid-rail
XRvref_top vdd vref vss sky130_fd_pr__res_xhigh_po_0p69 l=31 $ 90 kOhm: 10 uA through the divider
XRvref_bottom vref vss vss sky130_fd_pr__res_xhigh_po_0p69 l=31 $ matches XRvref_top
XMvref_cap vss vref vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 20 pF gate
Cw_vref vref vss 2f $ wire estimate
.ends
