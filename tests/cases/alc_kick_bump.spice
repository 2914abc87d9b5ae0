* alc_kick_bump.spice  Front end stand-in with a known kick
* ============================================================================
* OUT stands 50 mV above IN and steps 2 mV up for 100 ns after every rising
* edge of STROBE, and 0.8 mV down for 100 ns after every falling edge. CMP
* is high. The kick is 2 mV, taken after the rising edge, and 0.8 mV after
* the falling one.

.subckt pelora_tia_fe VDD VSS IBIAS VREF INN FB OUT PD ALC
+ D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP
vin   INN  VSS 0.3
vcmp  CMP  VSS 1.2
bout  OUT  VSS v = 0.35 + 2m*v(up) - 0.8m*v(down)
bup   up   VSS v = v(STROBE) > 0.6 ? 1 : 0
rdel  up   upd 1k
cdel  upd  VSS 1p
bpu   pup  VSS v = v(up) - v(upd) > 0.5 ? 1 : 0
bpd   pdn  VSS v = v(upd) - v(up) > 0.5 ? 1 : 0
bkeep up2  VSS v = v(pup)
bkp2  down VSS v = v(pdn)
.ends pelora_tia_fe
