* Slow-path current DAC
.subckt dac vdd vss i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow

* Hold the mirror gate line
XMgate_cap vss i_dac vss vss sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.6 pF: a code change couples well under 1 aC through the cascoded sources

* Bias the cascodes
XMcas_source pcas i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of a bias unit: 1 uA
XMpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: low offset between the pair
XMpcas_copy vcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMpcas_diode
XMcas_diode vcas vcas cas_foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unary cascode at its current density
XRcas_foot cas_foot vss vss sky130_fd_pr__res_xhigh_po_0p35 l=52 $ 300 kOhm: about 0.3 V across every source device
Cw_pcas pcas vss 1f $ wire estimate
Cw_vcas vcas vss 10f $ wire estimate, runs along every cell
Cw_cas_foot cas_foot vss 1f $ wire estimate

* Build the binary line from a unary cell
XMref_source ref_tail i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a unary source: 4 uA, 256 LSB
XMref_cascode pref vcas ref_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a unary cascode
XMpref_diode pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long: the copy error sets the DNL at every 256th code
XMpref_copy lsb_shift pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMpref_diode
XMlsb_shift lsb_shift lsb_shift lsb_gate vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the copy's drain near the diode's drain
XMlsb_cascode lsb_gate vcas lsb_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=256 mult=256 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 256 binary cascodes
XMlsb_diode lsb_source lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=256 mult=256 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 256 LSB sources: 15.6 nA each
Cw_ref_tail ref_tail vss 1f $ wire estimate
Cw_pref pref vss 2f $ wire estimate
Cw_lsb_shift lsb_shift vss 1f $ wire estimate
Cw_lsb_gate lsb_gate vss 10f $ wire estimate, runs along the binary cells
Cw_lsb_source lsb_source vss 2f $ wire estimate

* Hold the dump node at the islow level
XMservo_tail servo_tail i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA tail
XMservo_plus servo_mirror dump servo_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS pair: inputs near vdd - 0.7 V
XMservo_minus servo_out islow servo_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMservo_plus
XMservo_diode servo_mirror servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long load for gain
XMservo_load servo_out servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMservo_diode
XMdump_source dump servo_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 um: the whole 68 uA within 0.35 V of vdd
XMdump_bleed dump i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA keeps the servo closed at full scale
XCservo dump servo_out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF Miller capacitor: the output stage's pole stays beyond the unity gain
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF absorbs the switch charge
Cw_servo_tail servo_tail vss 1f $ wire estimate
Cw_servo_mirror servo_mirror vss 1f $ wire estimate
Cw_servo_out servo_out vss 2f $ wire estimate
Cw_dump dump vss 20f $ wire estimate, runs along every cell

* Invert the code
* Each first inverter is loaded so that its slow rising edge cancels the one of the controller's
* inverter, taken with 10 fF of wire on each bit. A cell whose rising and falling edges arrive
* at different delays moves charge on every dither, so keep these loads as they are.
Xinput0 d0 vss vss vdd vdd bit_b0 sky130_fd_sc_hd__inv_1
Xinput1 d1 vss vss vdd vdd bit_b1 sky130_fd_sc_hd__inv_1
Xinput2 d2 vss vss vdd vdd bit_b2 sky130_fd_sc_hd__inv_1
Xinput3 d3 vss vss vdd vdd bit_b3 sky130_fd_sc_hd__inv_1
Xinput4 d4 vss vss vdd vdd bit_b4 sky130_fd_sc_hd__inv_1
Xinput5 d5 vss vss vdd vdd bit_b5 sky130_fd_sc_hd__inv_1
Xinput6 d6 vss vss vdd vdd bit_b6 sky130_fd_sc_hd__inv_1
Xinput7 d7 vss vss vdd vdd bit_b7 sky130_fd_sc_hd__inv_1
Xinput8 d8 vss vss vdd vdd bit_b8 sky130_fd_sc_hd__inv_1
Xinput9 d9 vss vss vdd vdd bit_b9 sky130_fd_sc_hd__inv_1
Xinput10 d10 vss vss vdd vdd bit_b10 sky130_fd_sc_hd__inv_1
Xinput11 d11 vss vss vdd vdd bit_b11 sky130_fd_sc_hd__inv_1
XCbit_b0 bit_b0 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b1 bit_b1 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b2 bit_b2 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b3 bit_b3 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b4 bit_b4 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b5 bit_b5 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b6 bit_b6 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b7 bit_b7 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF: matches the unary bits' decoder load
XCbit_b8 bit_b8 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF with the decoder inputs
XCbit_b9 bit_b9 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF with the decoder inputs
XCbit_b10 bit_b10 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF with the decoder inputs
XCbit_b11 bit_b11 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF with the decoder inputs
Cw_bit_b0 bit_b0 vss 2f $ wire estimate
Cw_bit_b1 bit_b1 vss 2f $ wire estimate
Cw_bit_b2 bit_b2 vss 2f $ wire estimate
Cw_bit_b3 bit_b3 vss 2f $ wire estimate
Cw_bit_b4 bit_b4 vss 2f $ wire estimate
Cw_bit_b5 bit_b5 vss 2f $ wire estimate
Cw_bit_b6 bit_b6 vss 2f $ wire estimate
Cw_bit_b7 bit_b7 vss 2f $ wire estimate
Cw_bit_b8 bit_b8 vss 2f $ wire estimate
Cw_bit_b9 bit_b9 vss 2f $ wire estimate
Cw_bit_b10 bit_b10 vss 2f $ wire estimate
Cw_bit_b11 bit_b11 vss 2f $ wire estimate

