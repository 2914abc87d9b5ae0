* gain_dead.spice  Front end stand-in whose range never moves
* ============================================================================
* OUT is 0.3 V plus 100 kOhm times the current drawn out of IN, whatever GAIN
* does, so OUT 5 us after an edge equals its settled value.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN  VSS 0.3
bout  OUT VSS v = 0.3 + 100k*(-i(vhold))
.ends pelora_tia
