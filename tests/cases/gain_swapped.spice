* gain_swapped.spice  Front end stand-in with the range's sense inverted
* ============================================================================
* GAIN high selects 100 kOhm and GAIN low 25 kOhm, with no pole.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
vhold IN  VSS 0.3
bout  OUT VSS v = 0.3 + (v(GAIN) > 0.6 ? 100k : 25k)*(-i(vhold))
.ends pelora_tia
