* alc_kick_rise.spice  Front end stand-in for the kickback bench
* ============================================================================
* OUT stands 50 mV above IN. It steps 2 mV up for 100 ns after each rising
* edge of STROBE and 0.8 mV down after each falling one. CMP is high.

.subckt pelora_tia_fe VDD VSS IBIAS VREF INN FB OUT PD ALC
+ D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vin   INN  VSS 0.3
vcmp  CMP  VSS 1.2
vup   up   VSS pulse(0 2m 2.01u 1n 1n 100n 1u)
vdown down VSS pulse(0 0.8m 2.51u 1n 1n 100n 1u)
bout  OUT  VSS v = 0.3 + 50m + v(up) - v(down)
.ends pelora_tia_fe
