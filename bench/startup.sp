* startup.sp  Start-up of the front end from power-down
* ============================================================================
* The final value is OUT at DC with PD low, in the bench's mode (default, or
* a code held with its ambient current). The same DC sweep takes the
* transimpedance from 0 to 2 uA, and a front end whose transimpedance is off
* by more than 20 % prints a settle time of 1 ms, because a dead front end
* also ends at its own DC point. A front end that stays low before the
* release and ends within 10 mV of the final value is timed to the last
* sample outside 4 mV of it. Any other outcome prints 1 ms as well.

.param vdd=1.2
.include fixture.inc

* At ss_cold the powered-down operating point needs more than the default
* 100 Newton steps at the end of gmin stepping, and would otherwise be found
* only by the transient fallback.
.option itl1=2000
* With a code held, the powered-down point at ss_cold is still found only by
* ngspice's transient fallback, which leaves the DAC's gate line 13 mV from
* rest. PD is therefore held for 35 us, by which time the line has settled.
vpds pds 0 dc 0 pwl(0 {vdd} 35u {vdd} 35.01u 0)
vph in inph 0
iph inph 0 dc 2u

.control
save v(out) v(in) i(vph)

* final value and transimpedance at PD low
* A DC sweep holds PD low. An op would take the PWL's value at t = 0.
dc iph 0 2u 2u
let vfinal = v(out)[1]
let zt_own = (v(out)[1] - v(out)[0])/(i(vph)[1] - i(vph)[0])
let rf_own = (v(out)[1] - v(out)[0] - v(in)[1] + v(in)[0])/(i(vph)[1] - i(vph)[0] + (v(in)[1] - v(in)[0])/1g)

* release
tran 50n 75u 0 50n
meas tran out_pre find v(out) at=34.99u > /dev/null
meas tran out_end avg v(out) from=74u to=75u > /dev/null
let outside = abs(v(out) - dc1.vfinal) gt 4m
let t_last  = vecmax(time*outside)
let t_stop  = time[length(time)-1]

* checks
let out_low_before_release = abs(out_pre) lt 50m
let alive   = abs(dc1.zt_own/1k - 100) lt 20
let woke    = alive*(abs(out_end - dc1.vfinal) lt 10m)
let settled = t_last lt t_stop
let valid   = out_low_before_release*woke*settled
let settle_us  = valid*(t_last - 35u)/1u + (1 - valid)*1e3
let final_v    = out_end
let expected_v = dc1.vfinal
let zt_kohm    = dc1.zt_own/1000
let rf_kohm    = dc1.rf_own/1000
print settle_us out_low_before_release woke final_v expected_v zt_kohm rf_kohm
.endc
.end
