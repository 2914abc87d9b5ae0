* alc_dac_last.spice  DAC stand-in with a 1.5-unit last step
* ============================================================================
* Full scale is 127.5 units. The step from 126 to 127 has a DNL of 0.4941
* LSB, and code 126 stands 0.4941 LSB below the line.

.subckt alc_dac VDD VSS IN IREF CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ALC PD
bcode code VSS v = 64*(v(CODE6) > 0.6) + 32*(v(CODE5) > 0.6) + 16*(v(CODE4) > 0.6)
+ + 8*(v(CODE3) > 0.6) + 4*(v(CODE2) > 0.6) + 2*(v(CODE1) > 0.6) + (v(CODE0) > 0.6)
rcode code VSS 1meg
bdac VSS IN i = v(ALC) > 0.6 ? 62.5n*(v(code) + 0.5*(v(code) > 126.5)) : 0
.ends alc_dac
