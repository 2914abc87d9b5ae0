* operating_psrr.sp  Supply to output transfer at 0 uA
* ============================================================================
* fixture.spice is written beside this deck by records/operating.tcl. VDD
* carries 1 V of AC, and the bias source hangs from VDD as in every bench.

.include fixture.spice
vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0
* default mode, ALC low
valc alcs 0 0
ralc alcs alc 1k
xdut vdd vss ibias vref in out pd alc pelora_tia_idle

.control
save v(out)
alter vdd ac = 1
ac dec 50 1k 100meg
wrdata psrr.txt v(out)
.endc
.end