* Delay the binary bits like the decoder
* The binary bits pass the same kinds of gate as the unary selects, so all cells switch together.
Xdelay0 bit_b0 vdd vss vss vdd vdd bit_d0 sky130_fd_sc_hd__nand2_2
Xselect0 bit_d0 vdd vss vss vss vdd vdd off0 sky130_fd_sc_hd__a21oi_1
Xdelay1 bit_b1 vdd vss vss vdd vdd bit_d1 sky130_fd_sc_hd__nand2_2
Xselect1 bit_d1 vdd vss vss vss vdd vdd off1 sky130_fd_sc_hd__a21oi_1
Xdelay2 bit_b2 vdd vss vss vdd vdd bit_d2 sky130_fd_sc_hd__nand2_2
Xselect2 bit_d2 vdd vss vss vss vdd vdd off2 sky130_fd_sc_hd__a21oi_1
Xdelay3 bit_b3 vdd vss vss vdd vdd bit_d3 sky130_fd_sc_hd__nand2_2
Xselect3 bit_d3 vdd vss vss vss vdd vdd off3 sky130_fd_sc_hd__a21oi_1
Xdelay4 bit_b4 vdd vss vss vdd vdd bit_d4 sky130_fd_sc_hd__nand2_2
Xselect4 bit_d4 vdd vss vss vss vdd vdd off4 sky130_fd_sc_hd__a21oi_1
Xdelay5 bit_b5 vdd vss vss vdd vdd bit_d5 sky130_fd_sc_hd__nand2_2
Xselect5 bit_d5 vdd vss vss vss vdd vdd off5 sky130_fd_sc_hd__a21oi_1
Xdelay6 bit_b6 vdd vss vss vdd vdd bit_d6 sky130_fd_sc_hd__nand2_2
Xselect6 bit_d6 vdd vss vss vss vdd vdd off6 sky130_fd_sc_hd__a21oi_1
Xdelay7 bit_b7 vdd vss vss vdd vdd bit_d7 sky130_fd_sc_hd__nand2_2
Xselect7 bit_d7 vdd vss vss vss vdd vdd off7 sky130_fd_sc_hd__a21oi_1
XCbit_d0 bit_d0 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
XCbit_d1 bit_d1 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
XCbit_d2 bit_d2 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
XCbit_d3 bit_d3 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
XCbit_d4 bit_d4 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
XCbit_d5 bit_d5 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
XCbit_d6 bit_d6 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
XCbit_d7 bit_d7 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF: seven select inputs, as a row line
Cw_bit_d0 bit_d0 vss 5f $ wire estimate
Cw_bit_d1 bit_d1 vss 5f $ wire estimate
Cw_bit_d2 bit_d2 vss 5f $ wire estimate
Cw_bit_d3 bit_d3 vss 5f $ wire estimate
Cw_bit_d4 bit_d4 vss 5f $ wire estimate
Cw_bit_d5 bit_d5 vss 5f $ wire estimate
Cw_bit_d6 bit_d6 vss 5f $ wire estimate
Cw_bit_d7 bit_d7 vss 5f $ wire estimate

