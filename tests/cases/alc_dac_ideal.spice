* alc_dac_ideal.spice  DAC stand-in with exact 62.5 nA steps
* ============================================================================
* Half a unit with HALF, 0.2 nA into IN with ALC low, and 1 % less current
* once IN is above 0.6025 V, so the compliance reads 0.6 V on the bench's
* 5 mV grid.

.subckt alc_dac VDD VSS IN IREF CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ALC PD
bcode code VSS v = 64*(v(CODE6) > 0.6) + 32*(v(CODE5) > 0.6) + 16*(v(CODE4) > 0.6)
+ + 8*(v(CODE3) > 0.6) + 4*(v(CODE2) > 0.6) + 2*(v(CODE1) > 0.6) + (v(CODE0) > 0.6)
rcode code VSS 1meg
bdac VSS IN i = (v(ALC) > 0.6 ? 62.5n*(v(code) + 0.5*(v(HALF) > 0.6)) : 0.2n)
+ * (v(IN) > 0.6025 ? 0.99 : 1)
.ends alc_dac
