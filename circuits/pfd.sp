* Tristate phase-frequency detector

.subckt pfd vdd vss ref fb force_up force_dn up upb dn dnb

* Catch the ref edge
* Forcing one side disarms the other catch and holds this side's output low, so no reset can end the forced pulse.
* Widths are 2.5 times what speed alone needs, to hold the Up and Down widths within a few ps under mismatch.
* ua is precharged while ref is low and floats for at most half a period after the edge.
XUpa ua ref uf vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ precharge within a few ns
XUpf uf force_dn vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 2x XUpa: stops the precharge while Down is forced
XUnf ua force_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disarms Up while Down is forced: static, small load on ua
XUnh ub force_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds Up on while forced: static, small load on ub
XUna ua rst vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ clears the arm within the reset pulse
XUpb ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ ends the Up pulse
XUn1 ub ref us vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack: 2x for the series pair
XUn2 us ua vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack: 2x for the series pair
Cw_ua ua vss 1f $ wire estimate
Cw_ub ub vss 1f $ wire estimate
Cw_uf uf vss 0.5f $ wire estimate

* Catch the fb edge
* XDna clears da more slowly than XUna clears ua, so Down ends about 13 ps after Up. This cancels the pump's own charge at lock, which otherwise sits near +1.2 fC at every corner.
XDpa da fb df vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as XUpa
XDpf df force_up vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XUpf
XDnf da force_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XUnf
XDnh db force_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XUnh
XDna da rst vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ weaker than XUna by the 13 ps
XDpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as XUpb
XDn1 db fb ds vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XUn1
XDn2 ds da vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XUn2
Cw_da da vss 1f $ wire estimate
Cw_db db vss 1f $ wire estimate
Cw_df df vss 0.5f $ wire estimate

* Detect both outputs up
XRp1 rs1 ub vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ series pull-up, 3x
XRp2 rn db rs1 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ series pull-up, 3x
XRn1 rn ub vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ weak pull-down
XRn2 rn db vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ weak pull-down
Cw_rn rn vss 1f $ wire estimate

* Delay the reset
XRd1p rd rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ sets the delay
XRd1n rd rn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sets the delay
XRd2p rst rd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives both clear devices
XRd2n rst rd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives both clear devices
Cw_rd rd vss 1f $ wire estimate
Cw_rst rst vss 2f $ wire estimate

* Drive the Up pair
* The pass gate stands in for the inverter of the other path, so up and upb switch together.
XUi1p uq ub vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ inverter against the pass gate
XUi1n uq ub vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ inverter against the pass gate
XUtn ud vdd ub vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ always-on pass gate matches the inverter delay
XUtp ud vss ub vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ always-on pass gate matches the inverter delay
XUo1p up ud vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ drives the pump's two gating gates
XUo1n up ud vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ drives the pump's two gating gates
XUo2p upb uq vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same as XUo1p
XUo2n upb uq vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ same as XUo1n
Cw_uq uq vss 1f $ wire estimate
Cw_ud ud vss 1f $ wire estimate

* Drive the Down pair
XDi1p dq db vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XUi1p
XDi1n dq db vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XUi1n
XDtn dd vdd db vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XUtn
XDtp dd vss db vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XUtp
XDo1p dn dd vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as XUo1p
XDo1n dn dd vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ as XUo1n
XDo2p dnb dq vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as XUo2p
XDo2n dnb dq vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ as XUo2n
Cw_dq dq vss 1f $ wire estimate
Cw_dd dd vss 1f $ wire estimate

.ends
