* Mid-rail reference

.subckt midrail vdd vss i_mid vref vmid

* Mirror the bias current
XPmid i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA at the pump unit's density
XPlow nlow i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
XNlow nlow nlow vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short: 0.15 V saturation for the tail
Cw_nlow nlow vss 1f $ wire estimate

* Compare with the bandgap reference
XBa ba vmid bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA, wide for low noise, long for gain
XBb gp vref bt vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XBa
XBla ba ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, long for low noise and gain
XBlb gp ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XBt bt nlow vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
Cw_ba ba vss 1f $ wire estimate
Cw_bt bt vss 1f $ wire estimate
Cw_gp gp vss 2f $ wire estimate
Cw_gn gn vss 2f $ wire estimate

* Set the class-AB drive
XBip gp i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
XBin gn nlow vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XBap gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XBrp2
XBan gp vbn gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XBrn2

* Drive the mid-rail
XBop vmid gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x XBrp1: about 20 uA idle, narrow so it turns off when fast and hot
XBon vmid gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x XBrn1: about 25 uA idle
XBcp vmid gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XBcn vmid gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XBdec vmid vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF takes the pump's pulses
XBdec_mos vss vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=20 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10 pF gate decap, more would ring the loop
Cw_vmid vmid vss 3f $ wire estimate

* Bias the class-AB control
XBrp1 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eighth of XBop
XBrp2 vbp vbp rp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XBsp vbp nlow vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XBsn vbn i_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
XBrn2 vbn vbn rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XBrn1 rn rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of XBon
Cw_vbp vbp vss 1f $ wire estimate
Cw_vbn vbn vss 1f $ wire estimate

.ends
