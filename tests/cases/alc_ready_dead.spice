* alc_ready_dead.spice  Front end stand-in, gate line held at VSS
* ============================================================================
* IL never leaves 0 V, so it never moves by more than the band either.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vline il  VSS 0
rout  OUT VSS 1meg
.ends pelora_tia_fe
