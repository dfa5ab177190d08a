* Mid-rail reference

.subckt midrail vdd vss i_mid vref vmid

* Mirror the bias current
* The mirror devices are wide so that XBip and XBlb stay saturated with gp near the supply.
XPmid i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 10 uA, low saturation voltage
XPlow nlow i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 10 uA
XNlow nlow nlow vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short: 0.15 V saturation for the tail
Cw_nlow nlow vss 1f $ wire estimate

* Compare with the bandgap reference
XBa ba vmid bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, wide for low noise, long for gain
XBb gp vref bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XBa
XBla ba ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load, short enough to keep its pole above the loop
XBlb gp ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load
XBt bt nlow vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA tail sets the loop's speed
Cw_ba ba vss 1f $ wire estimate
Cw_bt bt vss 1f $ wire estimate
Cw_gp gp vss 2f $ wire estimate
Cw_gn gn vss 2f $ wire estimate

* Set the class-AB drive
XBip gp i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 5 uA
XBin gn nlow vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XBap gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XBrp2
XBan gp vbn gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XBrn2

* Drive the mid-rail
* Each side idles at 40 uA and carries the full pump current plus 10 % in either direction. The PMOS is
* kept at l=0.5 and strong inversion so that gp sits low enough for the mirror load at fast and hot.
XBop vmid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 16x XBrp1
XBon vmid gn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16x XBrn1
XBcp miller_p gp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF Miller
XRzp vmid miller_p vss sky130_fd_pr__res_high_po_0p69 l=12.5 $ 6.4 kOhm puts the zero on the output pole
XBcn miller_n gn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF Miller
XRzn vmid miller_n vss sky130_fd_pr__res_high_po_0p69 l=12.5 $ 6.4 kOhm puts the zero on the output pole
XBdec vmid vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF takes the pump's pulses, more would slow the loop
Cw_vmid vmid vss 3f $ wire estimate
Cw_miller_p miller_p vss 1f $ wire estimate
Cw_miller_n miller_n vss 1f $ wire estimate

* Bias the class-AB control
XBrp1 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.625 l=0.5 ad=0.181 as=0.181 pd=1.83 ps=1.83 $ sixteenth of XBop
XBrp2 vbp vbp rp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XBsp vbp nlow vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XBsn vbn i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA
XBrn2 vbn vbn rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XBrn1 rn rn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteenth of XBon
Cw_vbp vbp vss 1f $ wire estimate
Cw_vbn vbn vss 1f $ wire estimate

.ends
