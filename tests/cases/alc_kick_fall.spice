* alc_kick_fall.spice  Front end stand-in for the kickback bench
* ============================================================================
* As alc_kick_rise with the two steps swapped: the larger one is now taken
* after the falling edge.

.subckt pelora_tia_fe VDD VSS IBIAS VREF INN FB OUT PD ALC
+ D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
vin   INN  VSS 0.3
vcmp  CMP  VSS 1.2
vup   up   VSS pulse(0 0.8m 2.01u 1n 1n 100n 1u)
vdown down VSS pulse(0 2m 2.51u 1n 1n 100n 1u)
bout  OUT  VSS v = 0.3 + 50m + v(up) - v(down)
.ends pelora_tia_fe
