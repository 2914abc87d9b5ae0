* dc.sp  Overdriven DC transfer, supply and power-down of the front end
* ============================================================================
* The photocurrent is swept well past (VDD - VREF)/Rf in both directions, so
* that OUT reaches both of its clip levels.

.include dut.inc
.save v(out) v(vref) v(vdd) v(ibias) i(vidd) i(vibias)
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0

.control
dc iph -8u 20u 0.25u
wrdata dc.txt v(out) v(vref) i(vidd) v(ibias) i(vibias)

* power-down
op
let level = v(vdd)
alter vpds dc = $&level
op
let out_pd = v(out)
let idd_pd = i(vidd)
print out_pd idd_pd
.endc
.end
