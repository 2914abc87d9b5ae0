* alc_cmp_stuck.spice  Comparator stand-in for the comparator bench
* ============================================================================
* Q never rises
* The bench's clock buffer is an ideal one.

.subckt alc_cmp VDD VSS INP INM CLK Q QB PD
bq q VSS v = 0
bsup VDD VSS i = v(PD) > 0.6 ? 0 : 3u
.ends alc_cmp

.subckt sg13g2_buf_1 X A VDD VSS
bbuf X VSS v = v(A) > 0.6 ? 1.2 : 0
.ends sg13g2_buf_1
