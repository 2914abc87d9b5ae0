* encoder.sp  Settled response to a full-scale photocurrent square wave
* ============================================================================
* The photocurrent steps from 0 to full scale, ifs (4 uA, or 16 uA in the
* 25 kOhm range), with 20 ns edges at 250 kHz. The settled step of OUT,
* taken over the last 200 ns of each half period, is compared with ifs
* through the feedback network's own value, from DC points of the same deck.

.param vdd=1.2
.include fixture.inc
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 pulse(0 {ifs} 1u 20n 20n 1.98u 4u)

.control
op
let vo_dc0 = v(out)
let vi_dc0 = v(in)
alter iph dc = ifs
op
let rf_own = ((v(out) - v(in)) - (op1.vo_dc0 - op1.vi_dc0)) / (ifs + (v(in) - op1.vi_dc0)/1g)
alter iph dc = 0
tran 2n 13u
meas tran high avg v(out) from=10.8u to=11u
meas tran low  avg v(out) from=12.8u to=13u
let step_error_pct = abs(100*((high - low)/(ifs*op2.rf_own) - 1))
let rf_kohm = op2.rf_own/1000
print step_error_pct rf_kohm
.endc
.end