* Decode rows and columns of the top four bits
* Row 2 and column 2 are copies of d11 and d9 taken through a NOR like row 3 and column 3, so the
* carries at 2048 and 3072 see the same edges. Row 1 is a NAND of kit devices whose series pull-down
* sets how far its falling edge trails the column lines at the carry to 1024. With the kit's nand2_2
* that carry dithered 0.7 to 1.5 LSB high at tt, ss and ff_hot, so keep its width with that row.
XMrow1_up_a row1 bit_b11 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pull-up of the kit's nand2_2
XMrow1_up_b row1 bit_b10 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMrow1_up_a
XMrow1_down_a row1 bit_b11 row1_stack vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ sets the carry at 1023, see above
XMrow1_down_b row1_stack bit_b10 vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ as XMrow1_down_a
Cw_row1_stack row1_stack vss 1f $ wire estimate
Xrow2 bit_b11 vss vss vss vdd vdd row2 sky130_fd_sc_hd__nor2_4
Xrow3 bit_b11 bit_b10 vss vss vdd vdd row3 sky130_fd_sc_hd__nor2_4
Xcolumn1 bit_b9 bit_b8 vss vss vdd vdd column1 sky130_fd_sc_hd__nand2_2
Xcolumn2 bit_b9 vss vss vss vdd vdd column2 sky130_fd_sc_hd__nor2_4
Xcolumn3 bit_b9 bit_b8 vss vss vdd vdd column3 sky130_fd_sc_hd__nor2_4
XCcolumn1 column1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF: four select inputs, brought to a row line's load
XCcolumn2 column2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF: four select inputs, brought to a row line's load
XCcolumn3 column3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF: four select inputs, brought to a row line's load
Cw_row1 row1 vss 5f $ wire estimate
Cw_row2 row2 vss 5f $ wire estimate
Cw_row3 row3 vss 5f $ wire estimate
Cw_column1 column1 vss 5f $ wire estimate
Cw_column2 column2 vss 5f $ wire estimate
Cw_column3 column3 vss 5f $ wire estimate

* Select the unary cells
* Cell k of 15 is on when the top four bits reach k: row r = k/4 is passed, or row r is reached and
* column k%4 too. Row 0 and column 0 are always reached.
Xselect8 vdd column1 row1 vss vss vdd vdd off8 sky130_fd_sc_hd__a21oi_1
Xselect9 vdd column2 row1 vss vss vdd vdd off9 sky130_fd_sc_hd__a21oi_1
Xselect10 vdd column3 row1 vss vss vdd vdd off10 sky130_fd_sc_hd__a21oi_1
Xselect11 row1 vdd row2 vss vss vdd vdd off11 sky130_fd_sc_hd__a21oi_1
Xselect12 row1 column1 row2 vss vss vdd vdd off12 sky130_fd_sc_hd__a21oi_1
Xselect13 row1 column2 row2 vss vss vdd vdd off13 sky130_fd_sc_hd__a21oi_1
Xselect14 row1 column3 row2 vss vss vdd vdd off14 sky130_fd_sc_hd__a21oi_1
Xselect15 row2 vdd row3 vss vss vdd vdd off15 sky130_fd_sc_hd__a21oi_1
Xselect16 row2 column1 row3 vss vss vdd vdd off16 sky130_fd_sc_hd__a21oi_1
Xselect17 row2 column2 row3 vss vss vdd vdd off17 sky130_fd_sc_hd__a21oi_1
Xselect18 row2 column3 row3 vss vss vdd vdd off18 sky130_fd_sc_hd__a21oi_1
Xselect19 row3 vdd vss vss vss vdd vdd off19 sky130_fd_sc_hd__a21oi_1
Xselect20 row3 column1 vss vss vss vdd vdd off20 sky130_fd_sc_hd__a21oi_1
Xselect21 row3 column2 vss vss vss vdd vdd off21 sky130_fd_sc_hd__a21oi_1
Xselect22 row3 column3 vss vss vss vdd vdd off22 sky130_fd_sc_hd__a21oi_1

