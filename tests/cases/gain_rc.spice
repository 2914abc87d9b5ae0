* gain_rc.spice  Front end stand-in, range switched by GAIN behind a 1 us pole
* ============================================================================
* IN is held at 0.3 V, and OUT follows 0.3 V plus 25 kOhm (GAIN high) or
* 100 kOhm (GAIN low) times the current drawn out of IN, through 1 kOhm into
* 1 nF and the bench's 5 pF load.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN  VSS 0.3
bx    x   VSS v = 0.3 + (v(GAIN) > 0.6 ? 25k : 100k)*(-i(vhold))
rpole x   OUT 1k
cpole OUT VSS 1n
.ends pelora_tia
