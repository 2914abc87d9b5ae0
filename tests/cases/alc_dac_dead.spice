* alc_dac_dead.spice  DAC stand-in that gives no current
* ============================================================================

.subckt alc_dac VDD VSS IN IREF CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ALC PD
bcode code VSS v = 64*(v(CODE6) > 0.6) + 32*(v(CODE5) > 0.6) + 16*(v(CODE4) > 0.6)
+ + 8*(v(CODE3) > 0.6) + 4*(v(CODE2) > 0.6) + 2*(v(CODE1) > 0.6) + (v(CODE0) > 0.6)
rcode code VSS 1meg
bdac VSS IN i = 0
.ends alc_dac
