* Proportional path filter

.subckt filter vfast vmid vss

* Series resistor from five units of the pump reference's resistor
* Two units in parallel in series with three in parallel make exactly 5/6 of one unit, heads included, so Icp.R is 125 mV at every corner.
XRa1 vfast middle vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ 1.5 kOhm unit, as in the reference
XRa2 vfast middle vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ 1.5 kOhm unit
XRb1 middle vmid vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ 1.5 kOhm unit
XRb2 middle vmid vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ 1.5 kOhm unit
XRb3 middle vmid vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ 1.5 kOhm unit
Cw_middle middle vss 2f $ wire estimate

* Ripple capacitor
XC2 vfast vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF keeps R.C2 at 1.5 ns

.ends
