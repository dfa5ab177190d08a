* Ring oscillator
.subckt ring vdd vss i_ring islow vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 enable clk

* Sum the control currents into the PMOS diode
XMsum pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 um: 100 to 290 uA over the DAC range
XMbase pbias i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 bias units: 100 uA base current
XMslow pbias slow_mirror slow_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3x XMslow_fold: the DAC current times 3
XRslow_source1 slow_source foot vss sky130_fd_pr__res_xhigh_po_0p69 l=1.3 $ three copies of the fold's 4.1 kOhm
XRslow_source2 slow_source foot vss sky130_fd_pr__res_xhigh_po_0p69 l=1.3
XRslow_source3 slow_source foot vss sky130_fd_pr__res_xhigh_po_0p69 l=1.3
XMenable foot enable vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 80 um: about 10 mV at 500 uA
Cw_pbias pbias vss 10f $ wire estimate
Cw_foot foot vss 10f $ wire estimate

* Decode kv into a thermometer
* Slices 4, 8 and 12 take h1, kv3 and h3 directly, and every slice gets both polarities.
Xh1_nor kv3 kv2 vss vss vdd vdd h1_b sky130_fd_sc_hd__nor2_1
Xh1_inv h1_b vss vss vdd vdd h1 sky130_fd_sc_hd__inv_1
Xh3_nand kv3 kv2 vss vss vdd vdd h3_b sky130_fd_sc_hd__nand2_1
Xh3_inv h3_b vss vss vdd vdd h3 sky130_fd_sc_hd__inv_1
Xkv3_inv kv3 vss vss vdd vdd kv3_b sky130_fd_sc_hd__inv_1
Xl1_nor kv1 kv0 vss vss vdd vdd l1_b sky130_fd_sc_hd__nor2_1
Xl1_inv l1_b vss vss vdd vdd l1 sky130_fd_sc_hd__inv_1
Xl3_nand kv1 kv0 vss vss vdd vdd l3_b sky130_fd_sc_hd__nand2_1
Xl3_inv l3_b vss vss vdd vdd l3 sky130_fd_sc_hd__inv_1
Xt1_nor h1 l1 vss vss vdd vdd t1_b sky130_fd_sc_hd__nor2_1
Xt2_nor h1 kv1 vss vss vdd vdd t2_b sky130_fd_sc_hd__nor2_1
Xt3_nor h1 l3 vss vss vdd vdd t3_b sky130_fd_sc_hd__nor2_1
Xt5_aoi h1 l1 kv3 vss vss vdd vdd t5_b sky130_fd_sc_hd__a21oi_1
Xt6_aoi h1 kv1 kv3 vss vss vdd vdd t6_b sky130_fd_sc_hd__a21oi_1
Xt7_aoi h1 l3 kv3 vss vss vdd vdd t7_b sky130_fd_sc_hd__a21oi_1
Xt9_aoi kv3 l1 h3 vss vss vdd vdd t9_b sky130_fd_sc_hd__a21oi_1
Xt10_aoi kv3 kv1 h3 vss vss vdd vdd t10_b sky130_fd_sc_hd__a21oi_1
Xt11_aoi kv3 l3 h3 vss vss vdd vdd t11_b sky130_fd_sc_hd__a21oi_1
Xt13_nand h3 l1 vss vss vdd vdd t13_b sky130_fd_sc_hd__nand2_1
Xt14_nand h3 kv1 vss vss vdd vdd t14_b sky130_fd_sc_hd__nand2_1
Xt15_nand h3 l3 vss vss vdd vdd t15_b sky130_fd_sc_hd__nand2_1
Xt1_inv t1_b vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
Xt2_inv t2_b vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
Xt3_inv t3_b vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
Xt5_inv t5_b vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
Xt6_inv t6_b vss vss vdd vdd t6 sky130_fd_sc_hd__inv_1
Xt7_inv t7_b vss vss vdd vdd t7 sky130_fd_sc_hd__inv_1
Xt9_inv t9_b vss vss vdd vdd t9 sky130_fd_sc_hd__inv_1
Xt10_inv t10_b vss vss vdd vdd t10 sky130_fd_sc_hd__inv_1
Xt11_inv t11_b vss vss vdd vdd t11 sky130_fd_sc_hd__inv_1
Xt13_inv t13_b vss vss vdd vdd t13 sky130_fd_sc_hd__inv_1
Xt14_inv t14_b vss vss vdd vdd t14 sky130_fd_sc_hd__inv_1
Xt15_inv t15_b vss vss vdd vdd t15 sky130_fd_sc_hd__inv_1
Cw_thermometer h1 vss 4f $ wire estimate, widest fan-out

