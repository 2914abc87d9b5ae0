* alc_cmp_minus.spice  Comparator stand-in for the comparator bench
* ============================================================================
* A D flip-flop on CLK, 5 ns from clock to Q, with a 1 ns edge, decides
* whether INP stands more than -2 mV above INM. PD resets it. The comparator
* draws 3 uA from VDD while PD is low.
* The bench's clock buffer is an ideal one.

.subckt alc_cmp VDD VSS INP INM CLK Q QB PD
bdec d VSS v = v(INP) - v(INM) > -2m ? 1 : 0
aind [d CLK PD] [dd dclk dpd] cmp_in
.model cmp_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
aff dd dclk null dpd q_d null cmp_ff
.model cmp_ff d_dff clk_delay=5n rise_delay=1p fall_delay=1p
aout [q_d] [Q] cmp_out
.model cmp_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
bsup VDD VSS i = v(PD) > 0.6 ? 0 : 3u
.ends alc_cmp

.subckt sg13g2_buf_1 X A VDD VSS
bbuf X VSS v = v(A) > 0.6 ? 1.2 : 0
.ends sg13g2_buf_1
