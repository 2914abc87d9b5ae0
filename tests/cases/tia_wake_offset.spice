* tia_wake_offset.spice  Front end stand-in, 10 mV high, 1 us pole
* ============================================================================
* OUT follows VREF plus 10 mV plus 100 kOhm times the input current through a pole of
* 1 us, gated to 0 V while PD is high.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
ein    hold   VSS VREF VSS 1
vsense hold   IN  0
hsense level  ref vsense 100k
eref   ref    lift VREF VSS 1
vlift  lift   VSS 10m
eawake awake  VSS POLY(1) PD VSS 1 -0.833333
egate  target VSS POLY(2) awake VSS level VSS 0 0 0 0 1
rpole  target pole 1k
cpole  pole   VSS  1n
eout   OUT    VSS pole VSS 1
.ends pelora_tia_fe