* Fast pair slices
* A unit is a pair with a 5 uA tail and 11 kOhm in each source. A slice that is off has its
* gate on vmid, so it still gives the same current to the ring and the dump, and the rest
* point does not move. Each source resistor is one kit resistor of the slice's width, because
* ngspice ignores m and mult on the kit resistor. Half-unit slices use half-width fingers.

* Base slice, 8 units
XMfast0 pbias vfast fast0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, lvt for headroom at 0.75 V
XMdump0 dump_sum vmid dump0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMfast0
XRfast0 fast0 tail0 vss sky130_fd_pr__res_xhigh_po_2p85 l=1.83 $ 1.4 kOhm, 8 units of 11 kOhm: near the device 1/gm, so their drifts partly cancel
XRdump0 dump0 tail0 vss sky130_fd_pr__res_xhigh_po_2p85 l=1.83 $ matches XRfast0
XMtail0 tail0 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit for each pair unit

* Slice 1, 1 unit
XMon1n vfast t1 gate1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
XMon1p vfast t1_b gate1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
XMoff1n vmid t1_b gate1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff1p vmid t1 gate1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast1 pbias gate1 fast1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump1 dump_sum vmid dump1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast1 fast1 tail1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5
XRdump1 dump1 tail1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5
XMtail1 tail1 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate1 gate1 vss 1f $ wire estimate

* Slice 2, 1 unit
XMon2n vfast t2 gate2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon2p vfast t2_b gate2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff2n vmid t2_b gate2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff2p vmid t2 gate2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast2 pbias gate2 fast2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump2 dump_sum vmid dump2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast2 fast2 tail2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5
XRdump2 dump2 tail2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5
XMtail2 tail2 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate2 gate2 vss 1f $ wire estimate

* Slice 3, 1 unit
XMon3n vfast t3 gate3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon3p vfast t3_b gate3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff3n vmid t3_b gate3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff3p vmid t3 gate3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast3 pbias gate3 fast3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump3 dump_sum vmid dump3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast3 fast3 tail3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5
XRdump3 dump3 tail3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.5
XMtail3 tail3 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate3 gate3 vss 1f $ wire estimate

* Slice 4, 1 unit and a half
XMon4n vfast h1 gate4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon4p vfast h1_b gate4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff4n vmid h1_b gate4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff4p vmid h1 gate4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast4 pbias gate4 fast4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump4 dump_sum vmid dump4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfast4 fast4 tail4 vss sky130_fd_pr__res_xhigh_po_0p69 l=2.295 $ 11 kOhm over the slice's units
XRdump4 dump4 tail4 vss sky130_fd_pr__res_xhigh_po_0p69 l=2.295
XMtail4 tail4 i_ring foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gate4 gate4 vss 1f $ wire estimate

* Slice 5, 1 unit and a half
XMon5n vfast t5 gate5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon5p vfast t5_b gate5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff5n vmid t5_b gate5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff5p vmid t5 gate5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast5 pbias gate5 fast5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump5 dump_sum vmid dump5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfast5 fast5 tail5 vss sky130_fd_pr__res_xhigh_po_0p69 l=2.295
XRdump5 dump5 tail5 vss sky130_fd_pr__res_xhigh_po_0p69 l=2.295
XMtail5 tail5 i_ring foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gate5 gate5 vss 1f $ wire estimate

* Slice 6, 1 unit and a half
XMon6n vfast t6 gate6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon6p vfast t6_b gate6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff6n vmid t6_b gate6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff6p vmid t6 gate6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast6 pbias gate6 fast6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump6 dump_sum vmid dump6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfast6 fast6 tail6 vss sky130_fd_pr__res_xhigh_po_0p69 l=2.295
XRdump6 dump6 tail6 vss sky130_fd_pr__res_xhigh_po_0p69 l=2.295
XMtail6 tail6 i_ring foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gate6 gate6 vss 1f $ wire estimate

