* operating_zout.sp  Output impedance at OUT with the 5 pF load
* ============================================================================
* fixture.spice is written beside this deck by records/operating.tcl. A 1 A
* AC current into OUT makes V(OUT) read in ohms, the bench load included.

.include fixture.spice
vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0
* default mode, ALC low
valc alcs 0 0
ralc alcs alc 1k
xdut vdd vss ibias vref in out pd alc pelora_tia_idle
iout 0 out dc 0 ac 1

.control
save v(out)
ac dec 50 1k 100meg
wrdata zout.txt v(out)
.endc
.end
