* tia_loop60.spice  Open front end stand-in, 60 degrees of margin
* ============================================================================
* A gain of 1000 with its pole at 532.398 Hz drives the 100 kOhm feedback
* resistor into the photodiode's 2 pF and 1 GOhm, the second pole.

.subckt pelora_tia_fe VDD VSS IBIAS VREF INN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
eamp  amp  VSS VREF INN 1000
rpole amp  pole 1k
cpole pole VSS  298.94n
eout  OUT  VSS  pole VSS 1
rfb   OUT  FB   100k
.ends pelora_tia_fe
