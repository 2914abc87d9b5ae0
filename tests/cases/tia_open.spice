* tia_open.spice  Front end stand-in with OUT left unconnected
* ============================================================================

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
eamp amp VSS VREF IN 100
rfb  IN  amp 100k
.ends pelora_tia_fe