* Binary cell 0, 1 LSB
Xdrive0 off0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_1
Xdump_drive0 on0 vss vss vdd vdd dump_on0 sky130_fd_sc_hd__inv_1
XMsource0 source0 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one LSB unit
XMcascode0 tail0 vcas source0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one binary cascode unit
XMout0 islow on0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch: least channel charge
XMdump0 dump dump_on0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout0
Cw_off0 off0 vss 2f $ wire estimate
Cw_on0 on0 vss 2f $ wire estimate
Cw_dump_on0 dump_on0 vss 2f $ wire estimate
Cw_source0 source0 vss 1f $ wire estimate
Cw_tail0 tail0 vss 2f $ wire estimate

* Binary cell 1, 2 LSB
Xdrive1 off1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1
Xdump_drive1 on1 vss vss vdd vdd dump_on1 sky130_fd_sc_hd__inv_1
XMsource1 source1 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 LSB units
XMcascode1 tail1 vcas source1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 cascode units
XMout1 islow on1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as cell 0
XMdump1 dump dump_on1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout1
Cw_off1 off1 vss 2f $ wire estimate
Cw_on1 on1 vss 2f $ wire estimate
Cw_dump_on1 dump_on1 vss 2f $ wire estimate
Cw_source1 source1 vss 1f $ wire estimate
Cw_tail1 tail1 vss 2f $ wire estimate

* Binary cell 2, 4 LSB
Xdrive2 off2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1
Xdump_drive2 on2 vss vss vdd vdd dump_on2 sky130_fd_sc_hd__inv_1
XMsource2 source2 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 LSB units
XMcascode2 tail2 vcas source2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 cascode units
XMout2 islow on2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as cell 0
XMdump2 dump dump_on2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout2
Cw_off2 off2 vss 2f $ wire estimate
Cw_on2 on2 vss 2f $ wire estimate
Cw_dump_on2 dump_on2 vss 2f $ wire estimate
Cw_source2 source2 vss 1f $ wire estimate
Cw_tail2 tail2 vss 2f $ wire estimate

* Binary cell 3, 8 LSB
Xdrive3 off3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1
Xdump_drive3 on3 vss vss vdd vdd dump_on3 sky130_fd_sc_hd__inv_1
XMsource3 source3 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 LSB units
XMcascode3 tail3 vcas source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 cascode units
XMout3 islow on3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as cell 0
XMdump3 dump dump_on3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout3
Cw_off3 off3 vss 2f $ wire estimate
Cw_on3 on3 vss 2f $ wire estimate
Cw_dump_on3 dump_on3 vss 2f $ wire estimate
Cw_source3 source3 vss 1f $ wire estimate
Cw_tail3 tail3 vss 2f $ wire estimate

* Binary cell 4, 16 LSB
Xdrive4 off4 vss vss vdd vdd on4 sky130_fd_sc_hd__inv_1
Xdump_drive4 on4 vss vss vdd vdd dump_on4 sky130_fd_sc_hd__inv_1
XMsource4 source4 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 LSB units
XMcascode4 tail4 vcas source4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 cascode units
XMout4 islow on4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as cell 0
XMdump4 dump dump_on4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout4
Cw_off4 off4 vss 2f $ wire estimate
Cw_on4 on4 vss 2f $ wire estimate
Cw_dump_on4 dump_on4 vss 2f $ wire estimate
Cw_source4 source4 vss 1f $ wire estimate
Cw_tail4 tail4 vss 2f $ wire estimate

* Binary cell 5, 32 LSB
Xdrive5 off5 vss vss vdd vdd on5 sky130_fd_sc_hd__inv_1
Xdump_drive5 on5 vss vss vdd vdd dump_on5 sky130_fd_sc_hd__inv_1
XMsource5 source5 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 LSB units
XMcascode5 tail5 vcas source5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 cascode units
XMout5 islow on5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as cell 0
XMdump5 dump dump_on5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout5
Cw_off5 off5 vss 2f $ wire estimate
Cw_on5 on5 vss 2f $ wire estimate
Cw_dump_on5 dump_on5 vss 2f $ wire estimate
Cw_source5 source5 vss 1f $ wire estimate
Cw_tail5 tail5 vss 2f $ wire estimate

