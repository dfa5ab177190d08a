* recoda loop
.subckt pll vdd vss ref out fb early flag bias_enable settle pump_enable ring_enable counter_reset
+ force_up force_dn s0 s1 s2 band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11

* bias and mid-rail
Xbias vdd vss bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd vss i_mid vref vmid midrail

* proportional path
Xpfd vdd vss ref fb force_up force_dn up upb dn dnb pfd
Xpump vdd vss i_pump pump_enable up upb dn dnb vfast pump
Xfilter vfast vmid vss filter

* phase decisions
Xsampler vdd vss ref fb early sampler
Xwindow vdd vss i_window ref fb flag window

* oscillator and integral path
Xring vdd vss i_ring islow vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 ring_enable clk ring
Xdac vdd vss i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac

* divider
Xprescaler vdd vss clk mc pclk prescaler
Xcounter vdd vss pclk s0 s1 s2 counter_reset mc fb counter

* output
Xbuffer vdd vss clk out buffer

* wire estimates between blocks
Cw_ref ref vss 15f
Cw_fb fb vss 20f
Cw_clk clk vss 15f
Cw_vfast vfast vss 10f
Cw_vmid vmid vss 10f
Cw_vref vref vss 10f
Cw_islow islow vss 15f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_pclk pclk vss 5f
Cw_mc mc vss 5f
Cw_i_ring i_ring vss 10f
Cw_i_dac i_dac vss 15f
Cw_i_pump i_pump vss 10f
Cw_i_mid i_mid vss 10f
Cw_i_window i_window vss 10f

* controller lines, about 100 um of met1 to met2 each
Cw_force_up force_up vss 8f
Cw_force_dn force_dn vss 8f
Cw_early early vss 8f
Cw_flag flag vss 8f
Cw_s0 s0 vss 8f
Cw_s1 s1 vss 8f
Cw_s2 s2 vss 8f
Cw_band0 band0 vss 10f
Cw_band1 band1 vss 10f
Cw_band2 band2 vss 10f
Cw_band3 band3 vss 10f
Cw_band4 band4 vss 10f
Cw_kv0 kv0 vss 10f
Cw_kv1 kv1 vss 10f
Cw_kv2 kv2 vss 10f
Cw_kv3 kv3 vss 10f
Cw_d0 d0 vss 10f
Cw_d1 d1 vss 10f
Cw_d2 d2 vss 10f
Cw_d3 d3 vss 10f
Cw_d4 d4 vss 10f
Cw_d5 d5 vss 10f
Cw_d6 d6 vss 10f
Cw_d7 d7 vss 10f
Cw_d8 d8 vss 10f
Cw_d9 d9 vss 10f
Cw_d10 d10 vss 10f
Cw_d11 d11 vss 10f
.ends
