* Ring drift over temperature and supply

* Supply
Vdd vdd 0 {vdd}

* Oscillator core
Xbias vdd 0 enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xring vdd 0 i_ring islow vfast vmid band0 band1 band2 band3 band4 0 0 0 0 enable clk ring
Xdac vdd 0 i_dac 0 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 islow dac
Cw_i_ring i_ring 0 15f
Cw_i_dac i_dac 0 15f
Cw_islow islow 0 15f

* Diode loads of the pump, midrail and window
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmid_diode i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fast node at 0.9 V through the loop filter
Vfast_source vmid 0 0.9
XRfilter vfast vmid 0 sky130_fd_pr__res_high_po_0p69 l=2.07
XCfilter vfast 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Prescaler and buffer loads on clk
Cw_clk clk 0 10f
Xbuffer_in clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
Cw_clk_b clk_b 0 10f

* Band 14 and DAC code 512, the 1 GHz setting at tt
Venable enable 0 {vdd}
Vsettle settle 0 0
Vband0 band0 0 0
Vband1 band1 0 {vdd}
Vband2 band2 0 {vdd}
Vband3 band3 0 {vdd}
Vband4 band4 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 {vdd}

.ic v(xring.stage1)=0
.options method=trap

.control
set num_threads=1
setplot const
let reference = 0
let drift_pct = 0
destroy all

* Sweep temperature and supply
foreach temperature 27 -40 125
  foreach supply 1.8 1.71 1.89
    option temp = $temperature
    alter vdd dc = $supply
    alter venable dc = $supply
    alter vband1 dc = $supply
    alter vband2 dc = $supply
    alter vband3 dc = $supply
    alter vd9 dc = $supply
    tran 20p 14n 0 20p
    meas tran start when v(clk)=0.9 rise=3
    meas tran stop when v(clk)=0.9 rise=6
    let frequency = 3/(stop - start)/1e6
    if reference = 0
      let reference[0] = frequency
    end
    let departure = 100*abs(frequency/reference - 1)
    if departure > drift_pct
      let drift_pct[0] = departure
    end
    echo temperature $temperature C supply $supply V frequency $&frequency MHz
    destroy all
  end
end

echo "drift_pct = $&drift_pct"
.endc
.end
