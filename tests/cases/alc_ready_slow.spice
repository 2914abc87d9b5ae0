* alc_ready_slow.spice  Front end stand-in, gate line through a 20 us pole
* ============================================================================
* IL follows 0.5 V through 20 kOhm and 1 nF once VDD passes 1.1 V (0.9167 us
* into the ramp). PD pulls its target 50 mV lower with ALC low, and 10 mV
* lower with ALC high.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
btarget target VSS v = (v(VDD) > 1.1 ? 0.5 : 0) - (v(PD) > 0.6 ? (v(ALC) > 0.6 ? 0.01 : 0.05) : 0)
rline   target il  20k
cline   il     VSS 1n
rout    OUT    VSS 1meg
.ends pelora_tia_fe
