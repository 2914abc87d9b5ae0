* tia_rising.spice  Front end stand-in, input rising with the output
* ============================================================================
* IN is held at VREF plus 1 % of the output swing and OUT is VREF plus
* 100 kOhm times the input current. The 1 % path is filtered (20 ns) to keep
* the loop through the photodiode capacitance stable.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
ein    hold  VSS POLY(2) VREF VSS filt VSS 0 0.99 0.01
vsense hold  IN  0
hout   OUT   ref vsense 100k
eref   ref   VSS VREF VSS 1
rfilt  OUT   filt 1k
cfilt  filt  VSS  20p
.ends pelora_tia_fe
