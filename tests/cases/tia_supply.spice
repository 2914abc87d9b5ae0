* tia_supply.spice  Front end stand-in drawing 100 uA, 1 uA powered down
* ============================================================================
* IBIAS is held at 0.5 V, so it sinks the bench's 1 uA plus 7 nA through
* the 100 MOhm in parallel. The table corners are kept away from 0 V and
* 1.2 V because ngspice rounds them.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
gload VDD VSS TABLE {V(PD)} = (0.5, 100u) (0.7, 1u)
vbias IBIAS VSS 0.5
eamp  OUT VSS VREF IN 1meg
rfb   IN  OUT 100k
.ends pelora_tia_fe
