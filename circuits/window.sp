* Phase error window

.subckt window vdd vss i_window ref fb flag

* Delay the ref edge
* A poly resistor and the gate load set the delay, so the threshold does not follow the bias current, which falls by a third at ss and -40 C. i_window is left unused for that reason.
XMrefp refbar ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver, part of the delay with XRref
XMrefn refbar ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver, part of the delay with XRref
XRref refbar refslow vss sky130_fd_pr__res_high_po_0p35 l=2.8 $ about 3.4 kOhm: the filter resistor's kind drifts little with temperature
XMreftrim vss refslow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load: 75 ps threshold at tt
Xrefsharp refslow vss vss vdd vdd refdelayed sky130_fd_sc_hd__inv_1 $ smallest load on the delay node

* Delay the fb edge
XMfbp fbbar fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMrefp
XMfbn fbbar fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMrefn
XRfb fbbar fbslow vss sky130_fd_pr__res_high_po_0p35 l=2.8 $ matches XRref
XMfbtrim vss fbslow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMreftrim
Xfbsharp fbslow vss vss vdd vdd fbdelayed sky130_fd_sc_hd__inv_1 $ matches Xrefsharp

* Sample each input at the other's delayed edge
Xfbcheck refdelayed fb vss vss vdd vdd fbintime sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, same load on ref and fb
Xrefcheck fbdelayed ref vss vss vdd vdd refintime sky130_fd_sc_hd__dfxtp_1 $ matches Xfbcheck

* Flag when either edge is late
Xflag fbintime refintime vss vss vdd vdd flag sky130_fd_sc_hd__nand2_1 $ drives one flop input and 10 fF

* Add wire estimates
Cw_refslow refslow vss 1f $ wire estimate
Cw_fbslow fbslow vss 1f $ wire estimate
Cw_refbar refbar vss 0.5f $ wire estimate
Cw_fbbar fbbar vss 0.5f $ wire estimate
Cw_refdelayed refdelayed vss 1f $ wire estimate
Cw_fbdelayed fbdelayed vss 1f $ wire estimate
Cw_fbintime fbintime vss 1f $ wire estimate
Cw_refintime refintime vss 1f $ wire estimate

.ends
