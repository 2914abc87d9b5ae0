* tia_last.spice  Front end stand-in, gain 50 at the high end
* ============================================================================
* The gain is 1000 up to 0.675 V at OUT and 50 above, so the chord to the
* last sweep point has the largest error.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
eamp OUT VSS TABLE {V(VREF) - V(IN)} =
+ (-1,        -0.69995)
+ (-0.00005,   0.25)
+ ( 0.000375,  0.675)
+ ( 0.006875,  1.0)
+ ( 1,         1.993125)
rfb  IN  OUT 100k
.ends pelora_tia_fe
