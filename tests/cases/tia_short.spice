* tia_short.spice  Front end stand-in with OUT forced by two sources
* ============================================================================
* The two sources disagree, so no operating point exists.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vlow  OUT VSS 0.3
vhigh OUT VSS 0.4
rfb   IN  OUT 100k
.ends pelora_tia_fe
