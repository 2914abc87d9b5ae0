* tia_slow.spice  Front end stand-in, ideal with a 400 ns output pole
* ============================================================================

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
ein    hold  VSS VREF VSS 1
vsense hold  IN  0
hsense sense VSS vsense 100k
rpole  sense pole 1k
cpole  pole  VSS  400p
eout   OUT   ref pole VSS 1
eref   ref   VSS VREF VSS 1
.ends pelora_tia_fe