* Slice 7, 2 units
XMon7n vfast t7 gate7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon7p vfast t7_b gate7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff7n vmid t7_b gate7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff7p vmid t7 gate7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast7 pbias gate7 fast7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump7 dump_sum vmid dump7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast7 fast7 tail7 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.72
XRdump7 dump7 tail7 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.72
XMtail7 tail7 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate7 gate7 vss 1f $ wire estimate

* Slice 8, 2 units
XMon8n vfast kv3 gate8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon8p vfast kv3_b gate8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff8n vmid kv3_b gate8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff8p vmid kv3 gate8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast8 pbias gate8 fast8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump8 dump_sum vmid dump8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast8 fast8 tail8 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.72
XRdump8 dump8 tail8 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.72
XMtail8 tail8 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate8 gate8 vss 1f $ wire estimate

* Slice 9, 2 units and a half
XMon9n vfast t9 gate9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon9p vfast t9_b gate9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff9n vmid t9_b gate9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff9p vmid t9 gate9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast9 pbias gate9 fast9 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump9 dump_sum vmid dump9 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfast9 fast9 tail9 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.905
XRdump9 dump9 tail9 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.905
XMtail9 tail9 i_ring foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gate9 gate9 vss 1f $ wire estimate

* Slice 10, 2 units and a half
XMon10n vfast t10 gate10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon10p vfast t10_b gate10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff10n vmid t10_b gate10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff10p vmid t10 gate10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast10 pbias gate10 fast10 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump10 dump_sum vmid dump10 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfast10 fast10 tail10 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.905
XRdump10 dump10 tail10 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.905
XMtail10 tail10 i_ring foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gate10 gate10 vss 1f $ wire estimate

* Slice 11, 3 units
XMon11n vfast t11 gate11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon11p vfast t11_b gate11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff11n vmid t11_b gate11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff11p vmid t11 gate11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast11 pbias gate11 fast11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump11 dump_sum vmid dump11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast11 fast11 tail11 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.415
XRdump11 dump11 tail11 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.415
XMtail11 tail11 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate11 gate11 vss 1f $ wire estimate

* Slice 12, 3 units
XMon12n vfast h3 gate12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon12p vfast h3_b gate12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff12n vmid h3_b gate12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff12p vmid h3 gate12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast12 pbias gate12 fast12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump12 dump_sum vmid dump12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast12 fast12 tail12 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.415
XRdump12 dump12 tail12 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.415
XMtail12 tail12 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate12 gate12 vss 1f $ wire estimate

* Slice 13, 3 units and a half
XMon13n vfast t13 gate13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon13p vfast t13_b gate13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff13n vmid t13_b gate13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff13p vmid t13 gate13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast13 pbias gate13 fast13 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump13 dump_sum vmid dump13 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfast13 fast13 tail13 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.065
XRdump13 dump13 tail13 vss sky130_fd_pr__res_xhigh_po_1p41 l=2.065
XMtail13 tail13 i_ring foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gate13 gate13 vss 1f $ wire estimate

* Slice 14, 4 units
XMon14n vfast t14 gate14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon14p vfast t14_b gate14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff14n vmid t14_b gate14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff14p vmid t14 gate14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast14 pbias gate14 fast14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump14 dump_sum vmid dump14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRfast14 fast14 tail14 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.805
XRdump14 dump14 tail14 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.805
XMtail14 tail14 i_ring foot vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_gate14 gate14 vss 1f $ wire estimate

* Slice 15, 4 units and a half
XMon15n vfast t15 gate15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon15p vfast t15_b gate15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff15n vmid t15_b gate15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff15p vmid t15 gate15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfast15 pbias gate15 fast15 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump15 dump_sum vmid dump15 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfast15 fast15 tail15 vss sky130_fd_pr__res_xhigh_po_2p85 l=3.305
XRdump15 dump15 tail15 vss sky130_fd_pr__res_xhigh_po_2p85 l=3.305
XMtail15 tail15 i_ring foot vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gate15 gate15 vss 1f $ wire estimate

