* Ring oscillator
.subckt ring vdd vss i_ring islow vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 enable clk

* Sum the control currents into the PMOS diode
XMsum pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 15 um: about 145 uA at 0.65 V Vsg
XMring pbias i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 bias units: 50 uA base current
XMslow pbias slow_mirror foot vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x XMslow_fold: returns islow at 1:1
XMenable foot enable vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um: about 10 mV drop at 200 uA
Cw_pbias pbias vss 5f $ wire estimate
Cw_foot foot vss 2f $ wire estimate

* Fast-path transconductor
XMfast pbias vfast tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ moderate inversion for Kv
XMdump vdd vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMfast
XMtail tail i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 bias units: the tail sets Kv
Cw_tail tail vss 1f $ wire estimate

* Filter the DAC current
XMslow_diode islow islow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um: holds islow near 1.1 V at mid code
XRslow islow slow_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=14 $ 100 kOhm with 0.5 pF: 3 MHz pole
XCslow slow_gate vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF to vdd keeps Vsg steady
XMslow_copy slow_mirror slow_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the slow diode
XMslow_fold slow_mirror slow_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMslow
Cw_islow islow vss 2f $ wire estimate
Cw_slow_mirror slow_mirror vss 1f $ wire estimate

* Mirror the sum to the NMOS side
XMncopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMsum
XMndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/7 of each NMOS starving device
Cw_nbias nbias vss 5f $ wire estimate

* Stop the ring when disabled
Xenable_inv enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
XMpoff pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XMnoff nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XMhold stage1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: parks stage1 high

* Stage 1
XMtop1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=21 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 7x the sum: about 1 mA peak
XMup1 stage1 stage3 top1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ strong: XMtop1 sets the current
XMdown1 stage1 stage3 bottom1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong: XMbottom1 sets the current
XMbottom1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7x the NMOS diode
Cw_stage1 stage1 vss 3f $ wire estimate

* Stage 2
XMtop2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=21 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as stage 1
XMup2 stage2 stage1 top2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as stage 1
XMdown2 stage2 stage1 bottom2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
XMbottom2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
Cw_stage2 stage2 vss 3f $ wire estimate

* Stage 3
XMtop3 top3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=21 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as stage 1
XMup3 stage3 stage2 top3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as stage 1
XMdown3 stage3 stage2 bottom3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
XMbottom3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
Cw_stage3 stage3 vss 3f $ wire estimate

* Invert the band code
Xband0_inv band0 vss vss vdd vdd band0_b sky130_fd_sc_hd__inv_1
Xband1_inv band1 vss vss vdd vdd band1_b sky130_fd_sc_hd__inv_1
Xband2_inv band2 vss vss vdd vdd band2_b sky130_fd_sc_hd__inv_1
Xband3_inv band3 vss vss vdd vdd band3_b sky130_fd_sc_hd__inv_1
Xband4_inv band4 vss vss vdd vdd band4_b sky130_fd_sc_hd__inv_1

* Band bank on stage 1
XCband10 stage1 plate10 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ 4 fF unit
XCband11 stage1 plate11 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8 fF
XCband12 stage1 plate12 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ 16 fF
XCband13 stage1 plate13 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ 32 fF
XCband14 stage1 plate14 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ 64 fF
XMband10 plate10 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Ron*C about 10 ps
XMband11 plate11 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor
XMband12 plate12 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor
XMband13 plate13 band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor
XMband14 plate14 band4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor

* Band bank on stage 2
XCband20 stage2 plate20 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ as stage 1
XCband21 stage2 plate21 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ as stage 1
XCband22 stage2 plate22 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ as stage 1
XCband23 stage2 plate23 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ as stage 1
XCband24 stage2 plate24 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ as stage 1
XMband20 plate20 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband21 plate21 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband22 plate22 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband23 plate23 band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband24 plate24 band4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1

* Band bank on stage 3
XCband30 stage3 plate30 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ as stage 1
XCband31 stage3 plate31 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ as stage 1
XCband32 stage3 plate32 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ as stage 1
XCband33 stage3 plate33 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ as stage 1
XCband34 stage3 plate34 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ as stage 1
XMband30 plate30 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband31 plate31 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband32 plate32 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband33 plate33 band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband34 plate34 band4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1

* Restore full swing
XMrestore_up restore stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on stage3
XMrestore_down restore stage3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on stage3
XMclk_up clk restore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the prescaler and buffer inputs
XMclk_down clk restore vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the prescaler and buffer inputs
Cw_restore restore vss 1f $ wire estimate
.ends
