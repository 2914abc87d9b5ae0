* fixture.inc  Front end in its bench sources and loads
* ============================================================================

.include ../spice/pelora_tia.spice
.include sources.inc
.include alc_hold.inc

xdut vdd vss ibias vref in in out pd alc d6 d5 d4 d3 d2 d1 d0 half strobe cmp
+    gain_sw pelora_tia_fe