* Binary cell 6, 64 LSB
Xdrive6 off6 vss vss vdd vdd on6 sky130_fd_sc_hd__inv_1
Xdump_drive6 on6 vss vss vdd vdd dump_on6 sky130_fd_sc_hd__inv_1
XMsource6 source6 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 LSB units
XMcascode6 tail6 vcas source6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 64 cascode units
XMout6 islow on6 tail6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as cell 0
XMdump6 dump dump_on6 tail6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout6
Cw_off6 off6 vss 2f $ wire estimate
Cw_on6 on6 vss 2f $ wire estimate
Cw_dump_on6 dump_on6 vss 2f $ wire estimate
Cw_source6 source6 vss 1f $ wire estimate
Cw_tail6 tail6 vss 2f $ wire estimate

* Binary cell 7, 128 LSB
Xdrive7 off7 vss vss vdd vdd on7 sky130_fd_sc_hd__inv_1
Xdump_drive7 on7 vss vss vdd vdd dump_on7 sky130_fd_sc_hd__inv_1
XMsource7 source7 lsb_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 128 LSB units
XMcascode7 tail7 vcas source7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=128 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 128 cascode units
XMout7 islow on7 tail7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as cell 0
XMdump7 dump dump_on7 tail7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMout7
Cw_off7 off7 vss 2f $ wire estimate
Cw_on7 on7 vss 2f $ wire estimate
Cw_dump_on7 dump_on7 vss 2f $ wire estimate
Cw_source7 source7 vss 1f $ wire estimate
Cw_tail7 tail7 vss 2f $ wire estimate

* Unary cell 1, 256 LSB
Xdrive8 off8 vss vss vdd vdd on8 sky130_fd_sc_hd__inv_1
Xdump_drive8 on8 vss vss vdd vdd dump_on8 sky130_fd_sc_hd__inv_1
XMsource8 source8 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA: 0.78 of a bias unit
XMcascode8 tail8 vcas source8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short: only shields the source
XMout8 islow on8 tail8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch crossing tuned with the drivers at 4 uA
XMdump8 dump dump_on8 tail8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout8
Cw_off8 off8 vss 2f $ wire estimate
Cw_on8 on8 vss 2f $ wire estimate
Cw_dump_on8 dump_on8 vss 2f $ wire estimate
Cw_source8 source8 vss 1f $ wire estimate
Cw_tail8 tail8 vss 2f $ wire estimate

* Unary cell 2
Xdrive9 off9 vss vss vdd vdd on9 sky130_fd_sc_hd__inv_1
Xdump_drive9 on9 vss vss vdd vdd dump_on9 sky130_fd_sc_hd__inv_1
XMsource9 source9 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode9 tail9 vcas source9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout9 islow on9 tail9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump9 dump dump_on9 tail9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout9
Cw_off9 off9 vss 2f $ wire estimate
Cw_on9 on9 vss 2f $ wire estimate
Cw_dump_on9 dump_on9 vss 2f $ wire estimate
Cw_source9 source9 vss 1f $ wire estimate
Cw_tail9 tail9 vss 2f $ wire estimate

* Unary cell 3
Xdrive10 off10 vss vss vdd vdd on10 sky130_fd_sc_hd__inv_1
Xdump_drive10 on10 vss vss vdd vdd dump_on10 sky130_fd_sc_hd__inv_1
XMsource10 source10 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode10 tail10 vcas source10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout10 islow on10 tail10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump10 dump dump_on10 tail10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout10
Cw_off10 off10 vss 2f $ wire estimate
Cw_on10 on10 vss 2f $ wire estimate
Cw_dump_on10 dump_on10 vss 2f $ wire estimate
Cw_source10 source10 vss 1f $ wire estimate
Cw_tail10 tail10 vss 2f $ wire estimate

