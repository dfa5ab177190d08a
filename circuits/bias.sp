* Bias generator
.subckt bias vdd vss enable settle i_pump i_mid i_ring i_dac i_window vref

* Set the bandgap resistor lengths
.param r0l=109.8 r1l=182 r2l=86.25

* Shut down when disabled
Xenable_inv enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
XMpgate_off pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
XMngate_off ngate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
XMbgate_off bgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
XMstart_off start enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the injector off
Cw_enable_b enable_b vss 2f $ wire estimate

* Beta multiplier
XMtop_left ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA a unit: 32 um2, since every output current shares its mismatch
XMtop_right pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMtop_left
XMunit ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long: matches the sinks
XMwide pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
XRdegen degen vss vss sky130_fd_pr__res_high_po_0p69 l=17.6 $ 8.8 kOhm: 10 uA at tt
Cw_pgate pgate vss 3f $ wire estimate
Cw_ngate ngate vss 2f $ wire estimate
Cw_degen degen vss 1f $ wire estimate

* Kick the multiplier out of its zero-current state
XMkick_load kick enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: under 1 uA pull-up
XMkick_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers XMkick_load once running
XMkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: only starts the loop
XMkick_off kick enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
Cw_kick kick vss 1f $ wire estimate

* Sink the constant-gm currents
XMmid i_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMunit: 10 uA
XMwindow i_window ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMunit: 10 uA

* Bandgap current sources
XMbg_a node_a bgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, 128 um2 for about 0.5 % current match
XMbg_b node_b bgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMbg_a
XMbg_out vref_core bgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMbg_a
Cw_bgate bgate vss 3f $ wire estimate

* Bandgap core: Vbe/R1 plus dVbe/R0 in each branch
XQa vss vss node_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
XQb vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24 $ 24 units: 84 mV of dVbe at tt keeps the offset gain near 5
XR0_1 node_b emitter_b vss sky130_fd_pr__res_xhigh_po_1p41 l={r0l} $ R0, four wide strips in parallel for match: 42 kOhm
XR0_2 node_b emitter_b vss sky130_fd_pr__res_xhigh_po_1p41 l={r0l} $ R0 strip
XR0_3 node_b emitter_b vss sky130_fd_pr__res_xhigh_po_1p41 l={r0l} $ R0 strip
XR0_4 node_b emitter_b vss sky130_fd_pr__res_xhigh_po_1p41 l={r0l} $ R0 strip
XR1a node_a vss vss sky130_fd_pr__res_xhigh_po_1p41 l={r1l} $ R1, 6.4 R0 for zero temperature slope
XR1b node_b vss vss sky130_fd_pr__res_xhigh_po_1p41 l={r1l*0.98} $ 2 % below XR1a
Cw_node_a node_a vss 2f $ wire estimate
Cw_node_b node_b vss 2f $ wire estimate
Cw_emitter_b emitter_b vss 2f $ wire estimate

* Clamp the core nodes to the rails
* The xhigh strips' voltage coefficient makes their resistance fall and then turn negative at tens of volts. A DC iterate that overshoots on a node with no junction toward one rail runs away until the kit's expression overflows, and gmin stepping can settle on such a state. Every node that a strip reaches without such a junction gets a minimum one: an n+ diode toward vss, or the drain of an off PMOS toward vdd, because the kit's pd2nw diode model draws 12 nA in reverse.
XDnode_a_low vss node_a sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ the emitter and PMOS drain clamp only upward
XDnode_b_low vss node_b sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ the emitter and PMOS drain clamp only upward
XDemitter_b_low vss emitter_b sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ the emitter clamps only upward

* Copy the core current into 0.9 V with a 150 mV tap
XR2a_1 vref_core tap vss sky130_fd_pr__res_xhigh_po_1p41 l={5*r2l} $ 5 of the 6 parts, four strips in parallel
XR2a_2 vref_core tap vss sky130_fd_pr__res_xhigh_po_1p41 l={5*r2l} $ R2a strip
XR2a_3 vref_core tap vss sky130_fd_pr__res_xhigh_po_1p41 l={5*r2l} $ R2a strip
XR2a_4 vref_core tap vss sky130_fd_pr__res_xhigh_po_1p41 l={5*r2l} $ R2a strip
XR2b_1 tap vss vss sky130_fd_pr__res_xhigh_po_1p41 l={r2l} $ 150 mV of 900, four strips in parallel
XR2b_2 tap vss vss sky130_fd_pr__res_xhigh_po_1p41 l={r2l} $ R2b strip
XR2b_3 tap vss vss sky130_fd_pr__res_xhigh_po_1p41 l={r2l} $ R2b strip
XR2b_4 tap vss vss sky130_fd_pr__res_xhigh_po_1p41 l={r2l} $ R2b strip
XCtap tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: quiets the pump reference
XCvref_core vref_core vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
Cw_vref_core vref_core vss 2f $ wire estimate
Cw_tap tap vss 2f $ wire estimate

* Clamp the output divider as the core
XDvref_core_low vss vref_core sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ the PMOS drain clamps only upward
XDtap_low vss tap sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ strips and a gate only
XMtap_high tap vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off: its drain junction is the clamp

* Core amplifier, first stage
XMbg_tail bg_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units: 10 uA slews the Miller capacitor
XMbg_plus bg_mirror node_a bg_tail bg_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS pair: inputs near Vbe, 160 um2 each because its offset reaches vref about 5 times over
XMbg_minus bg_first node_b bg_tail bg_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMbg_plus
XMbg_diode bg_mirror bg_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vgs leaves the pair saturated when fast and hot, 64 um2 for match
XMbg_load bg_first bg_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMbg_diode
Cw_bg_tail bg_tail vss 1f $ wire estimate
Cw_bg_mirror bg_mirror vss 1f $ wire estimate
Cw_bg_first bg_first vss 1f $ wire estimate

