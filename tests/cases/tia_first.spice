* tia_first.spice  Front end stand-in, gain 50 at the low end
* ============================================================================
* The gain is 50 up to 0.375 V at OUT and 1000 above, so the chord to the
* first sweep point has the largest error.

.subckt pelora_tia_fe VDD VSS IBIAS VREF IN FB OUT PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW
eamp OUT VSS TABLE {V(VREF) - V(IN)} =
+ (-1,        -0.749)
+ (-0.001,     0.25)
+ ( 0.0015,    0.375)
+ ( 0.002125,  1.0)
+ ( 1,         1.998)
rfb  IN  OUT 100k
.ends pelora_tia_fe
