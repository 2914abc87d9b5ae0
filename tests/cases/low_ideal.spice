* low_ideal.spice  Front end stand-in, 25 kOhm exactly while GAIN_SW is high
* ============================================================================
* IN is held at 0.3 V and OUT is 0.3 V plus the range's resistance times the
* current drawn out of IN: 25 kOhm with GAIN_SW high, 100 kOhm with it low.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vhold IN  VSS 0.3
bout  OUT VSS v = 0.3 + (v(GAIN_SW) > 0.6 ? 25k : 100k)*(-i(vhold))
.ends pelora_tia_fe