* Core amplifier, second stage
* Sized so that the core loop, opened at bgate, has at least 11 dB of gain margin and 95 degrees of phase
* margin over tt, ss, ff, fs and sf at 1.71 and 1.89 V and -40, 27 and 125 C (open-loop AC runs outside
* the benches; the start-up bias bench holds the start at the five corners).
* XMbg_gain runs at the load's current density, so the first stage sits balanced and has no systematic offset.
XMbg_source bgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units: 10 uA
XMbg_gain bgate bg_first vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice XMbg_load for twice its current
XCbg_miller bg_first bg_zero sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ 7.5 pF Miller: crossover at 0.35 to 1.4 MHz, below the poles of the core nodes, with the large source gates on bgate
XRbg_zero bg_zero bgate vss sky130_fd_pr__res_xhigh_po_0p69 l=6 $ 18 kOhm: zero in the left half plane, and its pole with bg_first (1.2 pF) near 7 MHz, clear of the crossover

* Clamp the zero node as the core
* A node between a MIM plate and a strip has no junction at all.
XDbg_zero_low vss bg_zero sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ minimum junction
XMbg_zero_high bg_zero vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off: its drain junction is the clamp
Cw_bg_zero bg_zero vss 1f $ wire estimate

* Start the core when its current is low
* The multiplier's sink sets the threshold, so the core starts only after the multiplier does.
XMstart_copy start bgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a whole branch: 5 uA once running
XMstart_sink start ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA: the threshold is half the core current
XMstart_inject node_a start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lifts node_a, which drives bgate down
Cw_start start vss 1f $ wire estimate

* Ring mirror line
XMring_feed ring_diode pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
XMring_diode ring_diode ring_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four ring units of 5 uA
XRring_filter ring_diode i_ring vss sky130_fd_pr__res_xhigh_po_0p35 l=750 $ 5.5 MOhm: pole 6 to 8 kHz
XMring_settle ring_diode settle i_ring vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt: about 1 kOhm at ss and -40 C, two fingers so the dummy is exactly half
XMring_dummy i_ring settle_b i_ring vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes back the switch charge
XMring_cap vss i_ring vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF
Cw_ring_diode ring_diode vss 2f $ wire estimate
Cw_i_ring i_ring vss 15f $ wire estimate

* DAC mirror line
XMdac_feed dac_diode pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
XMdac_diode dac_diode dac_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four DAC units of 5 uA
XRdac_filter dac_diode i_dac vss sky130_fd_pr__res_xhigh_po_0p35 l=750 $ 5.5 MOhm: pole under 8 kHz with any DAC load
XMdac_settle dac_diode settle i_dac vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt: about 1 kOhm at ss and -40 C, two fingers so the dummy is exactly half
XMdac_dummy i_dac settle_b i_dac vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes back the switch charge
XMdac_cap vss i_dac vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF
Cw_dac_diode dac_diode vss 2f $ wire estimate
Cw_i_dac i_dac vss 15f $ wire estimate

* Drive the dummies from the inverted settle
Xsettle_inv settle vss vss vdd vdd settle_b sky130_fd_sc_hd__inv_1
Cw_settle_b settle_b vss 3f $ wire estimate

* Servo 150 mV across four filter resistors, first stage
XMamp_tail amp_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
XMamp_plus amp_mirror sense amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS pair: inputs at 150 mV
XMamp_minus amp_first tap amp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMamp_plus
XMamp_diode amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vgs keeps the pair saturated
XMamp_load amp_first amp_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMamp_diode
Cw_amp_tail amp_tail vss 1f $ wire estimate
Cw_amp_mirror amp_mirror vss 1f $ wire estimate
Cw_amp_first amp_first vss 1f $ wire estimate

* Servo second stage
* XMamp_gain runs at the load's current density, so the pair sits balanced whatever the pass device needs.
XMamp_source amp_out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMamp_gain amp_out amp_first vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice XMamp_load for twice its current
XCamp_miller amp_first amp_zero sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XRamp_zero amp_zero amp_out vss sky130_fd_pr__res_xhigh_po_0p69 l=6 $ 19 kOhm moves the zero into the left half plane
XMamp_off amp_out enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XMpass i_pump amp_out sense vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source follower into the resistors
Cw_amp_zero amp_zero vss 1f $ wire estimate
XDamp_zero_low vss amp_zero sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ clamps the zero node as at bg_zero
XMamp_zero_high amp_zero vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamps the zero node as at bg_zero
Cw_amp_out amp_out vss 2f $ wire estimate
Cw_sense sense vss 2f $ wire estimate

* Sense the pump reference current
XRpump1 sense pump1 vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
XRpump2 pump1 pump2 vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
XRpump3 pump2 pump3 vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
XRpump4 pump3 vss vss sky130_fd_pr__res_high_po_0p69 l=2.07 $ the filter resistor, 1.5 kOhm
Cw_pump1 pump1 vss 1f $ wire estimate
Cw_pump2 pump2 vss 1f $ wire estimate
Cw_pump3 pump3 vss 1f $ wire estimate

* Mid-rail reference
XRvref vref_core vref vss sky130_fd_pr__res_xhigh_po_0p69 l=32 $ 100 kOhm into the midrail gate: no DC current
XCvref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: pole near 0.5 MHz
Cw_vref vref vss 2f $ wire estimate
XDvref_low vss vref sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ the only junctions on vref, as at bg_zero
XMvref_high vref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the only junctions on vref, as at bg_zero
.ends
