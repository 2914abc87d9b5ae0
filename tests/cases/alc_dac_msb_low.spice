* alc_dac_msb_low.spice  DAC stand-in whose MSB is 2 % low
* ============================================================================
* Full scale is 125.72 units, so the end-point LSB is 0.98992 of a unit. The
* step from 63 to 64 is -0.28 units, a DNL of 1.2829 LSB, and code 63 stands
* 0.6414 LSB above the line. With ALC low 0.5 nA leaves IN, which the bench
* reports as a magnitude.

.subckt alc_dac VDD VSS IN IREF CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ALC PD
bcode code VSS v = 64*(v(CODE6) > 0.6) + 32*(v(CODE5) > 0.6) + 16*(v(CODE4) > 0.6)
+ + 8*(v(CODE3) > 0.6) + 4*(v(CODE2) > 0.6) + 2*(v(CODE1) > 0.6) + (v(CODE0) > 0.6)
rcode code VSS 1meg
bdac VSS IN i = v(ALC) > 0.6 ? 62.5n*(v(code) - 0.02*64*(v(CODE6) > 0.6)) : -0.5n
.ends alc_dac