* Unary cell 4
Xdrive11 off11 vss vss vdd vdd on11 sky130_fd_sc_hd__inv_1
Xdump_drive11 on11 vss vss vdd vdd dump_on11 sky130_fd_sc_hd__inv_1
XMsource11 source11 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode11 tail11 vcas source11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout11 islow on11 tail11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump11 dump dump_on11 tail11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout11
Cw_off11 off11 vss 2f $ wire estimate
Cw_on11 on11 vss 2f $ wire estimate
Cw_dump_on11 dump_on11 vss 2f $ wire estimate
Cw_source11 source11 vss 1f $ wire estimate
Cw_tail11 tail11 vss 2f $ wire estimate

* Unary cell 5
Xdrive12 off12 vss vss vdd vdd on12 sky130_fd_sc_hd__inv_1
Xdump_drive12 on12 vss vss vdd vdd dump_on12 sky130_fd_sc_hd__inv_1
XMsource12 source12 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode12 tail12 vcas source12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout12 islow on12 tail12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump12 dump dump_on12 tail12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout12
Cw_off12 off12 vss 2f $ wire estimate
Cw_on12 on12 vss 2f $ wire estimate
Cw_dump_on12 dump_on12 vss 2f $ wire estimate
Cw_source12 source12 vss 1f $ wire estimate
Cw_tail12 tail12 vss 2f $ wire estimate

* Unary cell 6
Xdrive13 off13 vss vss vdd vdd on13 sky130_fd_sc_hd__inv_1
Xdump_drive13 on13 vss vss vdd vdd dump_on13 sky130_fd_sc_hd__inv_1
XMsource13 source13 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode13 tail13 vcas source13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout13 islow on13 tail13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump13 dump dump_on13 tail13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout13
Cw_off13 off13 vss 2f $ wire estimate
Cw_on13 on13 vss 2f $ wire estimate
Cw_dump_on13 dump_on13 vss 2f $ wire estimate
Cw_source13 source13 vss 1f $ wire estimate
Cw_tail13 tail13 vss 2f $ wire estimate

* Unary cell 7
Xdrive14 off14 vss vss vdd vdd on14 sky130_fd_sc_hd__inv_1
Xdump_drive14 on14 vss vss vdd vdd dump_on14 sky130_fd_sc_hd__inv_1
XMsource14 source14 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode14 tail14 vcas source14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout14 islow on14 tail14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump14 dump dump_on14 tail14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout14
Cw_off14 off14 vss 2f $ wire estimate
Cw_on14 on14 vss 2f $ wire estimate
Cw_dump_on14 dump_on14 vss 2f $ wire estimate
Cw_source14 source14 vss 1f $ wire estimate
Cw_tail14 tail14 vss 2f $ wire estimate

* Unary cell 8
Xdrive15 off15 vss vss vdd vdd on15 sky130_fd_sc_hd__inv_1
Xdump_drive15 on15 vss vss vdd vdd dump_on15 sky130_fd_sc_hd__inv_1
XMsource15 source15 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode15 tail15 vcas source15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout15 islow on15 tail15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump15 dump dump_on15 tail15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout15
Cw_off15 off15 vss 2f $ wire estimate
Cw_on15 on15 vss 2f $ wire estimate
Cw_dump_on15 dump_on15 vss 2f $ wire estimate
Cw_source15 source15 vss 1f $ wire estimate
Cw_tail15 tail15 vss 2f $ wire estimate

* Unary cell 9
Xdrive16 off16 vss vss vdd vdd on16 sky130_fd_sc_hd__inv_1
Xdump_drive16 on16 vss vss vdd vdd dump_on16 sky130_fd_sc_hd__inv_1
XMsource16 source16 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode16 tail16 vcas source16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout16 islow on16 tail16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump16 dump dump_on16 tail16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout16
Cw_off16 off16 vss 2f $ wire estimate
Cw_on16 on16 vss 2f $ wire estimate
Cw_dump_on16 dump_on16 vss 2f $ wire estimate
Cw_source16 source16 vss 1f $ wire estimate
Cw_tail16 tail16 vss 2f $ wire estimate

