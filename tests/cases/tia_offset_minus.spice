* tia_offset_minus.spice  Front end stand-in, input offset of -3 mV
* ============================================================================

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vos  ref  VREF -3m
eamp OUT  VSS  ref IN 1e6
rfb  IN   OUT  100k
.ends pelora_tia_fe
