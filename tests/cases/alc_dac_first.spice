* alc_dac_first.spice  DAC stand-in with a 1.5-unit first step
* ============================================================================
* Full scale is 127.5 units and the end-point LSB 1.003937 units. The step
* from 0 to 1 has a DNL of 0.4941 LSB and code 1 stands 0.4941 LSB above the
* line, the bend shrinking to zero at code 127.

.subckt alc_dac VDD VSS IN IREF CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ALC PD
bcode code VSS v = 64*(v(CODE6) > 0.6) + 32*(v(CODE5) > 0.6) + 16*(v(CODE4) > 0.6)
+ + 8*(v(CODE3) > 0.6) + 4*(v(CODE2) > 0.6) + 2*(v(CODE1) > 0.6) + (v(CODE0) > 0.6)
rcode code VSS 1meg
bdac VSS IN i = v(ALC) > 0.6 ? 62.5n*(v(code) + 0.5*(v(code) > 0.5)) : 0
.ends alc_dac
