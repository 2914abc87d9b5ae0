* tia_flat.spice  Front end stand-in, 100 kOhm without a pole
* ============================================================================

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
ein    hold  VSS VREF VSS 1
vsense hold  IN  0
hout   OUT   ref vsense 100k
eref   ref   VSS VREF VSS 1
.ends pelora_tia_fe
