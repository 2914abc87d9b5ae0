* tia_dead.spice  Front end stand-in with OUT held at 0 V
* ============================================================================

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vdead OUT VSS 0
ein   IN  VSS VREF VSS 1
.ends pelora_tia_fe
