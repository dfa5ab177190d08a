* DAC dither across the major carries

* Supplies
Vdd vdd 0 {vdd}
Vring_supply vdd vdd_ring 0
Vdac_sink islow_ring islow 0

* Bias, DAC and the ring with its oscillator stopped
Xbias vdd 0 vdd settle i_pump i_mid i_ring i_dac i_window vref bias
Xdac vdd 0 i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac
Xring vdd_ring 0 i_ring islow_ring vfast vmid 0 0 0 0 0 0 0 0 0 enable clk ring
Cw_i_dac i_dac 0 15f
Cw_islow islow 0 15f
Cw_i_ring i_ring 0 15f

* Diode loads of the pump, midrail and window
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmid_diode i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Static controls
Venable enable 0 0
Vmid vmid 0 0.9
Vfast vfast vmid 0
Cw_clk clk 0 10f

* Keep the bias filters open
* Static figures are operating points and every dither run starts from one, so no opening step
* reaches the averages.
Vsettle settle 0 0

* Drive the code as the controller does, 1 ns after each reference edge
Vcode0 code0 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode1 code1 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode2 code2 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode3 code3 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode4 code4 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode5 code5 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode6 code6 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode7 code7 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode8 code8 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode9 code9 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode10 code10 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Vcode11 code11 0 pulse(0 0 1n 100p 100p 15.9n 32n)
Rcode0 code0 code_r0 100
Rcode1 code1 code_r1 100
Rcode2 code2 code_r2 100
Rcode3 code3 code_r3 100
Rcode4 code4 code_r4 100
Rcode5 code5 code_r5 100
Rcode6 code6 code_r6 100
Rcode7 code7 code_r7 100
Rcode8 code8 code_r8 100
Rcode9 code9 code_r9 100
Rcode10 code10 code_r10 100
Rcode11 code11 code_r11 100
Xcode0 code_r0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
Xcode1 code_r1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
Xcode2 code_r2 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
Xcode3 code_r3 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
Xcode4 code_r4 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
Xcode5 code_r5 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1
Xcode6 code_r6 0 0 vdd vdd d6 sky130_fd_sc_hd__inv_1
Xcode7 code_r7 0 0 vdd vdd d7 sky130_fd_sc_hd__inv_1
Xcode8 code_r8 0 0 vdd vdd d8 sky130_fd_sc_hd__inv_1
Xcode9 code_r9 0 0 vdd vdd d9 sky130_fd_sc_hd__inv_1
Xcode10 code_r10 0 0 vdd vdd d10 sky130_fd_sc_hd__inv_1
Xcode11 code_r11 0 0 vdd vdd d11 sky130_fd_sc_hd__inv_1
Cw_d0 d0 0 10f
Cw_d1 d1 0 10f
Cw_d2 d2 0 10f
Cw_d3 d3 0 10f
Cw_d4 d4 0 10f
Cw_d5 d5 0 10f
Cw_d6 d6 0 10f
Cw_d7 d7 0 10f
Cw_d8 d8 0 10f
Cw_d9 d9 0 10f
Cw_d10 d10 0 10f
Cw_d11 d11 0 10f

.nodeset v(islow)=1.1 v(islow_ring)=1.1 v(xring.slow_gate)=1.1
* Keep reltol tight, because the figure is a 0.1 LSB difference of two 1000 LSB currents
.options method=trap reltol=2e-5 abstol=1e-12 vntol=1e-6 klu
.save v(vdd) i(vring_supply) i(vdac_sink)

.control
set num_threads=1

* Keep results in the constant plot
setplot const
let codes = vector(8)
let codes[0] = 4095
let codes[1] = 0
let codes[2] = 1023
let codes[3] = 1024
let codes[4] = 2047
let codes[5] = 2048
let codes[6] = 3071
let codes[7] = 3072
let dac_static = vector(8)
let copy_static = vector(8)
let errors = vector(3)
let dnl = vector(3)

* Hold each code at its operating point
* The deck starts with every controller input low, which is code 4095, so the first solution
* needs no alter and gives the supply for the others. The low code of each carry is solved again
* at the start of its dither run, so that run gives its static point.
foreach point 0 1 3 5 7
  let index = $point
  if index > 0
    let rest = codes[index]
    let bit = 0
    while bit < 12
      let level = (1 - rest % 2)*$supply_value
      alter vcode$&bit pulse = [ $&level $&level 1n 100p 100p 15.9n 32n ]
      let rest = floor(rest/2)
      let bit = bit + 1
    end
  end
  let code = codes[index]
  echo static code $&code
  op
  if index = 0
    let supply = v(vdd)
    set supply_value = "$&supply"
  end
  let dac_static[index] = i(vdac_sink)
  let copy_static[index] = i(vring_supply) - i(vdac_sink)
  destroy all
end
let lsb_dac = (dac_static[0] - dac_static[1])/4095
let lsb_copy = (copy_static[0] - copy_static[1])/4095

* Dither across each row carry from the low code's operating point
* Only the row carries switch a row line against all three column lines, and which of them is
* worst changes with the corner. The ring's slow pole settles with about 57 ns, so the current is
* averaged over cycles 10 to 14, when about 0.02 LSB of the start remains. A longer step than
* 2 ns between edges moves the result by under 0.002 LSB.
let index = 0
while index < 3
  let low = 2 + 2*index
  let carry = codes[low]
  echo dither $&carry
  let rest_low = carry
  let rest_high = carry + 1
  let bit = 0
  while bit < 12
    let level_low = (1 - rest_low % 2)*$supply_value
    let level_high = (1 - rest_high % 2)*$supply_value
    alter vcode$&bit pulse = [ $&level_low $&level_high 1n 100p 100p 15.9n 32n ]
    let rest_low = floor(rest_low/2)
    let rest_high = floor(rest_high/2)
    let bit = bit + 1
  end
  tran 10p 225n 0 2n
  let copy = i(vring_supply) - i(vdac_sink)
  let dac_static[low] = i(vdac_sink)[0]
  let copy_static[low] = copy[0]
  meas tran copy_average avg copy from=161n to=225n
  let static_mean = (copy_static[low] + copy_static[low + 1])/2
  let errors[index] = (copy_average - static_mean)/lsb_copy
  let dnl[index] = (dac_static[low + 1] - dac_static[low])/lsb_dac - 1
  destroy all
  let index = index + 1
end

* Report
let worst = vecmax(abs(errors))
let full_scale = dac_static[0]*1e6
let lsb = lsb_dac*1e9
let error_1023 = errors[0]
let error_2047 = errors[1]
let error_3071 = errors[2]
let dnl_1024 = dnl[0]
let dnl_2048 = dnl[1]
let dnl_3072 = dnl[2]
echo "dither_error_lsb = $&worst"
echo "dither_1023_lsb = $&error_1023"
echo "dither_2047_lsb = $&error_2047"
echo "dither_3071_lsb = $&error_3071"
echo "full_scale_ua = $&full_scale"
echo "lsb_na = $&lsb"
echo "dnl_1024_lsb = $&dnl_1024"
echo "dnl_2048_lsb = $&dnl_2048"
echo "dnl_3072_lsb = $&dnl_3072"
.endc
.end