* Return the dump current to the sum
* The rest current of the pair cancels in pbias at every kv code, and its signal doubles.
XMreturn_diode dump_sum dump_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA, long against flicker noise
XMreturn pbias dump_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMreturn_diode
Cw_dump_sum dump_sum vss 5f $ wire estimate

* Filter the DAC current and fold it onto the sum
* The fold and its copy are degenerated by 0.13 V at mid code, which cuts their noise on the
* ring current by 12 to 15 dB. Keep the drop below 0.3 V at full scale, or the copy leaves
* saturation at 1.71 V and the DAC's upper span shrinks.
XMslow_diode islow islow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um: holds islow near 1.1 V at mid code
XRslow islow slow_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 $ 25 kOhm with 1.9 pF: 3 MHz pole
XCslow slow_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6 $ 1.9 pF to vdd keeps Vsg steady
XMslow_copy slow_mirror slow_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the slow diode, so the fold runs at the full DAC current
XMslow_fold slow_mirror slow_mirror fold_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long against flicker noise, wide enough for the copy's headroom
XRfold_source fold_source vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.3 $ 4.1 kOhm
Cw_islow islow vss 2f $ wire estimate
Cw_slow_mirror slow_mirror vss 1f $ wire estimate

* Mirror the sum to the NMOS side
XMncopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3x XMsum: the NMOS diode's flicker noise falls with its current
XMndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4/7 of each NMOS starving device, same length: a longer diode and starving device make the ring less current-starved
Cw_nbias nbias vss 5f $ wire estimate

* Stop the ring when disabled
Xenable_inv enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
XMpoff pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XMnoff nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XMhold stage1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: parks stage1 high

* Stage 1
XMtop1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=21 mult=21 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5.25x the sum: about 1 mA peak
XMup1 stage1 stage3 top1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide: the source, not the switch, sets the current
XMdown1 stage1 stage3 bottom1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide: the source, not the switch, sets the current
XMbottom1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=21 mult=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7x the NMOS diode
Cw_stage1 stage1 vss 3f $ wire estimate

* Stage 2
XMtop2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=21 mult=21 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as stage 1
XMup2 stage2 stage1 top2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as stage 1
XMdown2 stage2 stage1 bottom2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
XMbottom2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=21 mult=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
Cw_stage2 stage2 vss 3f $ wire estimate

* Stage 3
XMtop3 top3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=21 mult=21 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as stage 1
XMup3 stage3 stage2 top3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as stage 1
XMdown3 stage3 stage2 bottom3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
XMbottom3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=21 mult=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1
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
XMband11 plate11 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor
XMband12 plate12 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor
XMband13 plate13 band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor
XMband14 plate14 band4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with its capacitor

* Band bank on stage 2
XCband20 stage2 plate20 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ as stage 1
XCband21 stage2 plate21 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ as stage 1
XCband22 stage2 plate22 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ as stage 1
XCband23 stage2 plate23 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ as stage 1
XCband24 stage2 plate24 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ as stage 1
XMband20 plate20 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband21 plate21 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband22 plate22 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband23 plate23 band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband24 plate24 band4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1

* Band bank on stage 3
XCband30 stage3 plate30 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 $ as stage 1
XCband31 stage3 plate31 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ as stage 1
XCband32 stage3 plate32 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ as stage 1
XCband33 stage3 plate33 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ as stage 1
XCband34 stage3 plate34 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ as stage 1
XMband30 plate30 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband31 plate31 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband32 plate32 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband33 plate33 band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
XMband34 plate34 band4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1

* Restore full swing
* Stage 3 crosses mid-supply on slow, unequal edges: at 1125 MHz it is high for half the cycle
* only when read at 0.53 to 0.57 of the supply over the corners. The restorer reads it there,
* and its driver is sharp enough that the prescaler and buffer see one clean edge, so the duty
* at clk follows the restorer's switching point alone and hardly the driver's or the buffer's.
XMrestore_up restore stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n of 2.3 puts the switching point above mid-supply; 4 um keeps its mismatch small
XMrestore_down restore stage3 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ with the PMOS, a few fF more on stage3 than a minimum inverter
XMclk_up clk restore vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fanout 2 from the restorer: a sharp clk into the prescaler and buffer
XMclk_down clk restore vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n of 2 as the buffer's first stage
Cw_restore restore vss 1f $ wire estimate
.ends
