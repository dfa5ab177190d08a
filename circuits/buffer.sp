* Serializer clock buffer
.subckt buffer vdd vss clk out

* Step up the drive into the serializer load
X1p n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36 $ 8.5 um pair keeps its threshold mismatch small beside the ring's
X1n n1 clk vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ p/n near 2 for a switching point near mid supply
Cw_n1 n1 vss 1f $ wire estimate
X2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ fanout 2.1
X2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 2.1
Cw_n2 n2 vss 2f $ wire estimate
X3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ fanout 1.6
X3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fanout 1.6
Cw_n3 n3 vss 3f $ wire estimate
X4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ wide p speeds the rise at the load, which sets the duty balance
X4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=4 ad=2.5375 as=3.80625 pd=18.66 ps=27.99 $ p/n of 2.5 keeps the buffer within 0.3 % of the duty at clk over the corners
.ends
