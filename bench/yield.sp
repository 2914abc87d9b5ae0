* yield.sp  Transimpedance error and bandwidth of one sample
* ============================================================================
* A sample meets the specification when the DC error is within 0.5% and
* both bandwidths reach 2 MHz. The error is taken as in dc.sp. The dark
* output against VREF is the untrimmed offset, printed for the datasheet.

.param vdd=1.2
.include fixture.inc
vpds pds 0 0
vph in inph 0
iph inph 0 dc 0 ac 1

.save v(out) v(in) v(vref) i(vph)

.control

* ----------------------------------------------------------------------------
* DC transimpedance error
* ----------------------------------------------------------------------------

dc iph 0 4u 0.5u
.include chord.inc
let yield_zt_error_pct = chord_error_pct
let offset_mv = 1000*(vo[0] - v(vref)[0])
print yield_zt_error_pct offset_mv

* ----------------------------------------------------------------------------
* Bandwidth, dark and at 4 uA
* ----------------------------------------------------------------------------

* Each -3 dB point starts at zero in its own plot, so a crossing that is not
* found leaves 0 MHz rather than the value of an earlier run.
ac dec 50 1k 1g
let zt_db = db(v(out))
meas ac zt_0ua_db find zt_db at=1k
let zt_3db = zt_0ua_db - 3
let f_0ua_hz = 0
meas ac f_0ua_hz when zt_db = zt_3db fall=1

alter iph dc = 4u
ac dec 50 1k 1g
let zt_db = db(v(out))
meas ac zt_4ua_db find zt_db at=1k
let zt_3db = zt_4ua_db - 3
let f_4ua_hz = 0
meas ac f_4ua_hz when zt_db = zt_3db fall=1

* ----------------------------------------------------------------------------
* Verdict
* ----------------------------------------------------------------------------

let bw_0ua = ac1.f_0ua_hz/1e6
let bw_4ua = f_4ua_hz/1e6
let yield_bw_mhz = (bw_0ua + bw_4ua - abs(bw_0ua - bw_4ua))/2
let meets = (dc1.yield_zt_error_pct le 0.5) and (yield_bw_mhz ge 2.0)
print yield_bw_mhz meets
.endc
.end
