* tia_peak.spice  Front end stand-in, 100 kOhm with Q = 1 at 1 MHz
* ============================================================================

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
ein    hold  VSS VREF VSS 1
vsense hold  IN  0
hsense sense VSS vsense 100k
rq     sense mid  1k
lq     mid   pole 159.1549u
cq     pole  VSS  159.1549p
eout   OUT   ref pole VSS 1
eref   ref   VSS VREF VSS 1
.ends pelora_tia_fe