* Unary cell 10
Xdrive17 off17 vss vss vdd vdd on17 sky130_fd_sc_hd__inv_1
Xdump_drive17 on17 vss vss vdd vdd dump_on17 sky130_fd_sc_hd__inv_1
XMsource17 source17 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode17 tail17 vcas source17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout17 islow on17 tail17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump17 dump dump_on17 tail17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout17
Cw_off17 off17 vss 2f $ wire estimate
Cw_on17 on17 vss 2f $ wire estimate
Cw_dump_on17 dump_on17 vss 2f $ wire estimate
Cw_source17 source17 vss 1f $ wire estimate
Cw_tail17 tail17 vss 2f $ wire estimate

* Unary cell 11
Xdrive18 off18 vss vss vdd vdd on18 sky130_fd_sc_hd__inv_1
Xdump_drive18 on18 vss vss vdd vdd dump_on18 sky130_fd_sc_hd__inv_1
XMsource18 source18 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode18 tail18 vcas source18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout18 islow on18 tail18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump18 dump dump_on18 tail18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout18
Cw_off18 off18 vss 2f $ wire estimate
Cw_on18 on18 vss 2f $ wire estimate
Cw_dump_on18 dump_on18 vss 2f $ wire estimate
Cw_source18 source18 vss 1f $ wire estimate
Cw_tail18 tail18 vss 2f $ wire estimate

* Unary cell 12
Xdrive19 off19 vss vss vdd vdd on19 sky130_fd_sc_hd__inv_1
Xdump_drive19 on19 vss vss vdd vdd dump_on19 sky130_fd_sc_hd__inv_1
XMsource19 source19 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode19 tail19 vcas source19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout19 islow on19 tail19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump19 dump dump_on19 tail19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout19
Cw_off19 off19 vss 2f $ wire estimate
Cw_on19 on19 vss 2f $ wire estimate
Cw_dump_on19 dump_on19 vss 2f $ wire estimate
Cw_source19 source19 vss 1f $ wire estimate
Cw_tail19 tail19 vss 2f $ wire estimate

* Unary cell 13
Xdrive20 off20 vss vss vdd vdd on20 sky130_fd_sc_hd__inv_1
Xdump_drive20 on20 vss vss vdd vdd dump_on20 sky130_fd_sc_hd__inv_1
XMsource20 source20 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode20 tail20 vcas source20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout20 islow on20 tail20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump20 dump dump_on20 tail20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout20
Cw_off20 off20 vss 2f $ wire estimate
Cw_on20 on20 vss 2f $ wire estimate
Cw_dump_on20 dump_on20 vss 2f $ wire estimate
Cw_source20 source20 vss 1f $ wire estimate
Cw_tail20 tail20 vss 2f $ wire estimate

* Unary cell 14
Xdrive21 off21 vss vss vdd vdd on21 sky130_fd_sc_hd__inv_1
Xdump_drive21 on21 vss vss vdd vdd dump_on21 sky130_fd_sc_hd__inv_1
XMsource21 source21 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode21 tail21 vcas source21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout21 islow on21 tail21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump21 dump dump_on21 tail21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout21
Cw_off21 off21 vss 2f $ wire estimate
Cw_on21 on21 vss 2f $ wire estimate
Cw_dump_on21 dump_on21 vss 2f $ wire estimate
Cw_source21 source21 vss 1f $ wire estimate
Cw_tail21 tail21 vss 2f $ wire estimate

* Unary cell 15
Xdrive22 off22 vss vss vdd vdd on22 sky130_fd_sc_hd__inv_1
Xdump_drive22 on22 vss vss vdd vdd dump_on22 sky130_fd_sc_hd__inv_1
XMsource22 source22 i_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.55 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMcascode22 tail22 vcas source22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as unary cell 1
XMout22 islow on22 tail22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as unary cell 1
XMdump22 dump dump_on22 tail22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMout22
Cw_off22 off22 vss 2f $ wire estimate
Cw_on22 on22 vss 2f $ wire estimate
Cw_dump_on22 dump_on22 vss 2f $ wire estimate
Cw_source22 source22 vss 1f $ wire estimate
Cw_tail22 tail22 vss 2f $ wire estimate

Cw_islow islow vss 20f $ wire estimate, runs along every cell
.ends
