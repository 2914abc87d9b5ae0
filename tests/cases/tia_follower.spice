* tia_follower.spice  Front end stand-in, open-loop gain of 1
* ============================================================================
* The input swings by as much as the output, so the photodiode shunt's share
* of the resistor current is large enough to be seen.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
eamp OUT VSS VREF IN 1
rfb  IN  OUT 100k
.ends pelora_tia_fe
