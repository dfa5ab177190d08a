* Slow-path current DAC
.subckt dac vdd vss i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow

* Bit 0
XMsource0 node0 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one bias unit: the LSB
XMswitch0 islow d2 node0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Cw_node0 node0 vss 1f $ wire estimate

* Bit 1
XMsource1 node1 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units
XMswitch1 islow d3 node1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Cw_node1 node1 vss 1f $ wire estimate

* Bit 2
XMsource2 node2 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units
XMswitch2 islow d4 node2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Cw_node2 node2 vss 1f $ wire estimate

* Bit 3
XMsource3 node3 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 units
XMswitch3 islow d5 node3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Cw_node3 node3 vss 1f $ wire estimate

* Bit 4
XMsource4 node4 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 units
XMswitch4 islow d6 node4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Cw_node4 node4 vss 1f $ wire estimate

* Bit 5
XMsource5 node5 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
XMswitch5 islow d7 node5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2x switch: under 20 mV drop
Cw_node5 node5 vss 1f $ wire estimate

* Bit 6
XMsource6 node6 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 64 units
XMswitch6 islow d8 node6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4x switch: under 20 mV drop
Cw_node6 node6 vss 1f $ wire estimate

* Bit 7
XMsource7 node7 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 128 units
XMswitch7 islow d9 node7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8x switch: under 20 mV drop
Cw_node7 node7 vss 1f $ wire estimate

* Bit 8
XMsource8 node8 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=256 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 256 units
XMswitch8 islow d10 node8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16x switch: under 20 mV drop
Cw_node8 node8 vss 1f $ wire estimate

* Bit 9
XMsource9 node9 i_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=512 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 512 units
XMswitch9 islow d11 node9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32x switch: under 20 mV drop
Cw_node9 node9 vss 1f $ wire estimate
.ends
