* dc_transfer.sp  DC transfer of the front end from 0 to 6 uA
* ============================================================================
* fixture.spice is written beside this deck by records/record.tcl. It holds
* the corner's header, the front end as model or transistors, the bench
* sources and the sweep limits as .csparam values.

.include fixture.spice
vpds pds 0 0
vph  in inph 0
iph  inph 0 dc 0
* default mode, ALC low
valc alcs 0 0
ralc alcs alc 1k
xdut vdd vss ibias vref in out pd alc pelora_tia_idle

.control
save v(out) i(vph) v(in)
dc iph 0 $&sweep_stop $&sweep_step
set wr_singlescale
set wr_vecnames
wrdata dc_transfer.txt v(out) i(vph) v(in)
.endc
.end
