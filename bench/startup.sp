* startup.sp  Start-up of the front end from power-down
* ============================================================================
* The final value is 0.3 V plus 2 uA through the feedback resistor's own
* value. A front end that stays low before the release and ends within 10 mV
* of that value is timed to the last sample outside 4 mV of it. Any other
* outcome prints a settle time of 1 ms, and so does an output that never
* rises 0.1 V above the reference.

.param vdd=1.2
.include fixture.inc

* At ss_cold the powered-down operating point needs more than the default
* 100 Newton steps at the end of gmin stepping, and would otherwise be found
* only by the transient fallback.
.option itl1=2000
vpds pds 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vph in inph 0
iph inph 0 dc 2u

.control
save v(out) v(in) i(vph)

* final value at PD low
* A one-point DC sweep holds PD low. An op would take the PWL's value at t = 0.
dc vpds 0 0 1
let rf_own = (v(out) - v(in))/(i(vph) + v(in)/1g)
let vfinal = 0.3 + 2u*rf_own

* release
tran 10n 30u 0 20n
meas tran out_pre find v(out) at=4.99u > /dev/null
meas tran out_end avg v(out) from=29u to=30u > /dev/null
let outside = abs(v(out) - dc1.vfinal) gt 4m
let t_last  = vecmax(time*outside)
let t_stop  = time[length(time)-1]

* checks
let out_low_before_release = abs(out_pre) lt 50m
* A dead front end also ends at its own DC point, so the output must have
* risen at least 0.1 V above the reference as well.
let woke    = (abs(out_end - dc1.vfinal) lt 10m)*(out_end gt 0.4)
let settled = t_last lt t_stop
let valid   = out_low_before_release*woke*settled
let settle_us  = valid*(t_last - 5u)/1u + (1 - valid)*1e3
let final_v    = out_end
let expected_v = dc1.vfinal
let rf_kohm    = dc1.rf_own/1000
print settle_us out_low_before_release woke final_v expected_v rf_kohm
.endc
.end
